* oribias start-up on an analog supply ramp, sequencer running from t = 0
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice

* ONE CASE: LEVEL SHIFTERS AND CORE BEHIND KIT BUFFERS
* rst_src and en_src come from bench sources, pd_src, byp_src and ready_src from the
* sequencer's bridges, and rst_n, en and ok_sync go back to them. Every buffer is on the
* case's own VCCD.
.subckt ramp_case vdda vccd rst_src en_src pd_src byp_src ready_src rst_n en ok_sync ready
+ iout1 iout2 iout3 iout4 vss_su
xbuf_rst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__buf_1
xbuf_en en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_1
xbuf_pd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_1
xbuf_byp byp_src 0 0 vccd vccd byp sky130_fd_sc_hd__buf_1
xbuf_ready ready_src 0 0 vccd vccd ready sky130_fd_sc_hd__buf_1
xbuf_ok bias_ok 0 0 vccd vccd ok_sync sky130_fd_sc_hd__buf_1

xls_pd pd pd_a pd_ab vccd vdda 0 oribias_ls
xls_byp byp byp_a byp_ab vccd vdda 0 oribias_ls
xls_ok ok_a bias_ok vdda vccd 0 oribias_lsdn
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 vss_su oribias_core
.ends ramp_case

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
* All four run as their RTL in one Icarus simulation (ramp_seq.sv). The bridges switch at
* 0.8 V, half the lowest VCCD, and a kit buffer sits between each bridge and the circuit.
* Icarus cannot step back in time, so d_cosim must never have to cut a step short: its
* output delay of 50 ns is at least the longest time step of the .tran line below.
.model to_logic adc_bridge in_low=0.8 in_high=0.8
.model from_logic dac_bridge out_low=0 out_high={vccd} out_undef=0 t_rise=1n t_fall=1n
.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/ramp/ramp_seq.vvp"]
+ delay=50n
abridge_in [rst_n_up en_up ok_sync_up rst_n_late en_late ok_sync_late]
+ [d_rst_up d_en_up d_ok_up d_rst_late d_en_late d_ok_late] to_logic
aseq [d_rst_up d_en_up d_ok_up d_rst_late d_en_late d_ok_late
+ d_rst_dip15 d_en_dip15 d_ok_dip15 d_rst_dip12 d_en_dip12 d_ok_dip12]
+ [d_pd_up d_byp_up d_rdy_up d_pd_late d_byp_late d_rdy_late
+ d_pd_dip15 d_byp_dip15 d_rdy_dip15 d_pd_dip12 d_byp_dip12 d_rdy_dip12] sequencers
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

* SUPPLY DIPS IN READY
* Design review R34 and R37. Each dip case has its own VDDA, up in 1 us, which falls at tdip
* to 1.5 V or 1.2 V for 20 us with 1 us edges. tdip comes more than five R_F C_F after the
* release, and the run goes on 440 us after VDDA returns to catch a slow recovery. The dip
* lanes' clocks never stop, so their ready can fall with bias_ok.
* Only the 1 us ramp runs the dip cases. On the slow ramp their supplies and en stay at zero,
* their sequencers wait in reset with no clock, and the run ends at tend. A .if cannot leave
* them out, because any .if in the deck stops ngspice on kit parameters that only unused
* models refer to.
.param dip={tramp < 1e-5 ? 1 : 0}
.param tdip=450u
.param tback={tdip + 22u}
.param tstop={dip ? tback + 440u : tend}
vdda_dip15 vdda_dip15 0 pwl(0 0 1u {dip*vdd} {tdip} {dip*vdd} {tdip + 1u} {dip*1.5} {tback - 1u}
+ {dip*1.5} {tback} {dip*vdd})
vdda_dip12 vdda_dip12 0 pwl(0 0 1u {dip*vdd} {tdip} {dip*vdd} {tdip + 1u} {dip*1.2} {tback - 1u}
+ {dip*1.2} {tback} {dip*vdd})
vccd_dip vccd_dip 0 {dip*vccd}
vrst_dip rst_src_dip 0 pwl(0 0 300n 0 301n {dip*vccd})
ven_dip en_src_dip 0 {dip*vccd}

