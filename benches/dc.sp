* oribias operating point after a wake from power-down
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

* OPERATING POINT
op
let ok_op = v(bias_ok)
let vb = v(xcore.vb)
let iout1 = 1e6*i(vs1)
let iout2 = 1e6*i(vs2)
let iout3 = 1e6*i(vs3)
let iout4 = 1e6*i(vs4)
let idd_ua = -1e6*i(vdda)
let isu_na = 1e9*abs(i(vsu))

* Figures only while the reference runs and flags it, in the wake and here.
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ok_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  echo "iout_ua = $&iout1"
  echo "iout_ua = $&iout2"
  echo "iout_ua = $&iout3"
  echo "iout_ua = $&iout4"
  echo "idd_ua = $&idd_ua"
  echo "isu_na = $&isu_na"
else
  echo "dc: reference not running or not flagged, no figures (vb $&vb V, bias_ok $&ok_op V)"
end
.endc
.end
