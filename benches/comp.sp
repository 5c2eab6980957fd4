* oribias output compliance, each output 0.4 to 1.6 V
.include $ROOT/netlist/oribias.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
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

* OPERATING POINT, THEN THE OUTPUT SWEEP
* The LNA source is swept with 20 mV of headroom for the 1 kOhm, so the pins cover 0.4 to 1.6 V.
op
let vb = v(xdut.xcore.vb)
let ready_op = v(ready)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ready_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  dc vbias 0.41 1.63 0.01
  let vbmin = vecmin(v(xdut.xcore.vb))
  let swept = (vbmin gt 0.3) and (vecmin(v(iout1)) le 0.4) and (vecmax(v(iout1)) ge 1.6)
  meas dc ref1 find i(vs1) when v(iout1)=1.0
  meas dc ref2 find i(vs2) when v(iout2)=1.0
  meas dc ref3 find i(vs3) when v(iout3)=1.0
  meas dc ref4 find i(vs4) when v(iout4)=1.0
  let inside = (v(iout1) ge 0.4) and (v(iout1) le 1.6)
  let dev1 = 100*vecmax(inside*abs(i(vs1) - ref1))/ref1
  let dev2 = 100*vecmax(inside*abs(i(vs2) - ref2))/ref2
  let dev3 = 100*vecmax(inside*abs(i(vs3) - ref3))/ref3
  let dev4 = 100*vecmax(inside*abs(i(vs4) - ref4))/ref4
  if swept
    echo "dev_pct = $&dev1"
    echo "dev_pct = $&dev2"
    echo "dev_pct = $&dev3"
    echo "dev_pct = $&dev4"
  else
    echo "comp: the sweep did not cover 0.4 to 1.6 V with the reference running, no figures"
  end
else
  echo "comp: reference not running or not ready, no figures"
end
.endc
.end
