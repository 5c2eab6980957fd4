* oribias supply dips in READY, sequencer clocked throughout
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice
.include $ROOT/benches/ramp_case.spice

* SUPPLIES
* Design review R34, R37 and R48. Each case has its own VDDA, up in 1 us, which falls at tdip
* to 1.5 V or 1.2 V for 20 us with 1 us edges. tdip comes more than five R_F C_F after the
* release, and the run goes on 440 us after VDDA returns to catch a slow recovery.
.param tdip=450u
.param tback={tdip + 22u}
.param tstop={tback + 440u}
vdda_dip15 vdda_dip15 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip + 1u} 1.5 {tback - 1u} 1.5 {tback} {vdd})
vdda_dip12 vdda_dip12 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip + 1u} 1.2 {tback - 1u} 1.2 {tback} {vdd})
vccd_dip vccd_dip 0 {vccd}
vbias vlna 0 dc 1.0

* LOGIC SOURCES
* en is high throughout, and rst_n is released 300 ns after t = 0.
vrst_dip rst_src_dip 0 pwl(0 0 300n 0 301n {vccd})
ven_dip en_src_dip 0 {vccd}

* SEQUENCERS
* Both run as their RTL in one Icarus simulation (dip_seq.sv), and their clocks never stop,
* so that ready can fall with bias_ok. Bridges and output delay as in the ramp bench.
.model to_logic adc_bridge in_low=0.8 in_high=0.8
.model from_logic dac_bridge out_low=0 out_high={vccd} out_undef=0 t_rise=1n t_fall=1n
.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/ramp/dip_seq.vvp"]
+ delay=50n
abridge_in [rst_n_dip15 en_dip15 ok_sync_dip15 rst_n_dip12 en_dip12 ok_sync_dip12]
+ [d_rst_dip15 d_en_dip15 d_ok_dip15 d_rst_dip12 d_en_dip12 d_ok_dip12] to_logic
aseq [d_rst_dip15 d_en_dip15 d_ok_dip15 d_rst_dip12 d_en_dip12 d_ok_dip12]
+ [d_pd_dip15 d_byp_dip15 d_rdy_dip15 d_pd_dip12 d_byp_dip12 d_rdy_dip12] sequencers
abridge_out [d_pd_dip15 d_byp_dip15 d_rdy_dip15 d_pd_dip12 d_byp_dip12 d_rdy_dip12]
+ [pd_src_dip15 byp_src_dip15 ready_src_dip15 pd_src_dip12 byp_src_dip12 ready_src_dip12]
+ from_logic

* CIRCUITS
xdip15 vdda_dip15 vccd_dip rst_src_dip en_src_dip pd_src_dip15 byp_src_dip15 ready_src_dip15
+ rst_n_dip15 en_dip15 ok_sync_dip15 ready_dip15 iout1_dip15 iout2_dip15 iout3_dip15 iout4_dip15
+ vss_su_dip15 ramp_case
xdip12 vdda_dip12 vccd_dip rst_src_dip en_src_dip pd_src_dip12 byp_src_dip12 ready_src_dip12
+ rst_n_dip12 en_dip12 ok_sync_dip12 ready_dip12 iout1_dip12 iout2_dip12 iout3_dip12 iout4_dip12
+ vss_su_dip12 ramp_case
vsu_dip15 vss_su_dip15 0 0
vsu_dip12 vss_su_dip12 0 0

* LNA BIAS INPUTS
* A 1 V source behind 1 kOhm and 1 pF on each output, sensed by a 0 V source.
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
vvccd vccd_node 0 {vccd}
.csparam tdip={tdip}
.csparam tback={tback}

.option klu
.tran 10n {tstop} 0 50n

.control
set num_threads=1
save v(vccd_node)
foreach case dip15 dip12
  save v(vdda_$case) v(ready_$case) v(x{$case}.byp) v(x{$case}.bias_ok) v(x{$case}.xcore.vb)
  save i(vs1_$case) i(vs2_$case) i(vs3_$case) i(vs4_$case)
end
run
let half = v(vccd_node)[0]/2
set half = $&half

* FIGURES
* Each output is compared with its own value at the start of the dip, wherever ready is high
* from then to the end of the run. A lane whose ready is low at the start of the dip, whose
* release came less than 430 us before it, or whose reference is not running prints 100.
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
.endc
.end
