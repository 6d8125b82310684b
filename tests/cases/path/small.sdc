# Small block constraints

set_input_transition 0.04 [all_inputs]
set_load 0.004 [all_outputs]
