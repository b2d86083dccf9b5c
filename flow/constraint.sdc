current_design roval_seq

# CLOCK
set clk_period 50.0
set io_fraction 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]  ;# 10 fF

# PORT DELAYS
# Port budgets count from the mean clock arrival at the registers, which resolves to a reference pin
# once ::clock_tree_built is set, so the flow reads this file again after CTS.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {$io_fraction * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$io_fraction * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
