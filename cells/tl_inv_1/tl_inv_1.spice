* tl_inv_1: 2PASCL inverter
.subckt tl_inv_1 A Y PHI PHIB VGND
xpu Y A PHI PHI sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
xpd Y A X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1 Y Y PHI VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd2 X X PHIB VGND sky130_fd_pr__nfet_01v8 w=10.44 l=0.15
.ends
