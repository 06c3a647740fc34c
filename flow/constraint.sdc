# sclk at 10 MHz
set period 100.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# port loads
set tester_inputs [get_ports {rst_n csn sdi}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# tester budget, 20 ns each way
# The tester launches csn, sdi and the release of rst_n after a falling edge of sclk. The raw csn and
# rst_n also reach the falling-edge readback register, so the minimum of 0 keeps a real hold check there.
set tester_delay 20.0
set_input_delay -clock sclk -clock_fall -max $tester_delay $tester_inputs
set_input_delay -clock sclk -clock_fall -min 0.0 $tester_inputs

# sdo is sampled on the next rising edge; mode_i and mode_q are held for whole frames
set_output_delay -clock sclk -max $tester_delay [all_outputs]
set_output_delay -clock sclk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
