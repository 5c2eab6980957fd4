* oribias start-up on an analog supply ramp, sequencer running from t = 0
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice
.include $ROOT/benches/ramp_case.spice

* SUPPLIES
* VDDA rises from 0 in tramp. In case up VCCD is there from t = 0; in case late it rises
* in tramp once VDDA has been up for 1 us.
.param tlate={tramp + 1u}
.param tvccd={2*tramp + 1u}
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vccd_up vccd_up 0 {vccd}
vccd_late vccd_late 0 pwl(0 0 {tlate} 0 {tvccd} {vccd})
vbias vlna 0 dc 1.0

* LOGIC SOURCES
* en is high throughout, and rst_n is released 300 ns after the case's VCCD is up.
vrst_up rst_src_up 0 pwl(0 0 300n 0 301n {vccd})
ven_up en_src_up 0 {vccd}
vrst_late rst_src_late 0 pwl(0 0 {tvccd + 300n} 0 {tvccd + 301n} {vccd})
ven_late en_src_late 0 {vccd}

* SEQUENCERS
* Both run as their RTL in one Icarus simulation (ramp_seq.sv). The bridges switch at 0.8 V,
* half the lowest VCCD, and a kit buffer sits between each bridge and the circuit. Icarus
* cannot step back in time, so d_cosim must never have to cut a step short: its output delay
* of 50 ns is at least the longest time step of the .tran line below.
.model to_logic adc_bridge in_low=0.8 in_high=0.8
.model from_logic dac_bridge out_low=0 out_high={vccd} out_undef=0 t_rise=1n t_fall=1n
.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/ramp/ramp_seq.vvp"]
+ delay=50n
abridge_in [rst_n_up en_up ok_sync_up rst_n_late en_late ok_sync_late]
+ [d_rst_up d_en_up d_ok_up d_rst_late d_en_late d_ok_late] to_logic
aseq [d_rst_up d_en_up d_ok_up d_rst_late d_en_late d_ok_late]
+ [d_pd_up d_byp_up d_rdy_up d_pd_late d_byp_late d_rdy_late] sequencers
abridge_out [d_pd_up d_byp_up d_rdy_up d_pd_late d_byp_late d_rdy_late]
+ [pd_src_up byp_src_up ready_src_up pd_src_late byp_src_late ready_src_late] from_logic

* CIRCUITS
xup vdda vccd_up rst_src_up en_src_up pd_src_up byp_src_up ready_src_up rst_n_up en_up
+ ok_sync_up ready_up iout1_up iout2_up iout3_up iout4_up vss_su_up ramp_case
xlate vdda vccd_late rst_src_late en_src_late pd_src_late byp_src_late ready_src_late
+ rst_n_late en_late ok_sync_late ready_late iout1_late iout2_late iout3_late iout4_late
+ vss_su_late ramp_case
vsu_up vss_su_up 0 0
vsu_late vss_su_late 0 0

* LNA BIAS INPUTS
* A 1 V source behind 1 kOhm and 1 pF on each output, sensed by a 0 V source.
rl1_up iout1_up n1_up 1k
rl2_up iout2_up n2_up 1k
rl3_up iout3_up n3_up 1k
rl4_up iout4_up n4_up 1k
cl1_up iout1_up 0 1p
cl2_up iout2_up 0 1p
cl3_up iout3_up 0 1p
cl4_up iout4_up 0 1p
vs1_up vlna n1_up 0
vs2_up vlna n2_up 0
vs3_up vlna n3_up 0
vs4_up vlna n4_up 0
rl1_late iout1_late n1_late 1k
rl2_late iout2_late n2_late 1k
rl3_late iout3_late n3_late 1k
rl4_late iout4_late n4_late 1k
cl1_late iout1_late 0 1p
cl2_late iout2_late 0 1p
cl3_late iout3_late 0 1p
cl4_late iout4_late 0 1p
vs1_late vlna n1_late 0
vs2_late vlna n2_late 0
vs3_late vlna n3_late 0
vs4_late vlna n4_late 0

* RUN LENGTH
* The ramp cases take their final values 470 us after VCCD is up in case late, so that more
* than five R_F C_F (61 to 86 us over the corners) pass between each release and the final
* values, with both clocks stopped. The final values come from that time only, since an
* operating point would not keep the state of the Icarus sequencers.
.param tend={tvccd + 470u}
vtend tend_node 0 {tend}
vvccd vccd_node 0 {vccd}

