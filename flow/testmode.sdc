# Test-mode logic constraints

# Define the 32 MHz clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Model drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Count port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The bitstream comes from the modulator's BS register on the same clock.
set_input_delay {*}$outside -max 3.0 [get_ports bs]
set_input_delay {*}$outside -min 0.1 [get_ports bs]

# Give the tester a third of the period on each side
set tester_inputs [get_ports {rst_n start measure window_lo[*] window_hi[*]}]
set_input_delay {*}$outside -max 10.0 $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
