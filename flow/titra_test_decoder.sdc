current_design titra_test_decoder

# the decoder has no clock, so its paths are timed against a virtual one
create_clock -name virtual -period 10

# 2 ns on each side leaves 6 ns for the decoder
set_input_delay 2.0 -clock virtual [all_inputs]
set_output_delay 2.0 -clock virtual [all_outputs]

# port drive and 10 fF load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
