* oribias wake-up at one output setting, sequencer running as RTL
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice
.include $ROOT/benches/ramp_case.spice

* SUPPLIES AND LOGIC SOURCES
* rst_n is released at 300 ns and en rises at 1 us. The clock stops once ready is high.
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0
vrst rst_src 0 pwl(0 0 300n 0 301n {vccd})
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd})

* SEQUENCER
* One lane of the ramp bench's RTL, with its bridges and output delay.
.model to_logic adc_bridge in_low=0.8 in_high=0.8
.model from_logic dac_bridge out_low=0 out_high={vccd} out_undef=0 t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/ramp/codewake_seq.vvp"]
+ delay=50n
abridge_in [rst_n en ok_sync] [d_rst d_en d_ok] to_logic
aseq [d_rst d_en d_ok] [d_pd d_byp d_rdy] sequencer
abridge_out [d_pd d_byp d_rdy] [pd_src byp_src ready_src] from_logic

xcase vdda vccd rst_src en_src pd_src byp_src ready_src rst_n en ok_sync ready
+ iout1 iout2 iout3 iout4 vss_su ramp_case code={code}
vsu vss_su 0 0

* LNA BIAS INPUTS
* A 1 V source behind 1 kOhm and 1 pF on each output, sensed by a 0 V source.
rl1 iout1 n1 1k
rl2 iout2 n2 1k
rl3 iout3 n3 1k
rl4 iout4 n4 1k
cl1 iout1 0 1p
cl2 iout2 0 1p
cl3 iout3 0 1p
cl4 iout4 0 1p
vs1 vlna n1 0
vs2 vlna n2 0
vs3 vlna n3 0
vs4 vlna n4 0

* RUN LENGTH
* R_F C_total reaches 86 us at code 0 at ss (design notes, "Gate load of the ratio array"),
* so the settled value is taken 700 us after en, more than seven time constants after the
* release.
.param tend=701u
vtend tend_node 0 {tend}
.csparam code={code}

.option klu
.tran 10n {tend} 0 50n

.control
set num_threads=1
save v(vccd) v(tend_node) v(en) v(ready) v(xcase.byp) v(xcase.pd) v(xcase.bias_ok)
+ v(xcase.xcore.vb) i(vs1) i(vs2) i(vs3) i(vs4)
run
let tend = v(tend_node)[0] - 1e-8
let half = v(vccd)[0]/2
set tend = $&tend
set half = $&half

* EVENTS
meas tran ten when v(en)=$half rise=1
meas tran vb_end find v(xcase.xcore.vb) at=$tend
meas tran rdy_end find v(ready) at=$tend
meas tran byp_end find v(xcase.byp) at=$tend
let trdy = 0
let tbyp = 0
if rdy_end gt $half
  meas tran trdy_meas when v(ready)=$half rise=1
  let trdy = trdy_meas
end
if byp_end lt $half
  meas tran tbyp_meas when v(xcase.byp)=$half fall=last
  let tbyp = tbyp_meas
end
let ok = (vb_end gt 0.3) and (vb_end lt 0.8) and (trdy gt tbyp) and (tbyp gt ten)
let ok = ok and (v(tend_node)[0] - tbyp gt 600e-6)

* OUTPUTS
* Settling is judged against each output's value at the end of the run, with the clock
* stopped.
let settle = 0
let err = 0
foreach k 1 2 3 4
  meas tran final$k find i(vs$k) at=$tend
  let ok = ok and (final$k gt 1e-6)
end
if ok
  set trdy = "$&trdy"
  foreach k 1 2 3 4
    let dev = abs(i(vs$k)/final$k - 1)
    let ts = -1
    meas tran ts when dev=0.01 cross=last from=ten to=$tend
    meas tran irdy$k find i(vs$k) at=$trdy
    let ok = ok and (ts gt ten)
    let settle = (ts gt settle)*ts + (ts le settle)*settle
    let e = abs(irdy$k/final$k - 1)
    let err = (e gt err)*e + (e le err)*err
  end
end

* FIGURES
let t_byp_us = 1e6*(tbyp - ten)
let t_rdy_us = 1e6*(trdy - ten)
echo "code $&code: release $&t_byp_us us and ready $&t_rdy_us us after en"
if ok
  let settle_us = 1e6*(settle - ten)
  let err_pct = 100*err
  echo "settle_us = $&settle_us"
  echo "release_err_pct = $&err_pct"
  foreach k 1 2 3 4
    let i_ua = 1e6*final$k
    echo "iout_ua = $&i_ua"
  end
else
  echo "codewake: not running and ready at the end, no release before ready, or too short a run"
  echo "settle_us = 1000"
  echo "release_err_pct = 100"
end
.endc
.end
