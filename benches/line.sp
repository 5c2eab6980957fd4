* oribias line regulation, VDDA 1.62 to 1.98 V from the woken state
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
source static.sp

* SUPPLY SWEEP
* Seven points, 60 mV apart, across the whole supply range.
dc vdda 1.62 1.98 0.06
let npoints = length(v(vdda))
let vbmin = vecmin(v(xcore.vb))
let vbmax = vecmax(v(xcore.vb))
let okmin = vecmin(v(bias_ok))
let running = (npoints eq 7) and (vbmin gt 0.3) and (vbmax lt 0.8) and (okmin gt 0.9*v(vccd)[0]) and ($wake_ok eq 1)

* FIGURES
* The spread of each output over the range, against its lowest value.
if running
  foreach k 1 2 3 4
    let dev = 100*(vecmax(i(vs$k)) - vecmin(i(vs$k)))/vecmin(i(vs$k))
    echo "dev_pct = $&dev"
  end
  let i1lo = 1e6*i(vs1)[0]
  let i1hi = 1e6*i(vs1)[6]
  echo "iout1_at_1v62_ua = $&i1lo"
  echo "iout1_at_1v98_ua = $&i1hi"
else
  echo "line: the reference is not running or not flagged at a point of the sweep, no figures"
end
.endc
.end