.option klu
.tran 10n {tend} 0 50n

.control
set num_threads=1
save v(vdda) v(vccd_node) v(tend_node) v(ready_up) v(ready_late) v(xup.byp) v(xlate.byp)
+ v(xup.bias_ok) v(xlate.bias_ok) v(xup.xcore.vb) v(xlate.xcore.vb)
+ v(xup.xcore.vbc) v(xlate.xcore.vbc)
+ i(vs1_up) i(vs2_up) i(vs3_up) i(vs4_up) i(vs1_late) i(vs2_late) i(vs3_late) i(vs4_late)
+ i(vsu_up) i(vsu_late)
foreach case up late
  foreach out 1 2 3 4
    save v(x{$case}.xcore.xmirror{$out}_cu) v(x{$case}.xcore.xmirror{$out}_c1) v(x{$case}.xcore.xmirror{$out}_c2)
  end
end
run
let tend = v(tend_node)[0] - 1e-8
let half = v(vccd_node)[0]/2
set tend = $&tend
set half = $&half

* FIGURES, ONE CASE AFTER THE OTHER
* Each measure has a name of its own, since a failed measure keeps its old value, and the
* crossing measures run only where the end values show that the crossing exists. A case
* whose ready never rises, whose release comes too late to settle, or whose reference no
* longer runs at the end prints ready_err_pct = 100.
foreach case up late
  meas tran vb_end_$case find v(x{$case}.xcore.vb) at=$tend
  meas tran rdy_end_$case find v(ready_$case) at=$tend
  meas tran ok_end_$case find v(x{$case}.bias_ok) at=$tend
  meas tran byp_end_$case find v(x{$case}.byp) at=$tend
  meas tran isu_end_$case find i(vsu_$case) at=$tend
  let vb_end = vb_end_$case
  let rdy_end = rdy_end_$case
  let ok_end = ok_end_$case
  let byp_end = byp_end_$case
  let trdy = 0
  let tbyp = 0
  if rdy_end gt $half
    meas tran trdy_$case when v(ready_$case)=$half rise=1
    let trdy = trdy_$case
  end
  if byp_end lt $half
    meas tran tbyp_$case when v(x{$case}.byp)=$half fall=last
    let tbyp = tbyp_$case
  end
  let running = (vb_end gt 0.3) and (vb_end lt 0.8) and (rdy_end gt $half) and (ok_end gt $half)
  let settled = (tbyp gt 0) and (trdy gt tbyp) and (v(tend_node)[0] - tbyp gt 430e-6)
  let ok = running and settled
  set trdy = $&trdy
  let err = 0
  foreach out 1 2 3 4
    meas tran final_{$out}_$case find i(vs{$out}_$case) at=$tend
    let final = final_{$out}_$case
    let i_ua = 1e6*final
    echo "iout_ua = $&i_ua"
    if ok
      meas tran ready_{$out}_$case find i(vs{$out}_$case) at=$trdy
      let e = 100*abs(ready_{$out}_$case/final - 1)
      let err = (e gt err)*e + (e le err)*err
    end
  end

  let t_rdy_us = 1e6*trdy
  let t_byp_us = 1e6*tbyp
  let isu_na = 1e9*abs(isu_end_$case)
  echo "case $case: release at $&t_byp_us us, ready at $&t_rdy_us us, start-up return $&isu_na nA at the end"
  * Each enabled group line against vbc when ready rises (R52). The lines lie inside the
  * mirrors, so they carry the extracted core's flat names.
  if ok
    meas tran vbc_rdy_$case find v(x{$case}.xcore.vbc) at=$trdy
    let offset = 0
    foreach out 1 2 3 4
      foreach line cu c1 c2
        meas tran line_{$out}{$line}_$case find v(x{$case}.xcore.xmirror{$out}_{$line}) at=$trdy
        let d = 1e3*abs(line_{$out}{$line}_$case - vbc_rdy_$case)
        let offset = (d gt offset)*d + (d le offset)*offset
      end
    end
    echo "case $case: enabled group lines within $&offset mV of vbc when ready rises"
  end
  if ok
    echo "ready_err_pct = $&err"
  else
    echo "case $case: ready low, no release before it, too little time to settle, or the reference stopped"
    echo "ready_err_pct = 100"
  end
end
.endc
.end
