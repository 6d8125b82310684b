* tl_fill_1: one site of rails, VGND track and n-well
.subckt tl_fill_1 PHI PHIB VGND
.ends
