* oribias start-up on an analog supply ramp, en high from t = 0
.param loadnoise=1
.include $ROOT/netlist/oribias.spice
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/logic_drive.spice

* SUPPLIES
* VDDA ramps from 0 in tramp with VCCD already up. The run ends 50 us after the ramp.
.param tend={tramp + 50u}
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0

* LOGIC SOURCES
* The clock starts when VDDA passes 1 V and stops 10 us after the ramp, past ready.
.param tclk={tramp/vdd}
.param nclk={floor((tramp + 10u - tclk)/100n)}
vclk clk_src 0 pulse(0 {vccd} {tclk} 1n 1n 49n 100n {nclk})
vrst rst_src 0 pwl(0 0 300n 0 301n {vccd})
ven en_src 0 {vccd}

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4 oribias

* The run length, as a node for the control block
vtend tend_node 0 {tend}
* The kit's flop nodes hold of the order of 1 fF, so a flop that flips moves about 1e-15 C:
* under ngspice's default charge tolerance of 1e-14 C the step control cannot see it, and the
* counter lost bits on some clock edges. 1e-16 C puts those nodes under step control.
.option chgtol=1e-16

* Steps of 100 ns at most, with reltol = 1e-4 from the configuration and the charge
* tolerance of the .option line above: without them the transistor-level flops miscount.
* The figures below stand only where the sequencer's counts come out right.
.tran 10n {tend} 0 100n

.control
set num_threads=1
save v(ready) v(xdut.xcore.vb) v(xdut.byp) v(vdda) v(tend_node) i(vs1) i(vs2) i(vs3) i(vs4)
run
let tend = v(tend_node)[0] - 1e-8
set tend = $&tend
meas tran trdy when v(ready)=0.9 rise=1
meas tran tbyp when v(xdut.byp)=0.9 fall=1
meas tran vdda_rdy find v(vdda) at=trdy
meas tran vb_end find v(xdut.xcore.vb) at=$tend
meas tran rdy_end find v(ready) at=$tend
meas tran i1e find i(vs1) at=$tend
meas tran i2e find i(vs2) at=$tend
meas tran i3e find i(vs3) at=$tend
meas tran i4e find i(vs4) at=$tend
meas tran i1r find i(vs1) at=trdy
meas tran i2r find i(vs2) at=trdy
meas tran i3r find i(vs3) at=trdy
meas tran i4r find i(vs4) at=trdy

* FIGURES
* ready_err_pct compares each output at the rise of ready with its value at the end.
let ok = (vb_end gt 0.3) and (vb_end lt 0.8) and (rdy_end gt 1.5)
* And only if the transistor-level sequencer counted right: ready N_RDY = 5 clock cycles of
* 100 ns after the bypass release.
let n_rdy = 1e7*(trdy - tbyp)
echo "ready_count_cycles = $&n_rdy"
let ok = ok and (abs(n_rdy - 5) lt 0.5)
let e1 = abs(i1r/i1e - 1)
let e2 = abs(i2r/i2e - 1)
let e3 = abs(i3r/i3e - 1)
let e4 = abs(i4r/i4e - 1)
let err = 100*max(max(e1, e2), max(e3, e4))
let t_rdy_us = 1e6*trdy
let t_byp_us = 1e6*tbyp
echo "ready_time_us = $&t_rdy_us"
echo "bypass_release_us = $&t_byp_us"
echo "vdda_at_ready = $&vdda_rdy"
if ok
  let r = 1e6*i1e
  echo "iout_ua = $&r"
  let r = 1e6*i2e
  echo "iout_ua = $&r"
  let r = 1e6*i3e
  echo "iout_ua = $&r"
  let r = 1e6*i4e
  echo "iout_ua = $&r"
  echo "ready_err_pct = $&err"
else
  echo "ramp: the reference does not run, ready is low at the end, or the sequencer miscounted, no figures"
end
.endc
.end
