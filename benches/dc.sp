* oribias operating point after a wake from power-down
.include $ROOT/netlist/oribias.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/logic_drive.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0 ac 1

* LOGIC SOURCES
* The clock runs only for the wake, until ready has risen at every corner. The static
* analysis after it sets wake to 0, which holds reset and en at their running levels.
.param wake=1
vclk clk_src 0 pulse(0 {vccd} 50n 1n 1n 49n 100n 65)
vrst rst_src 0 pwl(0 {vccd*(1-wake)} 300n {vccd*(1-wake)} 301n {vccd})
ven en_src 0 pwl(0 {vccd*(1-wake)} 1u {vccd*(1-wake)} 1.001u {vccd})

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4 oribias

.control
set num_threads=1

* WAKE
* All nodes are saved at 1 us intervals only, for the nodesets of the static analysis.
save all
option interp
set filetype=ascii
* Steps of 10 ns at most, with reltol = 1e-4 from the configuration: with steps of 30 ns or
* more, or the default reltol, the transistor-level flops miscount (seen at ss and at ff).
tran 1u 7u 0 10n
write wake.raw
meas tran ready_end find v(ready) at=7u
meas tran vccd_end find v(vccd) at=7u
let wake_ok = ready_end gt 0.9*vccd_end
set wake_ok = $&wake_ok
shell python3 $ROOT/benches/restart.py
source static.sp
* The static analyses run at the default reltol: at 1e-4, .noise reads 3e4 times low.
option reltol=1e-3

* OPERATING POINT
op
let ready_op = v(ready)
let vb = v(xdut.xcore.vb)
let iout1 = 1e6*i(vs1)
let iout2 = 1e6*i(vs2)
let iout3 = 1e6*i(vs3)
let iout4 = 1e6*i(vs4)
let idd_ua = -1e6*i(vdda)
let isu_na = 1e9*abs(@m.xdut.xcore.xstartup.xmen.msky130_fd_pr__nfet_01v8[id])

* Figures only while the reference runs and ready is high, in the wake and here.
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ready_op gt 0.9*vccd_op) and ($wake_ok eq 1)
if running
  echo "iout_ua = $&iout1"
  echo "iout_ua = $&iout2"
  echo "iout_ua = $&iout3"
  echo "iout_ua = $&iout4"
  echo "idd_ua = $&idd_ua"
  echo "isu_na = $&isu_na"
else
  echo "dc: reference not running or not ready, no figures (vb $&vb V, ready $&ready_op V)"
end
.endc
.end
