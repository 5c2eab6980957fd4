* oribias wake-up: two bursts, an en dropout inside the bypass window and a one-cycle en gap
.param loadnoise=1
.include $ROOT/netlist/oribias.spice
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/logic_drive.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0

* LOGIC SOURCES
* Burst 1 wakes from reset at 1 us. Burst 2 leaves READY at 400 us for 2 us, then drops en
* for 0.5 us while the bypass is still closed. Burst 3 drops en for one clock cycle at
* 800 us. The clock runs in three windows that end after ready, then stops, and every burst
* settles for more than five RF CF before its final value is taken.
vclk1 clk_src clk_b pulse(0 {vccd} 50n 1n 1n 49n 100n 80)
vclk2 clk_b clk_c pulse(0 {vccd} 399.95u 1n 1n 49n 100n 121)
vclk3 clk_c 0 pulse(0 {vccd} 799.95u 1n 1n 49n 100n 81)
vrst rst_src 0 pwl(0 0 300n 0 301n {vccd})
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd} 400u {vccd} 400.001u 0 402u 0 402.001u {vccd}
+ 404u {vccd} 404.001u 0 404.5u 0 404.501u {vccd} 800.02u {vccd} 800.021u 0 800.12u 0 800.121u {vccd})

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4 oribias

* The kit's flop nodes hold of the order of 1 fF, so a flop that flips moves about 1e-15 C:
* under ngspice's default charge tolerance of 1e-14 C the step control cannot see it, and the
* counter lost bits on some clock edges. 1e-16 C puts those nodes under step control.
.option chgtol=1e-16

.control
set num_threads=1
save v(vccd) v(ready) v(en) v(xdut.pd) v(xdut.byp) v(xdut.bias_ok) v(xdut.xcore.vb) i(vs1) i(vs2) i(vs3) i(vs4)
* Steps of 100 ns at most, with reltol = 1e-4 from the configuration and the charge
* tolerance of the .option line above: without them the transistor-level flops miscount.
* The figures below stand only where the sequencer's counts come out right.
tran 10n 1200u 0 100n
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let i4 = i(vs4)
let imax = i1
let imax = (i2 gt imax)*i2 + (i2 le imax)*imax
let imax = (i3 gt imax)*i3 + (i3 le imax)*imax
let imax = (i4 gt imax)*i4 + (i4 le imax)*imax

* EN EDGES AT THE MACRO
meas tran ten1 when v(en)=0.9 rise=1
meas tran ten2 when v(en)=0.9 rise=3
meas tran ten3 when v(en)=0.9 rise=4

* BURST 1
meas tran tpd1 when v(xdut.pd)=0.9 fall=1
meas tran tok1 when v(xdut.bias_ok)=0.9 rise=1
meas tran tbyp1 when v(xdut.byp)=0.9 fall=1
meas tran trdy1 when v(ready)=0.9 rise=1
meas tran fin1_1 find i1 at=395u
meas tran fin2_1 find i2 at=395u
meas tran fin3_1 find i3 at=395u
meas tran fin4_1 find i4 at=395u
meas tran vb1 find v(xdut.xcore.vb) at=395u
meas tran rdy1 find v(ready) at=395u
meas tran rdy1_1 find i1 at=trdy1
meas tran rdy2_1 find i2 at=trdy1
meas tran rdy3_1 find i3 at=trdy1
meas tran rdy4_1 find i4 at=trdy1
let e1 = abs(i1/fin1_1 - 1)
let e2 = abs(i2/fin2_1 - 1)
let e3 = abs(i3/fin3_1 - 1)
let e4 = abs(i4/fin4_1 - 1)
meas tran ts1_1 when e1=0.01 cross=last from=ten1 to=395u
meas tran ts2_1 when e2=0.01 cross=last from=ten1 to=395u
meas tran ts3_1 when e3=0.01 cross=last from=ten1 to=395u
meas tran ts4_1 when e4=0.01 cross=last from=ten1 to=395u
meas tran ipk1 max imax from=ten1 to=395u

