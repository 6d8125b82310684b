# Test derates: output rise 0.9 early and 1.5 late (input fall), output fall 0.8 early and 1.25 late (input rise)
set_timing_derate -early -cell_delay -fall 0.9 [get_lib_cells */tl_inv_1]
set_timing_derate -early -cell_delay -rise 0.8 [get_lib_cells */tl_inv_1]
set_timing_derate -late -cell_delay -fall 1.5 [get_lib_cells */tl_inv_1]
set_timing_derate -late -cell_delay -rise 1.25 [get_lib_cells */tl_inv_1]
