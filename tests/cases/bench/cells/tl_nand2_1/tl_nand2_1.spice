* tl_nand2_1 ports
.subckt tl_nand2_1 A B Y PHI PHIB VGND
.ends
