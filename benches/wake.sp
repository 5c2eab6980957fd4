* oribias wake-up: two bursts, an en dropout inside the bypass window and a one-cycle en gap
.include $ROOT/netlist/oribias.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/logic_drive.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0

* LOGIC SOURCES
* Bursts start every 500 us, more than five RF CF after each release at every corner.
* Burst 1 wakes from reset at 0.7 us. Burst 2 leaves READY at 500 us for 2 us, then drops
* en for 0.5 us at 504 us while the bypass is still closed. Burst 3 drops en for one clock
* cycle at 1000.02 us.
vrst rst_src 0 pwl(0 0 300n 0 301n {vccd})
ven en_src 0 pwl(0 0 0.7u 0 0.701u {vccd} 500u {vccd} 500.001u 0 502u 0 502.001u {vccd}
+ 504u {vccd} 504.001u 0 504.5u 0 504.501u {vccd} 1000.02u {vccd} 1000.021u 0 1000.12u 0 1000.121u {vccd})

* CLOCK
* Each burst's clock window ends about 1.1 us after the latest ready seen at any corner
* (3.95 us after en), and a kit clock gate stops the clock one cycle after ready rises,
* because every clocked cycle costs more CPU time than the rest of the run. The raw clock
* ends with the window, since each raw cycle still toggles the gate at about a third of the
* cost of a clocked one (design notes, "Wake bench time"). force keeps the clock running
* while en falls in READY, and allow bounds it where ready never rises. The clock is also
* stopped in burst 2's power-down.
vclk1 clk_raw clk_b pulse(0 {vccd} 50n 1n 1n 49n 100n 57)
vclk2 clk_b clk_c pulse(0 {vccd} 499.95u 1n 1n 49n 100n 97)
vclk3 clk_c 0 pulse(0 {vccd} 999.95u 1n 1n 49n 100n 52)
vallow allow 0 pwl(0 {vccd} 5.8u {vccd} 5.801u 0 501.8u 0 501.801u {vccd} 509.7u {vccd}
+ 509.701u 0 1000u 0 1000.001u {vccd} 1005.2u {vccd} 1005.201u 0)
vforce force 0 pwl(0 0 499.9u 0 499.901u {vccd} 500.5u {vccd} 500.501u 0
+ 999.9u 0 999.901u {vccd} 1000.4u {vccd} 1000.401u 0)
xready_n ready 0 0 vccd_buf vccd_buf ready_n sky130_fd_sc_hd__inv_1
xgate allow ready_n force 0 0 vccd_buf vccd_buf gate sky130_fd_sc_hd__a21o_1
xclk_gate clk_raw gate 0 0 vccd_buf vccd_buf clk_src sky130_fd_sc_hd__dlclkp_1

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4
+ code_0 code_1 code_2 code_0 code_1 code_2 code_0 code_1 code_2 code_0 code_1 code_2
+ oe_on oe_on oe_on oe_on oribias

* The kit's flop nodes hold of the order of 1 fF, so a flop that flips moves about 1e-15 C:
* under ngspice's default charge tolerance of 1e-14 C the step control cannot see it, and the
* counter lost bits on some clock edges. 1e-16 C puts those nodes under step control.
* KLU solves this deck about a quarter faster than the default solver.
.option chgtol=1e-16 klu

.control
set num_threads=1
save v(vccd) v(ready) v(en) v(clk) v(xdut.pd) v(xdut.byp) v(xdut.bias_ok) v(xdut.xcore.vb)
+ i(vs1) i(vs2) i(vs3) i(vs4)

* The step is free once the clock stops: the flops hold their state while VCCD is up.
tran 10n 1500u 0 5u

let imax = i(vs1)
let imax = (i(vs2) gt imax)*i(vs2) + (i(vs2) le imax)*imax
let imax = (i(vs3) gt imax)*i(vs3) + (i(vs3) le imax)*imax
let imax = (i(vs4) gt imax)*i(vs4) + (i(vs4) le imax)*imax
meas tran vccd_end find v(vccd) at=1495u

