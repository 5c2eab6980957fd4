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

* OPERATING POINT, THEN .NOISE ON EACH OUTPUT
* The sense nodes copy each output current through noiseless H sources. The 1 kOhm loads
* carry noisy=0, because their own 4 pA/rtHz would otherwise swamp the figure.
op
let vb = v(xdut.xcore.vb)
let ready_op = v(ready)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ready_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  noise v(sense1) vbias dec 10 10k 1meg 1
  setplot previous
  let in1 = 1e12*onoise_spectrum[10]
  set in1 = $&in1
  let rf1 = 1e12*onoise_r.xdut.xcore.xfilter.xrf1.rbody[10]
  let rs1 = 1e12*onoise_r.xdut.xcore.xref.xrs1.rbody[10]
  let f10 = frequency[10]
  set rf1 = $&rf1
  set rs1 = $&rs1
  set f10 = $&f10
  noise v(sense2) vbias dec 10 10k 1meg
  setplot previous
  let in2 = 1e12*onoise_spectrum[10]
  set in2 = $&in2
  noise v(sense3) vbias dec 10 10k 1meg
  setplot previous
  let in3 = 1e12*onoise_spectrum[10]
  set in3 = $&in3
  noise v(sense4) vbias dec 10 10k 1meg
  setplot previous
  let in4 = 1e12*onoise_spectrum[10]
  set in4 = $&in4
  echo "rf_segment_pa = $rf1"
  echo "rs_segment_pa = $rs1"
  echo "noise_hz = $f10"
  let thermal = ($rf1 gt 0) and ($rs1 gt 0)
  if thermal
    echo "in_pa = $in1"
    echo "in_pa = $in2"
    echo "in_pa = $in3"
    echo "in_pa = $in4"
  else
    echo "noise: RF or RS makes no thermal noise, no figures"
  end
else
  echo "noise: reference not running or not ready, no figures"
end
.endc
.end
