* oribias start-up from power-down, one mismatch sample a run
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
save v(vccd) v(bias_ok) v(xcore.vb) v(xcore.lowhd) i(vs1) i(vs4)
tran 10n 8u
meas tran vccd_end find v(vccd) at=8u
meas tran ok_end find v(bias_ok) at=8u
meas tran vb_end find v(xcore.vb) at=8u
meas tran i1_end find i(vs1) at=8u
meas tran i4_end find i(vs4) at=8u
meas tran t_ok when v(bias_ok)=0.9 rise=1

* FIGURES
* A sample has started when bias_ok rose before the bypass release at 5 us, as the sequencer
* needs it to, and the reference regulates: vb in its running range and both end outputs
* within 20 uA +-40%. The detector is turned off at the release and lets ok_a rise then
* whatever its state, so a later bias_ok would be a hang in WAKE.
let i1 = 1e6*i1_end
let i4 = 1e6*i4_end
let t_ok_us = 1e6*(t_ok - 1u)
let started = (t_ok gt 1u) and (t_ok lt 5u) and (ok_end gt 0.9*vccd_end) and (vb_end gt 0.3) and (vb_end lt 0.8) and (i1 gt 12) and (i1 lt 28) and (i4 gt 12) and (i4 lt 28)
echo "vb_v = $&vb_end"
echo "iout1_ua = $&i1"
echo "bias_ok_after_pd_us = $&t_ok_us"
echo "started = $&started"
.endc
.end