* BURSTS
* Every burst prints its figures. Where an event is missing, the reference is not running,
* ready is low at the end or a count is wrong, it prints figures that fail every row.
* Counts are in 100 ns clock cycles. The bypass is released N_BYP + 1 = 26 cycles after
* the first clock edge that follows both the fall of pd and the rise of bias_ok (one cycle
* for the synchroniser's second stage), and ready rises N_RDY = 5 cycles after that.
let burst = 0
foreach start 0 500e-6 1000e-6
  let burst = burst + 1
  let w0 = $start
  let wf = $start + 495e-6

  * EVENTS
  let ten = -1
  let tbyp = -1
  let trdy = -1
  let tpd = -1
  let tok = -1
  let tclk = -1
  meas tran ten when v(en)=0.9 rise=last from=w0 to=wf
  meas tran tbyp when v(xdut.byp)=0.9 fall=last from=w0 to=wf
  meas tran trdy when v(ready)=0.9 rise=last from=w0 to=wf
  meas tran vb_end find v(xdut.xcore.vb) at=wf
  meas tran ready_end find v(ready) at=wf
  if tbyp gt w0
    meas tran tpd when v(xdut.pd)=0.9 fall=last from=w0 to=tbyp
    meas tran tok when v(xdut.bias_ok)=0.9 rise=last from=w0 to=tbyp
  end
  let tref = (tok gt tpd)*tok + (tok le tpd)*tpd
  if tref gt w0
    meas tran tclk when v(clk)=0.9 rise=1 from=tref
  end
  let ok = (ten gt w0) and (tpd gt w0) and (tclk gt w0) and (tbyp gt ten) and (trdy gt tbyp)
  let n_byp = ok*1e7*(tbyp - tclk) - (1 - ok)
  let n_rdy = ok*1e7*(trdy - tbyp) - (1 - ok)
  let ok = ok and (abs(n_byp - 26) lt 0.5) and (abs(n_rdy - 5) lt 0.5)
  let ok = ok and (vb_end gt 0.3) and (vb_end lt 0.8) and (ready_end gt 0.9*vccd_end)

  * OUTPUTS
  * Settling is judged against the value at the end of the burst, with the clock stopped.
  let settle = 0
  let err = 0
  foreach k 1 2 3 4
    let ik = i(vs$k)
    meas tran ifin$k find ik at=wf
    let ok = ok and (ifin$k gt 1e-6)
  end
  if ok
    foreach k 1 2 3 4
      let ik = i(vs$k)
      let dev = abs(ik/ifin$k - 1)
      let ts = -1
      meas tran ts when dev=0.01 cross=last from=ten to=wf
      meas tran irdy$k find ik at=trdy
      let ok = ok and (ts gt ten)
      let settle = (ts gt settle)*ts + (ts le settle)*settle
      let e = abs(irdy$k/ifin$k - 1)
      let err = (e gt err)*e + (e le err)*err
    end
  end
  let ipk = 0
  if ten gt w0
    meas tran ipk max imax from=ten to=wf
  end

  * FIGURES
  * Times from the last rise of en; a count of -1 means that an event is missing.
  echo "bypass_count_cycles = $&n_byp"
  echo "ready_count_cycles = $&n_rdy"
  if tpd gt ten
    let pd_us = 1e6*(tpd - ten)
    echo "pd_release_us = $&pd_us"
  end
  if tok gt ten
    let ok_us = 1e6*(tok - ten)
    echo "bias_ok_us = $&ok_us"
  end
  if tbyp gt ten
    let byp_us = 1e6*(tbyp - ten)
    echo "bypass_release_us = $&byp_us"
  end
  if trdy gt ten
    let rdy_us = 1e6*(trdy - ten)
    echo "ready_us = $&rdy_us"
  end
  let ipk_ua = 1e6*ipk
  echo "ipk_ua = $&ipk_ua"
  if ok
    let settle_us = 1e6*(settle - ten)
    let err_pct = 100*err
    echo "settle_us = $&settle_us"
    foreach k 1 2 3 4
      let r = 1e6*irdy$k
      echo "iout_ua = $&r"
    end
    echo "release_err_pct = $&err_pct"
  else
    echo "wake: burst $&burst did not end running and ready, or miscounted"
    echo "settle_us = 1000"
    foreach k 1 2 3 4
      echo "iout_ua = 0"
    end
    echo "release_err_pct = 100"
  end
end
.endc
.end
