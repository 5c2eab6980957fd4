* ONE CASE: LEVEL SHIFTERS AND CORE BEHIND KIT BUFFERS
* rst_src and en_src come from bench sources, pd_src, byp_src and ready_src from the
* sequencer's bridges, and rst_n, en and ok_sync go back to them. Every buffer is on the
* case's own VCCD. code and oe set every output alike.
.subckt ramp_case vdda vccd rst_src en_src pd_src byp_src ready_src rst_n en ok_sync ready
+ iout1 iout2 iout3 iout4 vss_su params: code=3 oe=1
xbuf_rst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__buf_1
xbuf_en en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_1
xbuf_pd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_1
xbuf_byp byp_src 0 0 vccd vccd byp sky130_fd_sc_hd__buf_1
xbuf_ready ready_src 0 0 vccd vccd ready sky130_fd_sc_hd__buf_1
xbuf_ok bias_ok 0 0 vccd vccd ok_sync sky130_fd_sc_hd__buf_1

xls_pd pd pd_a pd_ab vccd vdda 0 oribias_ls
xls_byp byp byp_a byp_ab vccd vdda 0 oribias_ls
xls_ok ok_a bias_ok vdda vccd 0 oribias_lsdn
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 vss_su
+ off1_u_a off1_1_a off1_2_a off1_4_a off2_u_a off2_1_a off2_2_a off2_4_a
+ off3_u_a off3_1_a off3_2_a off3_4_a off4_u_a off4_1_a off4_2_a off4_4_a oribias_core

* GROUP LINES
* The sequencer's latches hold these from power-down on, so each comes from the case's
* VCCD through a kit buffer, high where the group is off.
.param off_u={1 - oe}
.param off_1={1 - oe*(code - 2*floor(code/2))}
.param off_2={1 - oe*(floor(code/2) - 2*floor(code/4))}
.param off_4={1 - oe*floor(code/4)}
eoff_u off_u_src 0 vccd 0 {off_u}
eoff_1 off_1_src 0 vccd 0 {off_1}
eoff_2 off_2_src 0 vccd 0 {off_2}
eoff_4 off_4_src 0 vccd 0 {off_4}
xbuf_off_u off_u_src 0 0 vccd vccd off_u sky130_fd_sc_hd__buf_1
xbuf_off_1 off_1_src 0 0 vccd vccd off_1 sky130_fd_sc_hd__buf_1
xbuf_off_2 off_2_src 0 0 vccd vccd off_2 sky130_fd_sc_hd__buf_1
xbuf_off_4 off_4_src 0 0 vccd vccd off_4 sky130_fd_sc_hd__buf_1
xls_off1_u off_u off1_u_a off1_u_ab vccd vdda 0 oribias_ls
xls_off1_1 off_1 off1_1_a off1_1_ab vccd vdda 0 oribias_ls
xls_off1_2 off_2 off1_2_a off1_2_ab vccd vdda 0 oribias_ls
xls_off1_4 off_4 off1_4_a off1_4_ab vccd vdda 0 oribias_ls
xls_off2_u off_u off2_u_a off2_u_ab vccd vdda 0 oribias_ls
xls_off2_1 off_1 off2_1_a off2_1_ab vccd vdda 0 oribias_ls
xls_off2_2 off_2 off2_2_a off2_2_ab vccd vdda 0 oribias_ls
xls_off2_4 off_4 off2_4_a off2_4_ab vccd vdda 0 oribias_ls
xls_off3_u off_u off3_u_a off3_u_ab vccd vdda 0 oribias_ls
xls_off3_1 off_1 off3_1_a off3_1_ab vccd vdda 0 oribias_ls
xls_off3_2 off_2 off3_2_a off3_2_ab vccd vdda 0 oribias_ls
xls_off3_4 off_4 off3_4_a off3_4_ab vccd vdda 0 oribias_ls
xls_off4_u off_u off4_u_a off4_u_ab vccd vdda 0 oribias_ls
xls_off4_1 off_1 off4_1_a off4_1_ab vccd vdda 0 oribias_ls
xls_off4_2 off_2 off4_2_a off4_2_ab vccd vdda 0 oribias_ls
xls_off4_4 off_4 off4_4_a off4_4_ab vccd vdda 0 oribias_ls
.ends ramp_case
