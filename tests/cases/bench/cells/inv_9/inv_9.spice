* inv_9 ports
.subckt inv_9 A Y PHI PHIB VGND
.ends
