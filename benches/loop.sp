* oribias reference loop gain, broken at node a
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/core_drive.spice
.include $ROOT/benches/core_wake.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0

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

* LOOP BREAK
* loopbreak.py moves the gate of the device that node a drives into vp to a new net, in
* whichever netlist this run was given, and drives it from node a through vloop (ac 1).
shell python3 $ROOT/benches/loopbreak.py
source static.sp

* OPERATING POINT, THEN THE LOOP GAIN
op
let vb = v(xcore.vb)
let ok_op = v(bias_ok)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ok_op gt 0.9*vccd_op) and ($wake_ok eq 1)
set running = $&running
ac dec 20 1 10g
* v(a_loop) - v(a) = 1, so the return over the injection is -v(a)/(1 + v(a)).
let t = -v(xcore.a)/(1 + v(xcore.a))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=1
meas ac fu when tdb=0 fall=1
meas ac ph_u find tph at=fu
let pm = 180 + ph_u
let fu_mhz = fu/1e6
echo "dc_gain_db = $&t0_db"
echo "unity_mhz = $&fu_mhz"
if $running
  echo "pm_deg = $&pm"
else
  echo "loop: reference not running or not flagged, no figures"
end
.endc
.end
