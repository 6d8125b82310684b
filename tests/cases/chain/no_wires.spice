* tl_inv_1 without wire resistors, with the high-value tie that Magic puts on a floating node
.subckt tl_inv_1 A Y PHI PHIB VGND
X0 Y A x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 PHI A Y PHI sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
Rtie0 x VGND 1e15
Cw0 A VGND 1.3288e-16
Cw1 Y x 6.794e-17
.ends tl_inv_1
