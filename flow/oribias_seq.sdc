current_design oribias_seq

set period 100.0
create_clock -name clk -period $period [get_ports clk]

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# en, rst_n and bias_ok change with no relation to clk and each lands on the first stage
# of its own two-stage synchroniser, so no path from them is timed.
set_false_path -from [get_ports {en rst_n bias_ok}]

# code and oe are static configuration, which the latches take only while pd is high, and
# the group lines change only in power-down. The latches' gates stay unclocked and none of
# these paths is timed.
set_false_path -from [get_ports {code* oe*}]
set_false_path -to [get_ports off*]

# OUTPUTS
# The level shifters that take pd, byp and ready are not clocked, so the output delay of a
# fifth of the period only bounds clock to output.
set_load 0.01 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
