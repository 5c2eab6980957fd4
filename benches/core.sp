* oribias_core alone: output currents after a wake from power-down
.include $ROOT/build/seq/stdcells.spice
.include $ROOT/build/xschem/oribias_lsdn.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vbias vlna 0 dc 1.0

* CONTROL
* The core's VDDA-domain inputs come from kit buffers on VDDA. Power-down is released at
* 0.2 us with the filter bypassed, and the bypass opens at 3 us, as in the sequencer's wake.
vpd pd_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vpdb pdb_src 0 pwl(0 0 200n 0 201n {vdd})
vbyp byp_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vbypb bypb_src 0 pwl(0 0 3u 0 3.001u {vdd})
xbuf_pd pd_src 0 0 vdda vdda pd_a sky130_fd_sc_hd__buf_1
xbuf_pdb pdb_src 0 0 vdda vdda pd_ab sky130_fd_sc_hd__buf_1
xbuf_byp byp_src 0 0 vdda vdda byp_a sky130_fd_sc_hd__buf_1
xbuf_bypb bypb_src 0 0 vdda vdda byp_ab sky130_fd_sc_hd__buf_1

* GROUP ENABLES
* Every output at one code, set by the deck's parameters, with oe high.
.param code=3 oe=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
voff1_u off1_u_src 0 {vdd*(1-oe)}
voff1_1 off1_1_src 0 {vdd*(1-oe*bit0)}
voff1_2 off1_2_src 0 {vdd*(1-oe*bit1)}
voff1_4 off1_4_src 0 {vdd*(1-oe*bit2)}
voff2_u off2_u_src 0 {vdd*(1-oe)}
voff2_1 off2_1_src 0 {vdd*(1-oe*bit0)}
voff2_2 off2_2_src 0 {vdd*(1-oe*bit1)}
voff2_4 off2_4_src 0 {vdd*(1-oe*bit2)}
voff3_u off3_u_src 0 {vdd*(1-oe)}
voff3_1 off3_1_src 0 {vdd*(1-oe*bit0)}
voff3_2 off3_2_src 0 {vdd*(1-oe*bit1)}
voff3_4 off3_4_src 0 {vdd*(1-oe*bit2)}
voff4_u off4_u_src 0 {vdd*(1-oe)}
voff4_1 off4_1_src 0 {vdd*(1-oe*bit0)}
voff4_2 off4_2_src 0 {vdd*(1-oe*bit1)}
voff4_4 off4_4_src 0 {vdd*(1-oe*bit2)}
xbuf_off1_u off1_u_src 0 0 vdda vdda off1_u_a sky130_fd_sc_hd__buf_1
xbuf_off1_1 off1_1_src 0 0 vdda vdda off1_1_a sky130_fd_sc_hd__buf_1
xbuf_off1_2 off1_2_src 0 0 vdda vdda off1_2_a sky130_fd_sc_hd__buf_1
xbuf_off1_4 off1_4_src 0 0 vdda vdda off1_4_a sky130_fd_sc_hd__buf_1
xbuf_off2_u off2_u_src 0 0 vdda vdda off2_u_a sky130_fd_sc_hd__buf_1
xbuf_off2_1 off2_1_src 0 0 vdda vdda off2_1_a sky130_fd_sc_hd__buf_1
xbuf_off2_2 off2_2_src 0 0 vdda vdda off2_2_a sky130_fd_sc_hd__buf_1
xbuf_off2_4 off2_4_src 0 0 vdda vdda off2_4_a sky130_fd_sc_hd__buf_1
xbuf_off3_u off3_u_src 0 0 vdda vdda off3_u_a sky130_fd_sc_hd__buf_1
xbuf_off3_1 off3_1_src 0 0 vdda vdda off3_1_a sky130_fd_sc_hd__buf_1
xbuf_off3_2 off3_2_src 0 0 vdda vdda off3_2_a sky130_fd_sc_hd__buf_1
xbuf_off3_4 off3_4_src 0 0 vdda vdda off3_4_a sky130_fd_sc_hd__buf_1
xbuf_off4_u off4_u_src 0 0 vdda vdda off4_u_a sky130_fd_sc_hd__buf_1
xbuf_off4_1 off4_1_src 0 0 vdda vdda off4_1_a sky130_fd_sc_hd__buf_1
xbuf_off4_2 off4_2_src 0 0 vdda vdda off4_2_a sky130_fd_sc_hd__buf_1
xbuf_off4_4 off4_4_src 0 0 vdda vdda off4_4_a sky130_fd_sc_hd__buf_1

xdut iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 0
+ off1_u_a off1_1_a off1_2_a off1_4_a off2_u_a off2_1_a off2_2_a off2_4_a
+ off3_u_a off3_1_a off3_2_a off3_4_a off4_u_a off4_1_a off4_2_a off4_4_a
+ oribias_core
* ok_a drives the down shifter, as in the macro
xls_ok ok_a bias_ok vdda vccd 0 oribias_lsdn

.control
set num_threads=1
save v(xdut.vb) v(ok_a) i(vs1) i(vs2) i(vs3) i(vs4)
tran 10n 5u
let last = length(time) - 1
let vb = v(xdut.vb)[last]
let ok = v(ok_a)[last]
let iout1 = 1e6*i(vs1)[last]
let iout2 = 1e6*i(vs2)[last]
let iout3 = 1e6*i(vs3)[last]
let iout4 = 1e6*i(vs4)[last]

* Figures only while the reference runs
if (vb gt 0.3) and (vb lt 0.8)
  echo "iout_ua = $&iout1"
  echo "iout_ua = $&iout2"
  echo "iout_ua = $&iout3"
  echo "iout_ua = $&iout4"
else
  echo "core: reference not running, no figures (vb $&vb V, ok_a $&ok V)"
end
.endc
.end
