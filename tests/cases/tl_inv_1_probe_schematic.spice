* tl_inv_1 probe: the schematic with swept widths
.param wp=0.92 wn=0.42 wd=10.44 w1=0.42

* one 2PASCL inverter stage, with drain and source areas of an unshared
* contacted diffusion 0.29 um long, in place of the layout's own
.subckt probe_inv A Y PHI PHIB VGND
xp Y A PHI PHI sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A X VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xd1 Y Y PHI VGND sky130_fd_pr__nfet_01v8 w={w1} l=0.15 ad={w1*0.29} as={w1*0.29} pd={2*w1+0.58} ps={2*w1+0.58}
xd2 X X PHIB VGND sky130_fd_pr__nfet_01v8 w={wd} l=0.15 ad={wd*0.29} as={wd*0.29} pd={2*wd+0.58} ps={2*wd+0.58}
.ends
