* tl_inv_1 ports
.subckt tl_inv_1 A Y PHI PHIB VGND
.ends
