* oribias output-to-output mismatch, one Monte Carlo sample a run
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
let vb = v(xcore.vb)
let ok_op = v(bias_ok)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ok_op gt 0.9*vccd_op) and ($wake_ok eq 1)
let mean = (i(vs1) + i(vs2) + i(vs3) + i(vs4))/4
let dev = 100*(i(vs1) - i(vs4))/mean
if running
  echo "dev_pct = $&dev"
else
  echo "match: reference not running or not flagged, no figures"
end
.endc
.end
