* tl_inv_1 with wire resistors
.subckt tl_inv_1 A Y PHI PHIB VGND
X0 Y__1 A x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 PHI A Y__1 PHI sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
Rw0 Y Y__1 12.5
Cw0 A VGND 1.3288e-16
Cw1 Y x 6.794e-17
.ends tl_inv_1
