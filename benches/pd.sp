* oribias power-down current, logic supply on and off
.param loadnoise=1
.include $ROOT/netlist/oribias.spice
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/logic_drive.spice

* SUPPLIES
* VCCD is 1.8 V for the wake, then moves to the corner's vccd. With vccd = 0 the logic
* supply is lost in READY, and the level shifters alone must put the core into power-down.
.param vccd_run=1.8
.param en_end={vccd > 0.1 ? 7u : 10u}
vdda vdda 0 {vdd}
vccd vccd 0 pwl(0 {vccd_run} 10u {vccd_run} 11u {vccd})
vbias vlna 0 dc 1.0

* LOGIC SOURCES
vclk clk_src 0 pulse(0 {vccd_run} 50n 1n 1n 49n 100n 90)
vrst rst_src 0 pwl(0 0 300n 0 301n {vccd_run} 10u {vccd_run} 11u {vccd})
ven en_src 0 pwl(0 0 1u 0 1.001u {vccd_run} {en_end} {vccd_run} {en_end+1u} 0)

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4 oribias

.control
set num_threads=1
save v(ready) v(xdut.pd) v(xdut.xcore.vb) i(vdda) i(vccd) i(vdrv) i(vs1)
* Steps of 10 ns at most, with reltol = 1e-4 from the configuration: with steps of 30 ns or
* more, or the default reltol, the transistor-level flops miscount (seen at ss and at ff).
tran 10n 40u 0 10n
let idd = -i(vdda)
let iccd = -i(vccd) - i(vdrv)
meas tran ready_run find v(ready) at=6.9u
meas tran vb_run find v(xdut.xcore.vb) at=6.9u
meas tran idd_avg avg idd from=30u to=40u
meas tran iccd_avg avg iccd from=30u to=40u
meas tran vb_end find v(xdut.xcore.vb) at=39.9u
meas tran iout_end find i(vs1) at=39.9u
let idd_na = 1e9*idd_avg
let iccd_na = 1e9*iccd_avg
let iout_end_na = 1e9*iout_end

* Figures only after a real wake, and with the reference off at the end.
let woke = (ready_run gt 1.5) and (vb_run gt 0.3)
let off = vb_end lt 0.05
if woke and off
  echo "idd_na = $&idd_na"
  echo "iccd_na = $&iccd_na"
else
  echo "pd: no wake before power-down, or the reference still runs, no figures"
end
.endc
.end
