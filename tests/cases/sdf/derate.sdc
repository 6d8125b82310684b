# Test derates: output rise 1.5 (input fall), output fall 1.25 (input rise)
set_timing_derate -early -cell_delay 1.0 [get_lib_cells */tl_inv_1]
set_timing_derate -late -cell_delay -fall 1.5 [get_lib_cells */tl_inv_1]
set_timing_derate -late -cell_delay -rise 1.25 [get_lib_cells */tl_inv_1]
