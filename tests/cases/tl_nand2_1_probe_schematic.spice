* tl_nand2_1 probe: the schematic with swept widths, and tl_inv_1 loads at their drawn widths
.param wp=0.92 wn=0.65 wd=15.66 w1=0.42

* one 2PASCL NAND2 stage, with drain and source areas of an unshared
* contacted diffusion 0.29 um long, in place of the layout's own
.subckt probe_nand2 A B Y PHI PHIB VGND
xpa Y A PHI PHI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B PHI PHI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna Y A N1 VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb N1 B X VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xd1 Y Y PHI VGND sky130_fd_pr__nfet_01v8 w={w1} l=0.15 ad={w1*0.29} as={w1*0.29} pd={2*w1+0.58} ps={2*w1+0.58}
xd2 X X PHIB VGND sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}
.ends

.subckt probe_load A Y PHI PHIB VGND
xp Y A PHI PHI sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
xn Y A X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1 Y Y PHI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 X X PHIB VGND sky130_fd_pr__nfet_01v8 w=10.44 l=0.15 ad=3.0276 as=3.0276 pd=21.46 ps=21.46
.ends
