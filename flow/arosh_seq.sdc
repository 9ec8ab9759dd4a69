# ============================================================================
# arosh_seq.sdc  Sequencer constraints at 100 MHz
# ============================================================================

current_design arosh_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Every delay, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set chip_inputs   [get_ports {rst_n pd cfg_fast* cfg_settle* cfg_lockout* cfg_shd}]
set analog_inputs [get_ports disc]
set analog_ports  [get_ports {fast_csa fast_shaper shift gate}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $chip_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $analog_inputs
set_load         0.020                                       $analog_ports
set_max_transition 1.0 [current_design]

# Chip inputs come from registers on the same clock across the chip
set_input_delay -clock clk -max 4.0 $chip_inputs
set_input_delay -clock clk -min 0.5 $chip_inputs

# DISC has no fixed phase to the clock. Its delay only bounds the kit
# buffer and the wire up to the synchroniser's first stage.
set_input_delay -clock clk -max 2.0 $analog_inputs
set_input_delay -clock clk -min 0.2 $analog_inputs

# Outputs drive the kit buffers of the analog top, whose switches and HIT
# gate take them without a clock
set_output_delay -clock clk -max 2.0 $analog_ports
set_output_delay -clock clk -min 0.0 $analog_ports
