* oribias line regulation, VDDA 1.62 to 1.98 V from the woken state
* A transient: the macro wakes at the corner's supply, the clock stops, and VDDA then moves
* to 1.62 V and to 1.98 V, each held for five times R_F C_F (about 40 us) and more. A .dc
* sweep from the woken nodesets lost the state of the sequencer's flops at its second point
* at ff, whatever its step, so the sweep is made in time, where the flops keep their state.
* The output current rises steadily with VDDA (the .dc sweep at tt shows it), so the two ends
* of the range bound it.
.include $ROOT/netlist/oribias.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/logic_drive.spice

* SUPPLIES
.param t1=219u
.param t2=429u
vdda vdda 0 pwl(0 {vdd} 9u {vdd} 19u 1.62 {t1} 1.62 {t1+10u} 1.98 {t2} 1.98)
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0 ac 1

* LOGIC SOURCES
* The clock runs only for the wake, until ready has risen at every corner.
vclk clk_src 0 pulse(0 {vccd} 50n 1n 1n 49n 100n 70)
vrst rst_src 0 pwl(0 0 300n 0 301n {vccd})
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd})

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4 oribias

.control
set num_threads=1
save v(ready) v(vccd) v(vdda) v(xdut.xcore.vb) i(vs1) i(vs2) i(vs3) i(vs4)
* Steps of 100 ns at most, with reltol = 1e-4 from the configuration. The figure needs only
* that the wake ends in READY, which the guard below checks; the counts themselves are
* checked in the wake bench.
tran 10n 429u 0 100n
meas tran ready_lo find v(ready) at=218u
meas tran ready_hi find v(ready) at=428u
meas tran vb_lo find v(xdut.xcore.vb) at=218u
meas tran vb_hi find v(xdut.xcore.vb) at=428u
meas tran vccd_end find v(vccd) at=428u
meas tran i1lo find i(vs1) at=218u
meas tran i2lo find i(vs2) at=218u
meas tran i3lo find i(vs3) at=218u
meas tran i4lo find i(vs4) at=218u
meas tran i1hi find i(vs1) at=428u
meas tran i2hi find i(vs2) at=428u
meas tran i3hi find i(vs3) at=428u
meas tran i4hi find i(vs4) at=428u

* FIGURES
* The change of each output from 1.62 V to 1.98 V, against its value at 1.62 V; figures
* only while the reference runs and ready is high at both ends.
let running = (vb_lo gt 0.3) and (vb_lo lt 0.8) and (vb_hi gt 0.3) and (vb_hi lt 0.8) and (ready_lo gt 0.9*vccd_end) and (ready_hi gt 0.9*vccd_end)
if running
  let dev1 = 100*abs(i1hi - i1lo)/i1lo
  let dev2 = 100*abs(i2hi - i2lo)/i2lo
  let dev3 = 100*abs(i3hi - i3lo)/i3lo
  let dev4 = 100*abs(i4hi - i4lo)/i4lo
  echo "dev_pct = $&dev1"
  echo "dev_pct = $&dev2"
  echo "dev_pct = $&dev3"
  echo "dev_pct = $&dev4"
else
  echo "line: the reference is not running or ready is low at an end of the range, no figures"
end
.endc
.end
