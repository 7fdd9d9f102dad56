current_design nunitsteer_ctrl

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]    ;# route to the DAC, which is not placed beside the logic

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# PORT DELAYS
# The code source changes the code 10 ns before the rising edge that registers it.
set_input_delay {*}$outside -max 40.0 [get_ports {code[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {code[*]}]

# trim_start and rst_n come from the system's own clocked logic, with half a period left here.
# cmp_out changes a few ns after cmp_clk and is read two cycles later, so half a period is ample.
set_input_delay {*}$outside -max 25.0 [get_ports {rst_n trim_start cmp_out}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n trim_start cmp_out}]

# power_down is asynchronous and enters through the two-flop synchroniser.
set_false_path -from [get_ports power_down]

# The DAC's latches open on the falling edge, so every output must settle 5 ns before it,
# which leaves the DAC's decoder time to settle before the latches open.
set_output_delay {*}$outside -clock_fall -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 -add_delay [all_outputs]
