* tl_nand2_1 probe: the extracted layouts of tl_nand2_1 and of its tl_inv_1 loads
.param wp=0 wn=0 wd=0
.include tl_nand2_1.spice
.include tl_inv_1.spice

.subckt probe_nand2 A B Y PHI PHIB VGND
x1 A B Y PHI PHIB VGND tl_nand2_1
.ends

.subckt probe_load A Y PHI PHIB VGND
x1 A Y PHI PHIB VGND tl_inv_1
.ends
