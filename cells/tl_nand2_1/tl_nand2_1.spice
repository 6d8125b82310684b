* tl_nand2_1: 2PASCL NAND2
.subckt tl_nand2_1 A B Y PHI PHIB VGND
xpa Y A PHI PHI sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
xpb Y B PHI PHI sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
xna Y A N1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb N1 B X VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xd1 Y Y PHI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd2 X X PHIB VGND sky130_fd_pr__nfet_01v8 w=15.66 l=0.15
.ends
