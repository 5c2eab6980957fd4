* oribias gate filter time constant R_F C_total at the running operating point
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

* PROBE
* A small current into vbn_raw. vbn over vbn_raw is then the filter's own response,
* whatever the diode's impedance, and its -3 dB point gives 1/(2 pi R_F C_total).
iprobe 0 xcore.vbn_raw dc 0 ac 1

.control
set num_threads=1

* WAKE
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

* OPERATING POINT, THEN THE FILTER'S RESPONSE
op
let vb = v(xcore.vb)
let ok_op = v(bias_ok)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ok_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  ac dec 100 10 1meg
  let h = mag(v(xcore.vbn)/v(xcore.vbn_raw))
  * The diode holds vbn_raw near 1/gm, tens of kOhm, unless the ac's own operating point
  * fell to the zero-current state.
  let zdiode = mag(v(xcore.vbn_raw))[0]
  meas ac f3 when h=0.7071068 fall=1
  if zdiode lt 1e6
    let tau_us = 1e6/(2*pi*f3)
    echo "tau_us = $&tau_us"
  else
    echo "filtertau: the ac operating point reads the zero-current state, no figures"
  end
else
  echo "filtertau: reference not running or not flagged, no figures"
end
.endc
.end
