* oribias output compliance, each output 0.4 to 1.6 V
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/core_drive.spice
.include $ROOT/benches/core_wake.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0 ac 1

.control
set num_threads=1

* WAKE
* All nodes are saved at 1 us intervals only, for the nodesets of the static analysis.
save all
option interp
set filetype=ascii
tran 1u 8u
write wake.raw
meas tran ok_end find v(bias_ok) at=8u
meas tran vccd_end find v(vccd) at=8u
let wake_ok = ok_end gt 0.9*vccd_end
set wake_ok = $&wake_ok
shell python3 $ROOT/benches/restart.py
source static.sp

* OPERATING POINT, THEN THE OUTPUT SWEEP
* The LNA source is swept with 50 mV of headroom for the 1 kOhm, so the pins cover 0.4 to
* 1.6 V at every code up to 40 uA.
op
let vb = v(xcore.vb)
let ok_op = v(bias_ok)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ok_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  dc vbias 0.41 1.65 0.01
  let vbmin = vecmin(v(xcore.vb))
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
  echo "comp: reference not running or not flagged, no figures"
end
.endc
.end
