* oribias: bias core, level shifters and power-down sequencer
* The sequencer netlist is written by make build. The kit's standard cells are included
* here, since the sequencer is simulated as their transistors.

.include oribias_core.spice
.include ../build/seq/oribias_seq.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt oribias VDDA VCCD VSS clk rst_n en ready iout1 iout2 iout3 iout4
* LOGIC, VCCD DOMAIN
xseq clk rst_n en bias_ok pd byp ready VCCD VSS oribias_seq

* LEVEL SHIFTERS
xls_pd pd pd_a pd_ab VCCD VDDA VSS oribias_ls
xls_byp byp byp_a byp_ab VCCD VDDA VSS oribias_ls
xls_ok ok_a bias_ok VDDA VCCD VSS oribias_lsdn

* ANALOG CORE, VDDA DOMAIN
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a VDDA VSS oribias_core
.ends oribias
