# Chain block constraints

# Inputs and outputs against a virtual clock
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# Drive and load of the ports: a 40 ps edge in, one tl_inv_1 input out
set_input_transition 0.04 [all_inputs]
set_load 0.004 [all_outputs]
