# ============================================================================
# passthrough.sdc  Constraints whose wire path sets both slacks
# ============================================================================

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Register paths keep several nanoseconds of slack
set_input_delay  -clock clk 1.0 [get_ports d]
set_output_delay -clock clk 1.0 [get_ports q]

# The wire has no delay, so its setup slack is 10 - 6 - 3 - 0.2 = 0.8 ns
# and its hold slack is 0.1 - 0.05 = 0.05 ns
set_input_delay  -clock clk -max 6.0 [get_ports pass_in]
set_input_delay  -clock clk -min 0.1 [get_ports pass_in]
set_output_delay -clock clk -max 3.0 [get_ports pass_out]
set_output_delay -clock clk -min 0.0 [get_ports pass_out]
