yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set library $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set tie sky130_fd_sc_hd__conb_1

# Probe, low-power and zero-drive cells are kept out of the mapping.
set dont_use {}
foreach pattern {probe_* probec_* lpflow_* *_0} {
  lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

# ELABORATION
read_liberty -lib $library
read_slang rtl/oribias_seq.sv
hierarchy -check -top oribias_seq

# Keep the encoding, because the state bits drive pd, byp and ready directly.
synth -top oribias_seq -flatten -nofsm

# MAPPING
# dfflibmap takes the ratio latches too, onto the kit's D latches.
dfflibmap -liberty $library {*}$dont_use
abc -liberty $library {*}$dont_use
setundef -zero

# CLOCK BUFFER
# One strong buffer drives every flop, so that the clock edge at the flops is sharp.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK =sky130_fd_sc_hd__dfstp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

opt_clean -purge

# TIE CELLS
# The spare output of every tie cell gets its own wire, so that the netlist
# lists all of its ports and the SPICE converter can check every instance.
yosys cd oribias_seq
set spare 0
foreach {port other} {HI LO LO HI} {
  set before [tee -q -s result.string select -list t:$tie]
  hilomap -singleton -[string tolower $port]cell $tie $port
  foreach cell [tee -q -s result.string select -list t:$tie] {
    if {[lsearch -exact $before $cell] >= 0} continue
    add -wire tie_spare_$spare 1
    connect -port [lindex [split $cell /] end] $other tie_spare_$spare
    incr spare
  }
}
yosys cd ..

# BUFFERS ON PORT ALIASES
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# CHECKS AND OUTPUT
check -assert -noinit -mapped
select -assert-count 16 t:sky130_fd_sc_hd__dl*
tee -q -o build/seq/stat.txt stat -liberty $library
write_verilog -noattr -noexpr -nohex -nodec build/seq/oribias_seq.v
