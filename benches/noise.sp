* oribias output current noise at 100 kHz
.include $ROOT/netlist/oribias.spice
.include $ROOT/benches/lna_loads.spice
.param loadnoise=0
.include $ROOT/benches/logic_drive.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0 ac 1

* LOGIC SOURCES
* The clock runs only for the wake, until ready has risen at every corner. The static
* analysis after it sets wake to 0, which holds reset and en at their running levels.
.param wake=1
vclk clk_src 0 pulse(0 {vccd} 50n 1n 1n 49n 100n 65)
vrst rst_src 0 pwl(0 {vccd*(1-wake)} 300n {vccd*(1-wake)} 301n {vccd})
ven en_src 0 pwl(0 {vccd*(1-wake)} 1u {vccd*(1-wake)} 1.001u {vccd})

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4 oribias

.control
set num_threads=1

* WAKE
* All nodes are saved at 1 us intervals only, for the nodesets of the static analysis.
save all
option interp
set filetype=ascii
* Steps of 10 ns at most, with reltol = 1e-4 from the configuration: with steps of 30 ns or
* more, or the default reltol, the transistor-level flops miscount (seen at ss and at ff).
tran 1u 7u 0 10n
write wake.raw
meas tran ready_end find v(ready) at=7u
meas tran vccd_end find v(vccd) at=7u
let wake_ok = ready_end gt 0.9*vccd_end
set wake_ok = $&wake_ok
shell python3 $ROOT/benches/restart.py
source static.sp
* The static analyses run at the default reltol: at 1e-4, .noise reads 3e4 times low.
option reltol=1e-3

* A DISCARDED FIRST .NOISE
* Each .noise solves its own operating point. At ff the first .noise after the nodesets are
* loaded fell to the zero-current state (gmin and source stepping failed and ngspice's
* transient fallback ended there), whichever output it sensed, and a .noise run after it
* with no .op between did too; after an .op every later run found the running state. The
* cause inside ngspice was not found. So one .noise runs first and is thrown away, and
* every counted run below must show the thermal noise of a running reference.
noise v(sense1) vbias dec 10 10k 1meg
setplot previous

* OPERATING POINT, THEN .NOISE ON EACH OUTPUT
* The sense nodes copy each output current through noiseless H sources. The 1 kOhm loads
* carry noisy=0, because their own 4 pA/rtHz would otherwise swamp the figure.
op
let vb = v(xdut.xcore.vb)
let ready_op = v(ready)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ready_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  * A run in the zero-current state read 0.009 pA/rtHz at ff, with R_F's part at 1e-8
  * pA/rtHz. So every run lists its contributions, and every output must show the thermal
  * noise of R_F and R_S at a level that only a running reference gives (one bar of each
  * gives 0.19 and 0.047 pA/rtHz at tt, and 1e-8 pA/rtHz or less with the reference off).
  set thermal = 1
  foreach k 1 2 3 4
    noise v(sense$k) vbias dec 10 10k 1meg 1
    setplot previous
    let in = 1e12*onoise_spectrum[10]
    let rf = 1e12*onoise_r.xdut.xcore.xfilter.xrf1.x0.rbody[10]
    let rs = 1e12*onoise_r.xdut.xcore.xref.xrs1.x0.rbody[10]
    let f10 = frequency[10]
    set in$k = $&in
    set rf$k = $&rf
    set rs$k = $&rs
    set f10 = $&f10
    let ok = (rf gt 0.01) and (rs gt 0.001) and ($thermal eq 1)
    set thermal = $&ok
  end
  echo "rf_segment_pa = $rf1"
  echo "rs_segment_pa = $rs1"
  echo "noise_hz = $f10"
  if $thermal eq 1
    echo "in_pa = $in1"
    echo "in_pa = $in2"
    echo "in_pa = $in3"
    echo "in_pa = $in4"
  else
    echo "noise: R_F or R_S shows no thermal noise at one output (rf $rf1 $rf2 $rf3 $rf4, rs $rs1 $rs2 $rs3 $rs4 pA/rtHz), no figures"
  end
else
  echo "noise: reference not running or not ready, no figures"
end
.endc
.end
