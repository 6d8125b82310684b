* tl_nosub_1 with only a subcircuit of a longer name
.subckt tl_nosub_10 A Y PHI PHIB VGND
.ends
