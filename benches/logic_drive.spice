* Logic inputs reach the macro through kit buffers, as from the chip's own logic. The buffers
* draw from VCCD through vdrv, so that their current can be told apart from the macro's.
vdrv vccd vccd_buf 0
xbuf_clk clk_src 0 0 vccd_buf vccd_buf clk sky130_fd_sc_hd__buf_1
xbuf_rst rst_src 0 0 vccd_buf vccd_buf rst_n sky130_fd_sc_hd__buf_1
xbuf_en en_src 0 0 vccd_buf vccd_buf en sky130_fd_sc_hd__buf_1
