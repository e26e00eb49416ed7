###############################################################################
# Created by write_sdc
###############################################################################
current_design sevlume_cal
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10000.0000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
