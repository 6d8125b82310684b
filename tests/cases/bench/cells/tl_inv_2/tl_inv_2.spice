* tl_inv_2 ports, output first
.subckt tl_inv_2 Y A PHI PHIB VGND
.ends
