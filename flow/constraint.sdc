# sclk at 10 MHz from the tester, clk at 16 MHz from the SoC's crystal
create_clock -name sclk -period 100.0 [get_ports sclk]
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Every signal between the controllers is a toggle taken through two flops or a
# word that is steady while its toggle or done crosses (force_code, the result),
# and the tuner takes the release of rst_n through its own two flops, so the
# clocks are timed apart.
set_clock_groups -asynchronous -group sclk -group clk

# port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# tester budget, 20 ns each way
# The tester launches csn, sdi and the release of rst_n after a falling edge of sclk. The raw csn and
# rst_n also reach the falling-edge readback register, so the minimum of 0 keeps a real hold check there.
set tester_inputs [get_ports {rst_n csn sdi}]
set tester_outputs [get_ports {sdo mode_i[*] mode_q[*]}]
set tester_delay 20.0
set_input_delay -clock sclk -clock_fall -max $tester_delay $tester_inputs
set_input_delay -clock sclk -clock_fall -min 0.0 $tester_inputs

# sdo is sampled on the next rising edge; mode_i and mode_q are held for whole frames
set_output_delay -clock sclk -max $tester_delay $tester_outputs
set_output_delay -clock sclk -min 0.0 $tester_outputs

# start from SoC logic on clk
set_input_delay -clock clk -max 20.0 [get_ports start]
set_input_delay -clock clk -min 0.0 [get_ports start]

# The comparator answers within one period of latch and holds its answer until the next latch,
# and the tuner takes it two periods after latch, so cmp is given two periods.
set_input_delay -clock clk -max 62.5 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]
set_multicycle_path -setup 2 -from [get_ports cmp]
set_multicycle_path -hold 1 -from [get_ports cmp]

# Charge and latch must reach the replica within 3 ns of the clock edge, the timing share of the
# tuning budget. The other outputs set analog switches that settle well within a period.
set_output_delay -clock clk -max 59.5 [get_ports {charge latch}]
set_output_delay -clock clk -max 31.25 [get_ports {en trial[*] code[*] done range}]
set_output_delay -clock clk -min 0.0 [get_ports {en charge latch trial[*] code[*] done range}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
