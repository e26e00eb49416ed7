# sevlume_cal: 100 kHz calibration clock, 5 % derate
current_design sevlume_cal

set period 10000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# inputs and outputs
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max [expr 0.2 * $period] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr 0.2 * $period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# derate on every cell and net, clock and data alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05
