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
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 vss_su oribias_core
* Start-up and headroom detector return to VSS through vsu, which reads their current.
vsu vss_su 0 0