* BURST 2
meas tran tpd2 when v(xdut.pd)=0.9 fall=3
meas tran tok2 when v(xdut.bias_ok)=0.9 rise=3
meas tran tbyp2 when v(xdut.byp)=0.9 fall=2
meas tran trdy2 when v(ready)=0.9 rise=2
meas tran fin1_2 find i1 at=795u
meas tran fin2_2 find i2 at=795u
meas tran fin3_2 find i3 at=795u
meas tran fin4_2 find i4 at=795u
meas tran vb2 find v(xdut.xcore.vb) at=795u
meas tran rdy2 find v(ready) at=795u
meas tran rdy1_2 find i1 at=trdy2
meas tran rdy2_2 find i2 at=trdy2
meas tran rdy3_2 find i3 at=trdy2
meas tran rdy4_2 find i4 at=trdy2
let e1 = abs(i1/fin1_2 - 1)
let e2 = abs(i2/fin2_2 - 1)
let e3 = abs(i3/fin3_2 - 1)
let e4 = abs(i4/fin4_2 - 1)
meas tran ts1_2 when e1=0.01 cross=last from=ten2 to=795u
meas tran ts2_2 when e2=0.01 cross=last from=ten2 to=795u
meas tran ts3_2 when e3=0.01 cross=last from=ten2 to=795u
meas tran ts4_2 when e4=0.01 cross=last from=ten2 to=795u
meas tran ipk2 max imax from=ten2 to=795u

* BURST 3
meas tran trdy3 when v(ready)=0.9 rise=3
meas tran tbyp3 when v(xdut.byp)=0.9 fall=3
meas tran fin1_3 find i1 at=1195u
meas tran fin2_3 find i2 at=1195u
meas tran fin3_3 find i3 at=1195u
meas tran fin4_3 find i4 at=1195u
meas tran vb3 find v(xdut.xcore.vb) at=1195u
meas tran rdy3 find v(ready) at=1195u
meas tran rdy1_3 find i1 at=trdy3
meas tran rdy2_3 find i2 at=trdy3
meas tran rdy3_3 find i3 at=trdy3
meas tran rdy4_3 find i4 at=trdy3
let e1 = abs(i1/fin1_3 - 1)
let e2 = abs(i2/fin2_3 - 1)
let e3 = abs(i3/fin3_3 - 1)
let e4 = abs(i4/fin4_3 - 1)
meas tran ts1_3 when e1=0.01 cross=last from=ten3 to=1195u
meas tran ts2_3 when e2=0.01 cross=last from=ten3 to=1195u
meas tran ts3_3 when e3=0.01 cross=last from=ten3 to=1195u
meas tran ts4_3 when e4=0.01 cross=last from=ten3 to=1195u
meas tran ipk3 max imax from=ten3 to=1195u

