* oribias output current noise spectrum, 1 kHz to 10 MHz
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

* OPERATING POINT, THEN .NOISE ON OUTPUT 1
* The sense node copies the output current through a noiseless H source. The 1 kOhm loads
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
  * Output 1's spectrum, ten points a decade, so point 20 is 100 kHz. A spectrum under
  * 1 pA/rtHz at 100 kHz is the zero-current state, as in the noise bench.
  noise v(sense1) vbias dec 10 1k 10meg
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata spectrum.txt onoise_spectrum
  let in = 1e12*onoise_spectrum[20]
  let f20 = frequency[20]
  let in_1k = 1e12*onoise_spectrum[0]
  let in_10meg = 1e12*onoise_spectrum[40]
  if in gt 1
    echo "noise_hz = $&f20"
    echo "in_pa = $&in"
    echo "in_1k_pa = $&in_1k"
    echo "in_10meg_pa = $&in_10meg"
  else
    echo "noisespec: the output reads the zero-current state ($&in pA/rtHz), no figures"
  end
else
  echo "noise: reference not running or not flagged, no figures"
end
.endc
.end