xdip15 vdda_dip15 vccd_dip rst_src_dip en_src_dip pd_src_dip15 byp_src_dip15 ready_src_dip15
+ rst_n_dip15 en_dip15 ok_sync_dip15 ready_dip15 iout1_dip15 iout2_dip15 iout3_dip15 iout4_dip15
+ vss_su_dip15 ramp_case
xdip12 vdda_dip12 vccd_dip rst_src_dip en_src_dip pd_src_dip12 byp_src_dip12 ready_src_dip12
+ rst_n_dip12 en_dip12 ok_sync_dip12 ready_dip12 iout1_dip12 iout2_dip12 iout3_dip12 iout4_dip12
+ vss_su_dip12 ramp_case
vsu_dip15 vss_su_dip15 0 0
vsu_dip12 vss_su_dip12 0 0

abridge_dip_in [rst_n_dip15 en_dip15 ok_sync_dip15 rst_n_dip12 en_dip12 ok_sync_dip12]
+ [d_rst_dip15 d_en_dip15 d_ok_dip15 d_rst_dip12 d_en_dip12 d_ok_dip12] to_logic
abridge_dip_out [d_pd_dip15 d_byp_dip15 d_rdy_dip15 d_pd_dip12 d_byp_dip12 d_rdy_dip12]
+ [pd_src_dip15 byp_src_dip15 ready_src_dip15 pd_src_dip12 byp_src_dip12 ready_src_dip12]
+ from_logic

rl1_dip15 iout1_dip15 n1_dip15 1k
rl2_dip15 iout2_dip15 n2_dip15 1k
rl3_dip15 iout3_dip15 n3_dip15 1k
rl4_dip15 iout4_dip15 n4_dip15 1k
cl1_dip15 iout1_dip15 0 1p
cl2_dip15 iout2_dip15 0 1p
cl3_dip15 iout3_dip15 0 1p
cl4_dip15 iout4_dip15 0 1p
vs1_dip15 vlna n1_dip15 0
vs2_dip15 vlna n2_dip15 0
vs3_dip15 vlna n3_dip15 0
vs4_dip15 vlna n4_dip15 0
rl1_dip12 iout1_dip12 n1_dip12 1k
rl2_dip12 iout2_dip12 n2_dip12 1k
rl3_dip12 iout3_dip12 n3_dip12 1k
rl4_dip12 iout4_dip12 n4_dip12 1k
cl1_dip12 iout1_dip12 0 1p
cl2_dip12 iout2_dip12 0 1p
cl3_dip12 iout3_dip12 0 1p
cl4_dip12 iout4_dip12 0 1p
vs1_dip12 vlna n1_dip12 0
vs2_dip12 vlna n2_dip12 0
vs3_dip12 vlna n3_dip12 0
vs4_dip12 vlna n4_dip12 0
.csparam dip={dip}
.csparam tdip={tdip}
.csparam tback={tback}

.tran 10n {tstop} 0 50n

.control
set num_threads=1
save v(vdda) v(vccd_node) v(tend_node) v(ready_up) v(ready_late) v(xup.byp) v(xlate.byp)
+ v(xup.bias_ok) v(xlate.bias_ok) v(xup.xcore.vb) v(xlate.xcore.vb)
+ i(vs1_up) i(vs2_up) i(vs3_up) i(vs4_up) i(vs1_late) i(vs2_late) i(vs3_late) i(vs4_late)
+ i(vsu_up) i(vsu_late)
if dip > 0
  foreach case dip15 dip12
    save v(vdda_$case) v(ready_$case) v(x{$case}.byp) v(x{$case}.bias_ok) v(x{$case}.xcore.vb)
    save i(vs1_$case) i(vs2_$case) i(vs3_$case) i(vs4_$case)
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
  if ok
    echo "ready_err_pct = $&err"
  else
    echo "case $case: ready low, no release before it, too little time to settle, or the reference stopped"
    echo "ready_err_pct = 100"
  end
