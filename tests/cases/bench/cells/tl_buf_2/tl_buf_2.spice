* tl_buf_2 ports
.subckt tl_buf_2 A Y PHI PHIB VGND
.ends