* FIGURES
meas tran vccd_end find v(vccd) at=1195u
* A burst gives figures only if the reference runs and ready is high at its end.
let ok1 = (vb1 gt 0.3) and (vb1 lt 0.8) and (rdy1 gt 0.9*vccd_end)
let ok2 = (vb2 gt 0.3) and (vb2 lt 0.8) and (rdy2 gt 0.9*vccd_end)
let ok3 = (vb3 gt 0.3) and (vb3 lt 0.8) and (rdy3 gt 0.9*vccd_end)
* And only if the transistor-level sequencer counted right, in 100 ns clock cycles: ready
* N_RDY = 5 cycles after the bypass release in every burst, and in bursts 1 and 2 the
* release N_BYP = 25 cycles plus the two-stage synchroniser (26 to 28 cycles) after the last
* rise of bias_ok before it. Burst 3's one-cycle gap need not drop bias_ok, so only its
* ready count is checked.
let n_byp1 = 1e7*(tbyp1 - tok1)
let n_byp2 = 1e7*(tbyp2 - tok2)
let n_rdy1 = 1e7*(trdy1 - tbyp1)
let n_rdy2 = 1e7*(trdy2 - tbyp2)
let n_rdy3 = 1e7*(trdy3 - tbyp3)
echo "bypass_count_cycles = $&n_byp1"
echo "bypass_count_cycles = $&n_byp2"
echo "ready_count_cycles = $&n_rdy1"
echo "ready_count_cycles = $&n_rdy2"
echo "ready_count_cycles = $&n_rdy3"
let ok1 = ok1 and (n_byp1 gt 25.5) and (n_byp1 lt 28.5) and (abs(n_rdy1 - 5) lt 0.5)
let ok2 = ok2 and (n_byp2 gt 25.5) and (n_byp2 lt 28.5) and (abs(n_rdy2 - 5) lt 0.5)
let ok3 = ok3 and (abs(n_rdy3 - 5) lt 0.5)
let ts_1 = 1e6*(max(max(ts1_1, ts2_1), max(ts3_1, ts4_1)) - ten1)
let ts_2 = 1e6*(max(max(ts1_2, ts2_2), max(ts3_2, ts4_2)) - ten2)
let ts_3 = 1e6*(max(max(ts1_3, ts2_3), max(ts3_3, ts4_3)) - ten3)
let evt_pd1 = 1e6*(tpd1 - ten1)
let evt_ok1 = 1e6*(tok1 - ten1)
let evt_byp1 = 1e6*(tbyp1 - ten1)
let evt_rdy1 = 1e6*(trdy1 - ten1)
let evt_byp2 = 1e6*(tbyp2 - ten2)
let evt_rdy2 = 1e6*(trdy2 - ten2)
let evt_byp3 = 1e6*(tbyp3 - ten3)
let evt_rdy3 = 1e6*(trdy3 - ten3)
let ipk1_ua = 1e6*ipk1
let ipk2_ua = 1e6*ipk2
let ipk3_ua = 1e6*ipk3
echo "pd_release_us = $&evt_pd1"
echo "bias_ok_us = $&evt_ok1"
echo "bypass_release_us = $&evt_byp1"
echo "ready_us = $&evt_rdy1"
echo "bypass_release_us = $&evt_byp2"
echo "ready_us = $&evt_rdy2"
echo "bypass_release_us = $&evt_byp3"
echo "ready_us = $&evt_rdy3"
echo "ipk_ua = $&ipk1_ua"
echo "ipk_ua = $&ipk2_ua"
echo "ipk_ua = $&ipk3_ua"
if ok1
  echo "settle_us = $&ts_1"
  let r = 1e6*rdy1_1
  echo "iout_ua = $&r"
  let r = 1e6*rdy2_1
  echo "iout_ua = $&r"
  let r = 1e6*rdy3_1
  echo "iout_ua = $&r"
  let r = 1e6*rdy4_1
  echo "iout_ua = $&r"
else
  echo "wake: burst 1 did not end running and ready, or miscounted, no figures"
end
if ok2
  echo "settle_us = $&ts_2"
  let r = 1e6*rdy1_2
  echo "iout_ua = $&r"
  let r = 1e6*rdy2_2
  echo "iout_ua = $&r"
  let r = 1e6*rdy3_2
  echo "iout_ua = $&r"
  let r = 1e6*rdy4_2
  echo "iout_ua = $&r"
else
  echo "wake: burst 2 did not end running and ready, or miscounted, no figures"
end
if ok3
  echo "settle_us = $&ts_3"
  let r = 1e6*rdy1_3
  echo "iout_ua = $&r"
  let r = 1e6*rdy2_3
  echo "iout_ua = $&r"
  let r = 1e6*rdy3_3
  echo "iout_ua = $&r"
  let r = 1e6*rdy4_3
  echo "iout_ua = $&r"
else
  echo "wake: burst 3 did not end running and ready, or miscounted, no figures"
end
.endc
.end