end

* SUPPLY DIP FIGURES
* Each output is compared with its own value at the start of the dip, wherever ready is high
* from then to the end of the run. A lane whose ready is low at the start of the dip, whose
* release came less than 430 us before it, or whose reference is not running prints 100.
if dip > 0
  let start = tdip
  let back = tback
  set start = $&start
  foreach level 15 12
    set case = dip$level
    let ok = 0
    meas tran vb_dip_$level find v(x{$case}.xcore.vb) at=$start
    meas tran rdy_dip_$level find v(ready_$case) at=$start
    meas tran ok_dip_$level find v(x{$case}.bias_ok) at=$start
    let vb_start = vb_dip_$level
    let rdy_start = rdy_dip_$level
    let ok_start = ok_dip_$level
    let tbyp = vecmax(time*((v(x{$case}.byp) gt $half) and (time lt $start)))
    let running = (vb_start gt 0.3) and (vb_start lt 0.8) and (ok_start gt $half)
    let ok = running and (rdy_start gt $half) and (tbyp gt 0) and ($start - tbyp gt 430e-6)

    let high = (time ge $start) and (v(ready_$case) gt $half)
    let during = high and (time le back)
    let after = high and (time gt back)
    let err = 0
    let err_during = 0
    let err_after = 0
    let tout = 0
    foreach out 1 2 3 4
      meas tran settled_{$out}_$level find i(vs{$out}_$case) at=$start
      let e = 100*abs(i(vs{$out}_$case)/settled_{$out}_$level - 1)
      let worst = vecmax(e*high)
      let worst_during = vecmax(e*during)
      let worst_after = vecmax(e*after)
      let last_out = vecmax(time*after*(e gt 1))
      let err = (worst gt err)*worst + (worst le err)*err
      let err_during = (worst_during gt err_during)*worst_during + (worst_during le err_during)*err_during
      let err_after = (worst_after gt err_after)*worst_after + (worst_after le err_after)*err_after
      let tout = (last_out gt tout)*last_out + (last_out le tout)*tout
    end

    let low = (time ge $start) and (v(ready_$case) le $half)
    let t_low_us = 1e6*(vecmin(time + (1 - low)) - start)
    let t_high_us = 1e6*(vecmax(time*low) - start)
    let t_end_us = 1e6*(vecmax(time) - start)
    let t_out_us = 1e6*(tout - back)
    let t_byp_us = 1e6*tbyp
    echo "case $case: release at $&t_byp_us us, worst $&err_during % while VDDA is low and $&err_after % after it returns"
    if tout gt 0
      echo "case $case: outputs back within 1% $&t_out_us us after VDDA returns"
    else
      echo "case $case: outputs within 1% from the moment VDDA returns"
    end
    if rdy_start le $half
      echo "case $case: ready low at the start of the dip"
    end
    if (rdy_start gt $half) and (vecmax(low) gt 0)
      if t_high_us lt t_end_us
        echo "case $case: ready fell $&t_low_us us after the dip began and rose again $&t_high_us us after it"
      else
        echo "case $case: ready fell $&t_low_us us after the dip began and stayed low to the end"
      end
    end
    if (rdy_start gt $half) and (vecmax(low) eq 0)
      echo "case $case: ready stayed high from the dip to the end of the run"
    end
    if ok
      echo "dip_err_pct_$level = $&err"
    else
      echo "case $case: ready low before the dip, no release before it, too little time to settle, or the reference stopped"
      echo "dip_err_pct_$level = 100"
    end
  end
end
.endc
.end
