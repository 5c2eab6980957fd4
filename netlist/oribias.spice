* oribias: bias core, level shifters and power-down sequencer
* make build writes the sequencer's netlist and the include of the kit's standard cells,
* whose transistors the sequencer is simulated as.

.include oribias_core.spice
.include ../build/seq/oribias_seq.spice
.include ../build/seq/stdcells.spice

.subckt oribias VDDA VCCD VSS clk rst_n en ready iout1 iout2 iout3 iout4
* LOGIC, VCCD DOMAIN
xseq clk rst_n en bias_ok pd byp ready VCCD VSS oribias_seq

* LEVEL SHIFTERS
xls_pd pd pd_a pd_ab VCCD VDDA VSS oribias_ls
xls_byp byp byp_a byp_ab VCCD VDDA VSS oribias_ls
xls_ok ok_a bias_ok VDDA VCCD VSS oribias_lsdn

* ANALOG CORE, VDDA DOMAIN
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a VDDA VSS VSS oribias_core
.ends oribias
