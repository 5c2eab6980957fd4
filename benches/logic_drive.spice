* Logic inputs reach the macro through kit buffers, as from the chip's own logic. The buffers
* draw from VCCD through vdrv, so that their current can be told apart from the macro's.
vdrv vccd vccd_buf 0
xbuf_clk clk_src 0 0 vccd_buf vccd_buf clk sky130_fd_sc_hd__buf_1
xbuf_rst rst_src 0 0 vccd_buf vccd_buf rst_n sky130_fd_sc_hd__buf_1
xbuf_en en_src 0 0 vccd_buf vccd_buf en sky130_fd_sc_hd__buf_1

* CODE AND ENABLE
* Every output takes the same code and oe, so one buffer serves each bit of the four.
.param code=3 oe=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
vcode0 code0_src 0 {vccd*bit0}
vcode1 code1_src 0 {vccd*bit1}
vcode2 code2_src 0 {vccd*bit2}
voe oe_src 0 {vccd*oe}
xbuf_code0 code0_src 0 0 vccd_buf vccd_buf code_0 sky130_fd_sc_hd__buf_1
xbuf_code1 code1_src 0 0 vccd_buf vccd_buf code_1 sky130_fd_sc_hd__buf_1
xbuf_code2 code2_src 0 0 vccd_buf vccd_buf code_2 sky130_fd_sc_hd__buf_1
xbuf_oe oe_src 0 0 vccd_buf vccd_buf oe_on sky130_fd_sc_hd__buf_1
