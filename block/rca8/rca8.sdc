# The block has no register. A virtual clock times every path from an input to an output.
create_clock -name vclk -period 20.0

set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

set_driving_cell -lib_cell scaft_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
