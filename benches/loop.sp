* oribias reference loop gain, broken at node a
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

* LOOP BREAK
* The core and top below are oribias_core and oribias with the reference's node a split at
* the gate of M2 (port ag), where vinj injects. A gate is a high impedance against node a,
* so the voltage injection alone gives the loop gain.
.subckt oribias_core_loop iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a VDDA VSS a ag
* REFERENCE AND START-UP
xref vbn_raw vbc vp vb lowhd a ag pd_a pd_ab VDDA VSS oribias_ref
xstartup vp vb lowhd ok_a pd_ab VDDA VSS oribias_startup
* CASCODE BIAS AND FILTER
xcasbias vbn_raw vbc pd_a VSS oribias_casbias
xfilter vbn_raw vbn byp_a byp_ab pd_a VSS oribias_filter
* OUTPUT MIRRORS
xmirror1 iout1 vbn vbc VSS oribias_mirror
xmirror2 iout2 vbn vbc VSS oribias_mirror
xmirror3 iout3 vbn vbc VSS oribias_mirror
xmirror4 iout4 vbn vbc VSS oribias_mirror
* WIRE LOADS BETWEEN BLOCKS (ESTIMATES)
c_est_vbn vbn VSS 100f
c_est_vbc vbc VSS 100f
.ends oribias_core_loop

.subckt oribias_loop VDDA VCCD VSS clk rst_n en ready iout1 iout2 iout3 iout4 a ag
* LOGIC, VCCD DOMAIN
xseq clk rst_n en bias_ok pd byp ready VCCD VSS oribias_seq
* LEVEL SHIFTERS
xls_pd pd pd_a pd_ab VCCD VDDA VSS oribias_ls
xls_byp byp byp_a byp_ab VCCD VDDA VSS oribias_ls
xls_ok ok_a bias_ok VDDA VCCD VSS oribias_lsdn
* ANALOG CORE, VDDA DOMAIN
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a VDDA VSS a ag oribias_core_loop
.ends oribias_loop

xdut vdda vccd 0 clk rst_n en ready iout1 iout2 iout3 iout4 a ag oribias_loop
vinj ag a dc 0 ac 1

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

* OPERATING POINT, THEN THE LOOP GAIN
op
let vb = v(xdut.xcore.vb)
let ready_op = v(ready)
let vccd_op = v(vccd)
let running = (vb gt 0.3) and (vb lt 0.8) and (ready_op gt 0.9*vccd_op) and ($wake_ok eq 1)
set running = $&running
ac dec 20 1 10g
let t = -v(a)/v(ag)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=1
meas ac fu when tdb=0 fall=1
meas ac ph_u find tph at=fu
let pm = 180 + ph_u
let fu_mhz = fu/1e6
echo "dc_gain_db = $&t0_db"
echo "unity_mhz = $&fu_mhz"
if $running
  echo "pm_deg = $&pm"
else
  echo "loop: reference not running or not ready, no figures"
end
.endc
.end
