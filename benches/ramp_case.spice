* ONE CASE: LEVEL SHIFTERS AND CORE BEHIND KIT BUFFERS
* rst_src and en_src come from bench sources, pd_src, byp_src and ready_src from the
* sequencer's bridges, and rst_n, en and ok_sync go back to them. Every buffer is on the
* case's own VCCD.
.subckt ramp_case vdda vccd rst_src en_src pd_src byp_src ready_src rst_n en ok_sync ready
+ iout1 iout2 iout3 iout4 vss_su
xbuf_rst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__buf_1
xbuf_en en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_1
xbuf_pd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_1
xbuf_byp byp_src 0 0 vccd vccd byp sky130_fd_sc_hd__buf_1
xbuf_ready ready_src 0 0 vccd vccd ready sky130_fd_sc_hd__buf_1
xbuf_ok bias_ok 0 0 vccd vccd ok_sync sky130_fd_sc_hd__buf_1

xls_pd pd pd_a pd_ab vccd vdda 0 oribias_ls
xls_byp byp byp_a byp_ab vccd vdda 0 oribias_ls
xls_ok ok_a bias_ok vdda vccd 0 oribias_lsdn
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 vss_su oribias_core
.ends ramp_case
