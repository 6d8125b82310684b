* tl_tie_1 ports
.subckt tl_tie_1 Y PHI PHIB VGND
.ends
