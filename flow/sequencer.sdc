# Sequencer constraints

current_design sequencer

# clocks
# The a_ref registers step on the falling edge, 4 ns after the rise that latches early in the detector.
# a_in falls 16 ns before a_ref rises, so its clock is placed 30 ns into the a_ref period. Its count
# then reaches the a_ref registers 20 ns after the fall that clocked it, as it does in a pair.
create_clock -name a_ref -period 50 -waveform {0 4} [get_ports a_ref]
create_clock -name a_in -period 50 -waveform {30 34} [get_ports a_in]
create_clock -name ptr_clk -period 100 -waveform {0 20} [get_ports ptr_clk]
set_clock_uncertainty 0.1 [all_clocks]

# derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Every output drives the input of a kit buffer beside the block.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# early from the detector flip-flop, latched on the rising edge of a_ref
set_input_delay -clock a_ref -max 2.0 [get_ports early]
set_input_delay -clock a_ref -min 0.2 [get_ports early]

# trim, hold, cp_en and lock_done settled within 5 ns of the falling edge of a_ref
set a_ref_outputs [get_ports {trim[*] hold cp_en lock_done}]
set_output_delay -clock a_ref -clock_fall -max 45 $a_ref_outputs
set_output_delay -clock a_ref -clock_fall -min 0 $a_ref_outputs

# pointer and mode settled within 10 ns of the rising edge of ptr_clk, well before rd_clk falls
set ptr_outputs [get_ports {ptr[*] read_mode wr_en}]
set_output_delay -clock ptr_clk -max 90 $ptr_outputs
set_output_delay -clock ptr_clk -min 0 $ptr_outputs

# enable
# Enable is an asynchronous reset that changes only while both clocks are idle, so it is not timed as data.
# Its spread to the reset pins is bounded instead, and it has no hold check.
set_max_delay 5 -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]

# read_mode into the a_ref registers
# The host clocks are unrelated, so the crossing is bounded by one a_ref high time and has no hold check.
set_max_delay 4 -ignore_clock_latency -from [get_clocks ptr_clk] -to [get_clocks a_ref]
set_false_path -hold -from [get_clocks ptr_clk] -to [get_clocks a_ref]
