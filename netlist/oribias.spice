* oribias: bias core, level shifters and power-down sequencer
* make build writes the sequencer's netlist and the include of the kit's standard cells,
* whose transistors the sequencer is simulated as.

.include oribias_core.spice
.include ../build/seq/oribias_seq.spice
.include ../build/seq/stdcells.spice

.subckt oribias VDDA VCCD VSS clk rst_n en ready iout1 iout2 iout3 iout4
+ code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2 code4_0 code4_1 code4_2
+ oe1 oe2 oe3 oe4
* LOGIC, VCCD DOMAIN
xseq clk rst_n en bias_ok
+ code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2 code4_0 code4_1 code4_2
+ oe1 oe2 oe3 oe4 pd byp ready
+ off1_u off1_1 off1_2 off1_4 off2_u off2_1 off2_2 off2_4
+ off3_u off3_1 off3_2 off3_4 off4_u off4_1 off4_2 off4_4
+ VCCD VSS
+ oribias_seq

* LEVEL SHIFTERS
xls_pd pd pd_a pd_ab VCCD VDDA VSS oribias_ls
xls_byp byp byp_a byp_ab VCCD VDDA VSS oribias_ls
xls_ok ok_a bias_ok VDDA VCCD VSS oribias_lsdn

* GROUP ENABLES
xls_off1_u off1_u off1_u_a off1_u_b VCCD VDDA VSS oribias_ls
xls_off1_1 off1_1 off1_1_a off1_1_b VCCD VDDA VSS oribias_ls
xls_off1_2 off1_2 off1_2_a off1_2_b VCCD VDDA VSS oribias_ls
xls_off1_4 off1_4 off1_4_a off1_4_b VCCD VDDA VSS oribias_ls
xls_off2_u off2_u off2_u_a off2_u_b VCCD VDDA VSS oribias_ls
xls_off2_1 off2_1 off2_1_a off2_1_b VCCD VDDA VSS oribias_ls
xls_off2_2 off2_2 off2_2_a off2_2_b VCCD VDDA VSS oribias_ls
xls_off2_4 off2_4 off2_4_a off2_4_b VCCD VDDA VSS oribias_ls
xls_off3_u off3_u off3_u_a off3_u_b VCCD VDDA VSS oribias_ls
xls_off3_1 off3_1 off3_1_a off3_1_b VCCD VDDA VSS oribias_ls
xls_off3_2 off3_2 off3_2_a off3_2_b VCCD VDDA VSS oribias_ls
xls_off3_4 off3_4 off3_4_a off3_4_b VCCD VDDA VSS oribias_ls
xls_off4_u off4_u off4_u_a off4_u_b VCCD VDDA VSS oribias_ls
xls_off4_1 off4_1 off4_1_a off4_1_b VCCD VDDA VSS oribias_ls
xls_off4_2 off4_2 off4_2_a off4_2_b VCCD VDDA VSS oribias_ls
xls_off4_4 off4_4 off4_4_a off4_4_b VCCD VDDA VSS oribias_ls

* ANALOG CORE, VDDA DOMAIN
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a VDDA VSS VSS
+ off1_u_a off1_1_a off1_2_a off1_4_a off2_u_a off2_1_a off2_2_a off2_4_a
+ off3_u_a off3_1_a off3_2_a off3_4_a off4_u_a off4_1_a off4_2_a off4_4_a
+ oribias_core
.ends oribias
