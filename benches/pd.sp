* oribias power-down current, logic supply on and off
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/oribias_seq.spice
.include $ROOT/build/seq/stdcells.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/core_drive.spice

* SUPPLIES
* VCCD is 1.8 V for the wake, then moves to the corner's vccd. With vccd = 0 the logic
* supply is lost while the core runs, and the level shifters alone must put the core into
* power-down; otherwise pd rises at 7 us.
.param vccd_run=1.8
.param pd_at={vccd > 0.1 ? 7u : 100u}
vdda vdda 0 {vdd}
vccd vccd 0 pwl(0 {vccd_run} 10u {vccd_run} 11u {vccd})
vbias vlna 0 dc 1.0
* pd falls at 1 us and byp at 5 us, and both rise again at pd_at.
vpd pd_src 0 pwl(0 {vccd_run} 1u {vccd_run} 1.001u 0 {pd_at} 0 {pd_at+1n} {vccd_run})
vbyp byp_src 0 pwl(0 {vccd_run} 5u {vccd_run} 5.001u 0 {pd_at} 0 {pd_at+1n} {vccd_run})

* SEQUENCER IN OFF
* The sequencer sits in OFF with en low and its clock stopped after a few cycles, so that its
* leakage is read with the macro's. Its outputs drive kit buffers, as the level shifters' inputs.
xbuf_clk clk_src 0 0 vccd_buf vccd_buf clk sky130_fd_sc_hd__buf_1
xbuf_rst rst_src 0 0 vccd_buf vccd_buf rst_n sky130_fd_sc_hd__buf_1
xbuf_en en_src 0 0 vccd_buf vccd_buf en sky130_fd_sc_hd__buf_1
xbuf_code0 code0_src 0 0 vccd_buf vccd_buf code_0 sky130_fd_sc_hd__buf_1
xbuf_code1 code1_src 0 0 vccd_buf vccd_buf code_1 sky130_fd_sc_hd__buf_1
xbuf_code2 code2_src 0 0 vccd_buf vccd_buf code_2 sky130_fd_sc_hd__buf_1
xbuf_oe oe_src 0 0 vccd_buf vccd_buf oe_on sky130_fd_sc_hd__buf_1
xseq clk rst_n en bias_ok
+ code_0 code_1 code_2 code_0 code_1 code_2 code_0 code_1 code_2 code_0 code_1 code_2
+ oe_on oe_on oe_on oe_on pd_seq byp_seq ready
+ seq_off1_u seq_off1_1 seq_off1_2 seq_off1_4 seq_off2_u seq_off2_1 seq_off2_2 seq_off2_4
+ seq_off3_u seq_off3_1 seq_off3_2 seq_off3_4 seq_off4_u seq_off4_1 seq_off4_2 seq_off4_4
+ vccd 0 oribias_seq
xload_pd pd_seq 0 0 vccd_buf vccd_buf pd_seq_load sky130_fd_sc_hd__buf_1
xload_byp byp_seq 0 0 vccd_buf vccd_buf byp_seq_load sky130_fd_sc_hd__buf_1
vclk clk_src 0 pulse(0 {vccd_run} 50n 1n 1n 49n 100n 10)
vrst rst_src 0 pwl(0 0 300n 0 301n {vccd_run} 10u {vccd_run} 11u {vccd})
ven en_src 0 0
* The latches take code and oe from the same parameters as the core's group lines.
bcode0 code0_src 0 v=({bit0})*v(vccd)
bcode1 code1_src 0 v=({bit1})*v(vccd)
bcode2 code2_src 0 v=({bit2})*v(vccd)
boe oe_src 0 v=({oe})*v(vccd)

.control
set num_threads=1
save v(vccd) v(bias_ok) v(pd_seq) v(xcore.vb) i(vdda) i(vccd) i(vdrv) i(vs1)
tran 100n 40u
let idd = -i(vdda)
let iccd = -i(vccd) - i(vdrv)
meas tran ok_run find v(bias_ok) at=6.9u
meas tran vb_run find v(xcore.vb) at=6.9u
meas tran pd_seq_end find v(pd_seq) at=39.9u
meas tran vccd_end find v(vccd) at=39.9u
meas tran idd_avg avg idd from=30u to=40u
meas tran iccd_avg avg iccd from=30u to=40u
meas tran vb_end find v(xcore.vb) at=39.9u
meas tran iout_end find i(vs1) at=39.9u
let idd_na = 1e9*idd_avg
let iccd_na = 1e9*iccd_avg
let iout_end_na = 1e9*iout_end
echo "iout1_end_na = $&iout_end_na"

* Figures only after a real wake, with the reference off at the end, and with the
* sequencer in OFF while the logic supply is up.
let woke = (ok_run gt 1.5) and (vb_run gt 0.3)
let off = vb_end lt 0.05
let seq_off = (pd_seq_end gt 0.9*vccd_end) or (vccd_end lt 0.1)
if woke and off and seq_off
  echo "idd_na = $&idd_na"
  echo "iccd_na = $&iccd_na"
else
  echo "pd: no wake before power-down, the reference still runs, or the sequencer is not in OFF, no figures"
end
.endc
.end
