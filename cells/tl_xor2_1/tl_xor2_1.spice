* tl_xor2_1: 2PASCL XOR2, a NOR2 stage driving an AOI21 stage
.subckt tl_xor2_1 A B X PHI PHIB VGND
xpa1 P1 A PHI PHI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb1 N B P1 PHI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna1 N A X1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb1 N B X1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd11 N N PHI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd21 X1 X1 PHIB VGND sky130_fd_pr__nfet_01v8 w=8.7 l=0.15
xpa2 P2 A PHI PHI sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpb2 P2 B PHI PHI sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpn2 X N P2 PHI sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xna2 X A N2 VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xnb2 N2 B X2 VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xnn2 X N X2 VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xd12 X X PHI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd22 X2 X2 PHIB VGND sky130_fd_pr__nfet_01v8 w=19.14 l=0.15
.ends
