current_design pa_seq

# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The budgets count from the mean clock arrival at the registers once the tree is built,
# so the flow reads this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {en level rst_n}]
set_input_delay {*}$outside -max 6.25 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 6.25 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
