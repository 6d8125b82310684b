* tl_xor2_1: 2PASCL XOR2 test fixture, a NOR2 stage then an AOI21 stage
.subckt tl_xor2_1 A B X PHI PHIB VGND
xpa M1 A PHI PHI sky130_fd_pr__pfet_01v8 w=1.84 l=0.15
xpb N B M1 PHI sky130_fd_pr__pfet_01v8 w=1.84 l=0.15
xna N A S1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb N B S1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1n N N PHI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd2n S1 S1 PHIB VGND sky130_fd_pr__nfet_01v8 w=10.44 l=0.15
xqa M2 A PHI PHI sky130_fd_pr__pfet_01v8 w=1.84 l=0.15
xqb M2 B PHI PHI sky130_fd_pr__pfet_01v8 w=1.84 l=0.15
xqn X N M2 PHI sky130_fd_pr__pfet_01v8 w=1.84 l=0.15
xma X A M3 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmb M3 B S2 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xmn X N S2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1x X X PHI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd2x S2 S2 PHIB VGND sky130_fd_pr__nfet_01v8 w=10.44 l=0.15
.ends
