# Trim decoder constraints

# bound every input to output path with a virtual clock
# The fuse bank is read once and held, so 20 ns is a loose bound that still catches a broken path.
create_clock -name trim_clock -period 20
set_input_delay 4 -clock trim_clock [all_inputs]
set_output_delay 4 -clock trim_clock [all_outputs]

# drive from a small cell, load with a divider tap switch
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# derate cell and wire delays by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
