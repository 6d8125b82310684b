* tl_inv_1 probe: the extracted layout
.param wp=0 wn=0 wd=0
.include tl_inv_1.spice

.subckt probe_inv A Y PHI PHIB VGND
x1 A Y PHI PHIB VGND tl_inv_1
.ends
