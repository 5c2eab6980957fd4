* Level shifters and core, woken from bench sources through kit buffers.
* pd and byp come from the chip's logic domain as the sequencer would drive them; bias_ok
* drives one kit buffer, as it drives the sequencer's synchroniser. The buffers draw from
* VCCD through vdrv, so that their current can be told apart from the macro's.
vdrv vccd vccd_buf 0
xbuf_pd pd_src 0 0 vccd_buf vccd_buf pd sky130_fd_sc_hd__buf_1
xbuf_byp byp_src 0 0 vccd_buf vccd_buf byp sky130_fd_sc_hd__buf_1
xload_ok bias_ok 0 0 vccd_buf vccd_buf ok_load sky130_fd_sc_hd__buf_1

xls_pd pd pd_a pd_ab vccd vdda 0 oribias_ls
xls_byp byp byp_a byp_ab vccd vdda 0 oribias_ls
xls_ok ok_a bias_ok vdda vccd 0 oribias_lsdn

* GROUP ENABLES
* Every output takes the same code and oe, as the sequencer's latched off lines would set them.
* The sources follow VCCD, so a lost logic supply leaves the shifters' own default.
.param code=3 oe=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
boff1_u off1_u_src 0 v=({1-oe})*v(vccd)
boff1_1 off1_1_src 0 v=({1-oe*bit0})*v(vccd)
boff1_2 off1_2_src 0 v=({1-oe*bit1})*v(vccd)
boff1_4 off1_4_src 0 v=({1-oe*bit2})*v(vccd)
boff2_u off2_u_src 0 v=({1-oe})*v(vccd)
boff2_1 off2_1_src 0 v=({1-oe*bit0})*v(vccd)
boff2_2 off2_2_src 0 v=({1-oe*bit1})*v(vccd)
boff2_4 off2_4_src 0 v=({1-oe*bit2})*v(vccd)
boff3_u off3_u_src 0 v=({1-oe})*v(vccd)
boff3_1 off3_1_src 0 v=({1-oe*bit0})*v(vccd)
boff3_2 off3_2_src 0 v=({1-oe*bit1})*v(vccd)
boff3_4 off3_4_src 0 v=({1-oe*bit2})*v(vccd)
boff4_u off4_u_src 0 v=({1-oe})*v(vccd)
boff4_1 off4_1_src 0 v=({1-oe*bit0})*v(vccd)
boff4_2 off4_2_src 0 v=({1-oe*bit1})*v(vccd)
boff4_4 off4_4_src 0 v=({1-oe*bit2})*v(vccd)
xbuf_off1_u off1_u_src 0 0 vccd_buf vccd_buf off1_u sky130_fd_sc_hd__buf_1
xbuf_off1_1 off1_1_src 0 0 vccd_buf vccd_buf off1_1 sky130_fd_sc_hd__buf_1
xbuf_off1_2 off1_2_src 0 0 vccd_buf vccd_buf off1_2 sky130_fd_sc_hd__buf_1
xbuf_off1_4 off1_4_src 0 0 vccd_buf vccd_buf off1_4 sky130_fd_sc_hd__buf_1
xbuf_off2_u off2_u_src 0 0 vccd_buf vccd_buf off2_u sky130_fd_sc_hd__buf_1
xbuf_off2_1 off2_1_src 0 0 vccd_buf vccd_buf off2_1 sky130_fd_sc_hd__buf_1
xbuf_off2_2 off2_2_src 0 0 vccd_buf vccd_buf off2_2 sky130_fd_sc_hd__buf_1
xbuf_off2_4 off2_4_src 0 0 vccd_buf vccd_buf off2_4 sky130_fd_sc_hd__buf_1
xbuf_off3_u off3_u_src 0 0 vccd_buf vccd_buf off3_u sky130_fd_sc_hd__buf_1
xbuf_off3_1 off3_1_src 0 0 vccd_buf vccd_buf off3_1 sky130_fd_sc_hd__buf_1
xbuf_off3_2 off3_2_src 0 0 vccd_buf vccd_buf off3_2 sky130_fd_sc_hd__buf_1
xbuf_off3_4 off3_4_src 0 0 vccd_buf vccd_buf off3_4 sky130_fd_sc_hd__buf_1
xbuf_off4_u off4_u_src 0 0 vccd_buf vccd_buf off4_u sky130_fd_sc_hd__buf_1
xbuf_off4_1 off4_1_src 0 0 vccd_buf vccd_buf off4_1 sky130_fd_sc_hd__buf_1
xbuf_off4_2 off4_2_src 0 0 vccd_buf vccd_buf off4_2 sky130_fd_sc_hd__buf_1
xbuf_off4_4 off4_4_src 0 0 vccd_buf vccd_buf off4_4 sky130_fd_sc_hd__buf_1
xls_off1_u off1_u off1_u_a off1_u_b vccd vdda 0 oribias_ls
xls_off1_1 off1_1 off1_1_a off1_1_b vccd vdda 0 oribias_ls
xls_off1_2 off1_2 off1_2_a off1_2_b vccd vdda 0 oribias_ls
xls_off1_4 off1_4 off1_4_a off1_4_b vccd vdda 0 oribias_ls
xls_off2_u off2_u off2_u_a off2_u_b vccd vdda 0 oribias_ls
xls_off2_1 off2_1 off2_1_a off2_1_b vccd vdda 0 oribias_ls
xls_off2_2 off2_2 off2_2_a off2_2_b vccd vdda 0 oribias_ls
xls_off2_4 off2_4 off2_4_a off2_4_b vccd vdda 0 oribias_ls
xls_off3_u off3_u off3_u_a off3_u_b vccd vdda 0 oribias_ls
xls_off3_1 off3_1 off3_1_a off3_1_b vccd vdda 0 oribias_ls
xls_off3_2 off3_2 off3_2_a off3_2_b vccd vdda 0 oribias_ls
xls_off3_4 off3_4 off3_4_a off3_4_b vccd vdda 0 oribias_ls
xls_off4_u off4_u off4_u_a off4_u_b vccd vdda 0 oribias_ls
xls_off4_1 off4_1 off4_1_a off4_1_b vccd vdda 0 oribias_ls
xls_off4_2 off4_2 off4_2_a off4_2_b vccd vdda 0 oribias_ls
xls_off4_4 off4_4 off4_4_a off4_4_b vccd vdda 0 oribias_ls

* CORE
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 vss_su
+ off1_u_a off1_1_a off1_2_a off1_4_a off2_u_a off2_1_a off2_2_a off2_4_a
+ off3_u_a off3_1_a off3_2_a off3_4_a off4_u_a off4_1_a off4_2_a off4_4_a
+ oribias_core
* Start-up and headroom detector return to VSS through vsu, which reads their current.
vsu vss_su 0 0
