* tl_inv_1 with an inductor, which no capacitance-only copy holds
.subckt tl_inv_1 A Y PHI PHIB VGND
X0 Y A x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 PHI A Y PHI sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
Cw0 A VGND 1.3288e-16
L0 x PHIB 1e-9
.ends tl_inv_1
