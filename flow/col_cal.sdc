current_design col_cal

set period 50.0
set budget [expr {$period / 4}]
create_clock -name clk -period $period [get_ports clk]
set inputs [all_inputs -no_clocks]
set reset [get_ports rst_n]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_transition 1.0 [all_outputs]

# port budgets against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n asserts asynchronously and is released through the two-flop synchroniser, so its release keeps only
# a bound, a quarter period past its budget, and no hold check
set_max_delay [expr {$budget + $period / 4}] -ignore_clock_latency -from $reset
set_false_path -hold -from $reset
