* oribias output current noise at 100 kHz
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/core_drive.spice
.include $ROOT/benches/core_wake.spice
.param loadnoise=0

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

* OPERATING POINT, THEN .NOISE ON EACH OUTPUT
* The sense nodes copy each output current through noiseless H sources. The 1 kOhm loads
* carry noisy=0, because their own 4 pA/rtHz would otherwise swamp the figure.
op
let vb = v(xcore.vb)
let ok_op = v(bias_ok)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ok_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  * Each .noise solves its own operating point, which can fall to the zero-current state
  * (0.009 pA/rtHz, seen at ff). The bottom devices' thermal noise alone is about
  * 1.8 pA/rtHz in a running macro, so every output must read more than 1 pA/rtHz.
  set alive = 1
  foreach k 1 2 3 4
    noise v(sense$k) vbias dec 10 10k 1meg
    setplot previous
    let in = 1e12*onoise_spectrum[10]
    let f10 = frequency[10]
    set in$k = $&in
    set f10 = $&f10
    let ok = (in gt 1) and ($alive eq 1)
    set alive = $&ok
  end
  echo "noise_hz = $f10"
  if $alive eq 1
    echo "in_pa = $in1"
    echo "in_pa = $in2"
    echo "in_pa = $in3"
    echo "in_pa = $in4"
  else
    echo "noise: an output reads the zero-current state ($in1 $in2 $in3 $in4 pA/rtHz), no figures"
  end
else
  echo "noise: reference not running or not flagged, no figures"
end
.endc
.end
