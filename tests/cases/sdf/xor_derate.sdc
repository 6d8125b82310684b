# Test derates: tl_inv_1 as in derate.sdc, and tl_xor2_1 with input rise 0.5 early and 2.0 late, input fall
# 0.9 early and 1.5 late
set_timing_derate -early -cell_delay -fall 0.9 [get_lib_cells */tl_inv_1]
set_timing_derate -early -cell_delay -rise 0.8 [get_lib_cells */tl_inv_1]
set_timing_derate -late -cell_delay -fall 1.5 [get_lib_cells */tl_inv_1]
set_timing_derate -late -cell_delay -rise 1.25 [get_lib_cells */tl_inv_1]
set_timing_derate -early -cell_delay -rise 0.5 [get_lib_cells */tl_xor2_1]
set_timing_derate -early -cell_delay -fall 0.9 [get_lib_cells */tl_xor2_1]
set_timing_derate -late -cell_delay -rise 2.0 [get_lib_cells */tl_xor2_1]
set_timing_derate -late -cell_delay -fall 1.5 [get_lib_cells */tl_xor2_1]
