current_design sequencer

# CLOCK
create_clock -name clock -period 125 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports PD]
set_input_delay 25 -clock clock [get_ports PD]

# PD only clears flops, so no path from it is timed. On its release only the synchroniser's first
# flop has a 1 at its input, the second flop resolves it, and the rest stay cleared until BIAS_EN rises.
set_false_path -from [get_ports PD]

# OUTPUTS
set_output_delay 25 -clock clock [all_outputs]
set_load 0.01 [all_outputs]
