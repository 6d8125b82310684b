* tl_tap_1: n-well to PHI and substrate to VGND
.subckt tl_tap_1 PHI PHIB VGND
.ends
