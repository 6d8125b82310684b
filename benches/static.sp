* Static bench (specification 6.1 and 6.3), written by benches/gen.tcl: edit the writer, not this deck

.param vdd=1.8

* static mode: PHI at vdd, PHIB and VGND at 0 V
vphi phi 0 {vdd}
vphib phib 0 0
vgnd vgnd 0 0

* tl_inv_1: every vector entered from every other at 0.72 and 1.62 V
vinv_1_0_1_a inv_1_0_1_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xinv_1_0_1 inv_1_0_1_a inv_1_0_1_y phi phib vgnd tl_inv_1
xinv_1_0_1l1 inv_1_0_1_y inv_1_0_1_y_l1 phi phib vgnd tl_inv_1
xinv_1_0_1l2 inv_1_0_1_y inv_1_0_1_y_l2 phi phib vgnd tl_inv_1
xinv_1_0_1l3 inv_1_0_1_y inv_1_0_1_y_l3 phi phib vgnd tl_inv_1
xinv_1_0_1l4 inv_1_0_1_y inv_1_0_1_y_l4 phi phib vgnd tl_inv_1
vinv_1_1_0_a inv_1_1_0_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xinv_1_1_0 inv_1_1_0_a inv_1_1_0_y phi phib vgnd tl_inv_1
xinv_1_1_0l1 inv_1_1_0_y inv_1_1_0_y_l1 phi phib vgnd tl_inv_1
xinv_1_1_0l2 inv_1_1_0_y inv_1_1_0_y_l2 phi phib vgnd tl_inv_1
xinv_1_1_0l3 inv_1_1_0_y inv_1_1_0_y_l3 phi phib vgnd tl_inv_1
xinv_1_1_0l4 inv_1_1_0_y inv_1_1_0_y_l4 phi phib vgnd tl_inv_1

* tl_nand2_1: every vector entered from every other at 0.72 and 1.62 V
vnand2_1_00_01_a nand2_1_00_01_a 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
vnand2_1_00_01_b nand2_1_00_01_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xnand2_1_00_01 nand2_1_00_01_a nand2_1_00_01_b nand2_1_00_01_y phi phib vgnd tl_nand2_1
xnand2_1_00_01l1 nand2_1_00_01_y nand2_1_00_01_y_l1 phi phib vgnd tl_inv_1
xnand2_1_00_01l2 nand2_1_00_01_y nand2_1_00_01_y_l2 phi phib vgnd tl_inv_1
xnand2_1_00_01l3 nand2_1_00_01_y nand2_1_00_01_y_l3 phi phib vgnd tl_inv_1
xnand2_1_00_01l4 nand2_1_00_01_y nand2_1_00_01_y_l4 phi phib vgnd tl_inv_1
vnand2_1_00_10_a nand2_1_00_10_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vnand2_1_00_10_b nand2_1_00_10_b 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
xnand2_1_00_10 nand2_1_00_10_a nand2_1_00_10_b nand2_1_00_10_y phi phib vgnd tl_nand2_1
xnand2_1_00_10l1 nand2_1_00_10_y nand2_1_00_10_y_l1 phi phib vgnd tl_inv_1
xnand2_1_00_10l2 nand2_1_00_10_y nand2_1_00_10_y_l2 phi phib vgnd tl_inv_1
xnand2_1_00_10l3 nand2_1_00_10_y nand2_1_00_10_y_l3 phi phib vgnd tl_inv_1
xnand2_1_00_10l4 nand2_1_00_10_y nand2_1_00_10_y_l4 phi phib vgnd tl_inv_1
vnand2_1_00_11_a nand2_1_00_11_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vnand2_1_00_11_b nand2_1_00_11_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xnand2_1_00_11 nand2_1_00_11_a nand2_1_00_11_b nand2_1_00_11_y phi phib vgnd tl_nand2_1
xnand2_1_00_11l1 nand2_1_00_11_y nand2_1_00_11_y_l1 phi phib vgnd tl_inv_1
xnand2_1_00_11l2 nand2_1_00_11_y nand2_1_00_11_y_l2 phi phib vgnd tl_inv_1
xnand2_1_00_11l3 nand2_1_00_11_y nand2_1_00_11_y_l3 phi phib vgnd tl_inv_1
xnand2_1_00_11l4 nand2_1_00_11_y nand2_1_00_11_y_l4 phi phib vgnd tl_inv_1
vnand2_1_01_00_a nand2_1_01_00_a 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
vnand2_1_01_00_b nand2_1_01_00_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xnand2_1_01_00 nand2_1_01_00_a nand2_1_01_00_b nand2_1_01_00_y phi phib vgnd tl_nand2_1
xnand2_1_01_00l1 nand2_1_01_00_y nand2_1_01_00_y_l1 phi phib vgnd tl_inv_1
xnand2_1_01_00l2 nand2_1_01_00_y nand2_1_01_00_y_l2 phi phib vgnd tl_inv_1
xnand2_1_01_00l3 nand2_1_01_00_y nand2_1_01_00_y_l3 phi phib vgnd tl_inv_1
xnand2_1_01_00l4 nand2_1_01_00_y nand2_1_01_00_y_l4 phi phib vgnd tl_inv_1
vnand2_1_01_10_a nand2_1_01_10_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vnand2_1_01_10_b nand2_1_01_10_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xnand2_1_01_10 nand2_1_01_10_a nand2_1_01_10_b nand2_1_01_10_y phi phib vgnd tl_nand2_1
xnand2_1_01_10l1 nand2_1_01_10_y nand2_1_01_10_y_l1 phi phib vgnd tl_inv_1
xnand2_1_01_10l2 nand2_1_01_10_y nand2_1_01_10_y_l2 phi phib vgnd tl_inv_1
xnand2_1_01_10l3 nand2_1_01_10_y nand2_1_01_10_y_l3 phi phib vgnd tl_inv_1
xnand2_1_01_10l4 nand2_1_01_10_y nand2_1_01_10_y_l4 phi phib vgnd tl_inv_1
vnand2_1_01_11_a nand2_1_01_11_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vnand2_1_01_11_b nand2_1_01_11_b 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
xnand2_1_01_11 nand2_1_01_11_a nand2_1_01_11_b nand2_1_01_11_y phi phib vgnd tl_nand2_1
xnand2_1_01_11l1 nand2_1_01_11_y nand2_1_01_11_y_l1 phi phib vgnd tl_inv_1
xnand2_1_01_11l2 nand2_1_01_11_y nand2_1_01_11_y_l2 phi phib vgnd tl_inv_1
xnand2_1_01_11l3 nand2_1_01_11_y nand2_1_01_11_y_l3 phi phib vgnd tl_inv_1
xnand2_1_01_11l4 nand2_1_01_11_y nand2_1_01_11_y_l4 phi phib vgnd tl_inv_1
vnand2_1_10_00_a nand2_1_10_00_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vnand2_1_10_00_b nand2_1_10_00_b 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
xnand2_1_10_00 nand2_1_10_00_a nand2_1_10_00_b nand2_1_10_00_y phi phib vgnd tl_nand2_1
xnand2_1_10_00l1 nand2_1_10_00_y nand2_1_10_00_y_l1 phi phib vgnd tl_inv_1
xnand2_1_10_00l2 nand2_1_10_00_y nand2_1_10_00_y_l2 phi phib vgnd tl_inv_1
xnand2_1_10_00l3 nand2_1_10_00_y nand2_1_10_00_y_l3 phi phib vgnd tl_inv_1
xnand2_1_10_00l4 nand2_1_10_00_y nand2_1_10_00_y_l4 phi phib vgnd tl_inv_1
vnand2_1_10_01_a nand2_1_10_01_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vnand2_1_10_01_b nand2_1_10_01_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xnand2_1_10_01 nand2_1_10_01_a nand2_1_10_01_b nand2_1_10_01_y phi phib vgnd tl_nand2_1
xnand2_1_10_01l1 nand2_1_10_01_y nand2_1_10_01_y_l1 phi phib vgnd tl_inv_1
xnand2_1_10_01l2 nand2_1_10_01_y nand2_1_10_01_y_l2 phi phib vgnd tl_inv_1
xnand2_1_10_01l3 nand2_1_10_01_y nand2_1_10_01_y_l3 phi phib vgnd tl_inv_1
xnand2_1_10_01l4 nand2_1_10_01_y nand2_1_10_01_y_l4 phi phib vgnd tl_inv_1
vnand2_1_10_11_a nand2_1_10_11_a 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
vnand2_1_10_11_b nand2_1_10_11_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xnand2_1_10_11 nand2_1_10_11_a nand2_1_10_11_b nand2_1_10_11_y phi phib vgnd tl_nand2_1
xnand2_1_10_11l1 nand2_1_10_11_y nand2_1_10_11_y_l1 phi phib vgnd tl_inv_1
xnand2_1_10_11l2 nand2_1_10_11_y nand2_1_10_11_y_l2 phi phib vgnd tl_inv_1
xnand2_1_10_11l3 nand2_1_10_11_y nand2_1_10_11_y_l3 phi phib vgnd tl_inv_1
xnand2_1_10_11l4 nand2_1_10_11_y nand2_1_10_11_y_l4 phi phib vgnd tl_inv_1
vnand2_1_11_00_a nand2_1_11_00_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vnand2_1_11_00_b nand2_1_11_00_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xnand2_1_11_00 nand2_1_11_00_a nand2_1_11_00_b nand2_1_11_00_y phi phib vgnd tl_nand2_1
xnand2_1_11_00l1 nand2_1_11_00_y nand2_1_11_00_y_l1 phi phib vgnd tl_inv_1
xnand2_1_11_00l2 nand2_1_11_00_y nand2_1_11_00_y_l2 phi phib vgnd tl_inv_1
xnand2_1_11_00l3 nand2_1_11_00_y nand2_1_11_00_y_l3 phi phib vgnd tl_inv_1
xnand2_1_11_00l4 nand2_1_11_00_y nand2_1_11_00_y_l4 phi phib vgnd tl_inv_1
vnand2_1_11_01_a nand2_1_11_01_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vnand2_1_11_01_b nand2_1_11_01_b 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
xnand2_1_11_01 nand2_1_11_01_a nand2_1_11_01_b nand2_1_11_01_y phi phib vgnd tl_nand2_1
xnand2_1_11_01l1 nand2_1_11_01_y nand2_1_11_01_y_l1 phi phib vgnd tl_inv_1
xnand2_1_11_01l2 nand2_1_11_01_y nand2_1_11_01_y_l2 phi phib vgnd tl_inv_1
xnand2_1_11_01l3 nand2_1_11_01_y nand2_1_11_01_y_l3 phi phib vgnd tl_inv_1
xnand2_1_11_01l4 nand2_1_11_01_y nand2_1_11_01_y_l4 phi phib vgnd tl_inv_1
vnand2_1_11_10_a nand2_1_11_10_a 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
vnand2_1_11_10_b nand2_1_11_10_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xnand2_1_11_10 nand2_1_11_10_a nand2_1_11_10_b nand2_1_11_10_y phi phib vgnd tl_nand2_1
xnand2_1_11_10l1 nand2_1_11_10_y nand2_1_11_10_y_l1 phi phib vgnd tl_inv_1
xnand2_1_11_10l2 nand2_1_11_10_y nand2_1_11_10_y_l2 phi phib vgnd tl_inv_1
xnand2_1_11_10l3 nand2_1_11_10_y nand2_1_11_10_y_l3 phi phib vgnd tl_inv_1
xnand2_1_11_10l4 nand2_1_11_10_y nand2_1_11_10_y_l4 phi phib vgnd tl_inv_1

* tl_xor2_1: every vector entered from every other at 0.72 and 1.62 V
vxor2_1_00_01_a xor2_1_00_01_a 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
vxor2_1_00_01_b xor2_1_00_01_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xxor2_1_00_01 xor2_1_00_01_a xor2_1_00_01_b xor2_1_00_01_x phi phib vgnd tl_xor2_1
xxor2_1_00_01l1 xor2_1_00_01_x xor2_1_00_01_x_l1 phi phib vgnd tl_inv_1
xxor2_1_00_01l2 xor2_1_00_01_x xor2_1_00_01_x_l2 phi phib vgnd tl_inv_1
xxor2_1_00_01l3 xor2_1_00_01_x xor2_1_00_01_x_l3 phi phib vgnd tl_inv_1
xxor2_1_00_01l4 xor2_1_00_01_x xor2_1_00_01_x_l4 phi phib vgnd tl_inv_1
vxor2_1_00_10_a xor2_1_00_10_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vxor2_1_00_10_b xor2_1_00_10_b 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
xxor2_1_00_10 xor2_1_00_10_a xor2_1_00_10_b xor2_1_00_10_x phi phib vgnd tl_xor2_1
xxor2_1_00_10l1 xor2_1_00_10_x xor2_1_00_10_x_l1 phi phib vgnd tl_inv_1
xxor2_1_00_10l2 xor2_1_00_10_x xor2_1_00_10_x_l2 phi phib vgnd tl_inv_1
xxor2_1_00_10l3 xor2_1_00_10_x xor2_1_00_10_x_l3 phi phib vgnd tl_inv_1
xxor2_1_00_10l4 xor2_1_00_10_x xor2_1_00_10_x_l4 phi phib vgnd tl_inv_1
vxor2_1_00_11_a xor2_1_00_11_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vxor2_1_00_11_b xor2_1_00_11_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xxor2_1_00_11 xor2_1_00_11_a xor2_1_00_11_b xor2_1_00_11_x phi phib vgnd tl_xor2_1
xxor2_1_00_11l1 xor2_1_00_11_x xor2_1_00_11_x_l1 phi phib vgnd tl_inv_1
xxor2_1_00_11l2 xor2_1_00_11_x xor2_1_00_11_x_l2 phi phib vgnd tl_inv_1
xxor2_1_00_11l3 xor2_1_00_11_x xor2_1_00_11_x_l3 phi phib vgnd tl_inv_1
xxor2_1_00_11l4 xor2_1_00_11_x xor2_1_00_11_x_l4 phi phib vgnd tl_inv_1
vxor2_1_01_00_a xor2_1_01_00_a 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
vxor2_1_01_00_b xor2_1_01_00_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xxor2_1_01_00 xor2_1_01_00_a xor2_1_01_00_b xor2_1_01_00_x phi phib vgnd tl_xor2_1
xxor2_1_01_00l1 xor2_1_01_00_x xor2_1_01_00_x_l1 phi phib vgnd tl_inv_1
xxor2_1_01_00l2 xor2_1_01_00_x xor2_1_01_00_x_l2 phi phib vgnd tl_inv_1
xxor2_1_01_00l3 xor2_1_01_00_x xor2_1_01_00_x_l3 phi phib vgnd tl_inv_1
xxor2_1_01_00l4 xor2_1_01_00_x xor2_1_01_00_x_l4 phi phib vgnd tl_inv_1
vxor2_1_01_10_a xor2_1_01_10_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vxor2_1_01_10_b xor2_1_01_10_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xxor2_1_01_10 xor2_1_01_10_a xor2_1_01_10_b xor2_1_01_10_x phi phib vgnd tl_xor2_1
xxor2_1_01_10l1 xor2_1_01_10_x xor2_1_01_10_x_l1 phi phib vgnd tl_inv_1
xxor2_1_01_10l2 xor2_1_01_10_x xor2_1_01_10_x_l2 phi phib vgnd tl_inv_1
xxor2_1_01_10l3 xor2_1_01_10_x xor2_1_01_10_x_l3 phi phib vgnd tl_inv_1
xxor2_1_01_10l4 xor2_1_01_10_x xor2_1_01_10_x_l4 phi phib vgnd tl_inv_1
vxor2_1_01_11_a xor2_1_01_11_a 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
vxor2_1_01_11_b xor2_1_01_11_b 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
xxor2_1_01_11 xor2_1_01_11_a xor2_1_01_11_b xor2_1_01_11_x phi phib vgnd tl_xor2_1
xxor2_1_01_11l1 xor2_1_01_11_x xor2_1_01_11_x_l1 phi phib vgnd tl_inv_1
xxor2_1_01_11l2 xor2_1_01_11_x xor2_1_01_11_x_l2 phi phib vgnd tl_inv_1
xxor2_1_01_11l3 xor2_1_01_11_x xor2_1_01_11_x_l3 phi phib vgnd tl_inv_1
xxor2_1_01_11l4 xor2_1_01_11_x xor2_1_01_11_x_l4 phi phib vgnd tl_inv_1
vxor2_1_10_00_a xor2_1_10_00_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vxor2_1_10_00_b xor2_1_10_00_b 0 pwl(0 0.72 1n 0.72 1.1n 0.72)
xxor2_1_10_00 xor2_1_10_00_a xor2_1_10_00_b xor2_1_10_00_x phi phib vgnd tl_xor2_1
xxor2_1_10_00l1 xor2_1_10_00_x xor2_1_10_00_x_l1 phi phib vgnd tl_inv_1
xxor2_1_10_00l2 xor2_1_10_00_x xor2_1_10_00_x_l2 phi phib vgnd tl_inv_1
xxor2_1_10_00l3 xor2_1_10_00_x xor2_1_10_00_x_l3 phi phib vgnd tl_inv_1
xxor2_1_10_00l4 xor2_1_10_00_x xor2_1_10_00_x_l4 phi phib vgnd tl_inv_1
vxor2_1_10_01_a xor2_1_10_01_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vxor2_1_10_01_b xor2_1_10_01_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xxor2_1_10_01 xor2_1_10_01_a xor2_1_10_01_b xor2_1_10_01_x phi phib vgnd tl_xor2_1
xxor2_1_10_01l1 xor2_1_10_01_x xor2_1_10_01_x_l1 phi phib vgnd tl_inv_1
xxor2_1_10_01l2 xor2_1_10_01_x xor2_1_10_01_x_l2 phi phib vgnd tl_inv_1
xxor2_1_10_01l3 xor2_1_10_01_x xor2_1_10_01_x_l3 phi phib vgnd tl_inv_1
xxor2_1_10_01l4 xor2_1_10_01_x xor2_1_10_01_x_l4 phi phib vgnd tl_inv_1
vxor2_1_10_11_a xor2_1_10_11_a 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
vxor2_1_10_11_b xor2_1_10_11_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)
xxor2_1_10_11 xor2_1_10_11_a xor2_1_10_11_b xor2_1_10_11_x phi phib vgnd tl_xor2_1
xxor2_1_10_11l1 xor2_1_10_11_x xor2_1_10_11_x_l1 phi phib vgnd tl_inv_1
xxor2_1_10_11l2 xor2_1_10_11_x xor2_1_10_11_x_l2 phi phib vgnd tl_inv_1
xxor2_1_10_11l3 xor2_1_10_11_x xor2_1_10_11_x_l3 phi phib vgnd tl_inv_1
xxor2_1_10_11l4 xor2_1_10_11_x xor2_1_10_11_x_l4 phi phib vgnd tl_inv_1
vxor2_1_11_00_a xor2_1_11_00_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vxor2_1_11_00_b xor2_1_11_00_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xxor2_1_11_00 xor2_1_11_00_a xor2_1_11_00_b xor2_1_11_00_x phi phib vgnd tl_xor2_1
xxor2_1_11_00l1 xor2_1_11_00_x xor2_1_11_00_x_l1 phi phib vgnd tl_inv_1
xxor2_1_11_00l2 xor2_1_11_00_x xor2_1_11_00_x_l2 phi phib vgnd tl_inv_1
xxor2_1_11_00l3 xor2_1_11_00_x xor2_1_11_00_x_l3 phi phib vgnd tl_inv_1
xxor2_1_11_00l4 xor2_1_11_00_x xor2_1_11_00_x_l4 phi phib vgnd tl_inv_1
vxor2_1_11_01_a xor2_1_11_01_a 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
vxor2_1_11_01_b xor2_1_11_01_b 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
xxor2_1_11_01 xor2_1_11_01_a xor2_1_11_01_b xor2_1_11_01_x phi phib vgnd tl_xor2_1
xxor2_1_11_01l1 xor2_1_11_01_x xor2_1_11_01_x_l1 phi phib vgnd tl_inv_1
xxor2_1_11_01l2 xor2_1_11_01_x xor2_1_11_01_x_l2 phi phib vgnd tl_inv_1
xxor2_1_11_01l3 xor2_1_11_01_x xor2_1_11_01_x_l3 phi phib vgnd tl_inv_1
xxor2_1_11_01l4 xor2_1_11_01_x xor2_1_11_01_x_l4 phi phib vgnd tl_inv_1
vxor2_1_11_10_a xor2_1_11_10_a 0 pwl(0 1.62 1n 1.62 1.1n 1.62)
vxor2_1_11_10_b xor2_1_11_10_b 0 pwl(0 1.62 1n 1.62 1.1n 0.72)
xxor2_1_11_10 xor2_1_11_10_a xor2_1_11_10_b xor2_1_11_10_x phi phib vgnd tl_xor2_1
xxor2_1_11_10l1 xor2_1_11_10_x xor2_1_11_10_x_l1 phi phib vgnd tl_inv_1
xxor2_1_11_10l2 xor2_1_11_10_x xor2_1_11_10_x_l2 phi phib vgnd tl_inv_1
xxor2_1_11_10l3 xor2_1_11_10_x xor2_1_11_10_x_l3 phi phib vgnd tl_inv_1
xxor2_1_11_10l4 xor2_1_11_10_x xor2_1_11_10_x_l4 phi phib vgnd tl_inv_1

* tl_inv_1 in the 6.3 chain: five stages at fanout 4 after trains of ideal 50 ps ramps, stage 3 timed
vinv_1_r10ns_in inv_1_r10ns_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd} 41.05n 0)
xinv_1_r10ns_s1 inv_1_r10ns_in inv_1_r10ns_s1 phi phib vgnd tl_inv_1
xinv_1_r10ns_s1l1 inv_1_r10ns_s1 inv_1_r10ns_s1_l1 phi phib vgnd tl_inv_1
xinv_1_r10ns_s1l2 inv_1_r10ns_s1 inv_1_r10ns_s1_l2 phi phib vgnd tl_inv_1
xinv_1_r10ns_s1l3 inv_1_r10ns_s1 inv_1_r10ns_s1_l3 phi phib vgnd tl_inv_1
xinv_1_r10ns_s2 inv_1_r10ns_s1 inv_1_r10ns_s2 phi phib vgnd tl_inv_1
xinv_1_r10ns_s2l1 inv_1_r10ns_s2 inv_1_r10ns_s2_l1 phi phib vgnd tl_inv_1
xinv_1_r10ns_s2l2 inv_1_r10ns_s2 inv_1_r10ns_s2_l2 phi phib vgnd tl_inv_1
xinv_1_r10ns_s2l3 inv_1_r10ns_s2 inv_1_r10ns_s2_l3 phi phib vgnd tl_inv_1
xinv_1_r10ns_s3 inv_1_r10ns_s2 inv_1_r10ns_s3 phi phib vgnd tl_inv_1
xinv_1_r10ns_s3l1 inv_1_r10ns_s3 inv_1_r10ns_s3_l1 phi phib vgnd tl_inv_1
xinv_1_r10ns_s3l2 inv_1_r10ns_s3 inv_1_r10ns_s3_l2 phi phib vgnd tl_inv_1
xinv_1_r10ns_s3l3 inv_1_r10ns_s3 inv_1_r10ns_s3_l3 phi phib vgnd tl_inv_1
xinv_1_r10ns_s4 inv_1_r10ns_s3 inv_1_r10ns_s4 phi phib vgnd tl_inv_1
xinv_1_r10ns_s4l1 inv_1_r10ns_s4 inv_1_r10ns_s4_l1 phi phib vgnd tl_inv_1
xinv_1_r10ns_s4l2 inv_1_r10ns_s4 inv_1_r10ns_s4_l2 phi phib vgnd tl_inv_1
xinv_1_r10ns_s4l3 inv_1_r10ns_s4 inv_1_r10ns_s4_l3 phi phib vgnd tl_inv_1
xinv_1_r10ns_s5 inv_1_r10ns_s4 inv_1_r10ns_s5 phi phib vgnd tl_inv_1
xinv_1_r10ns_s5l1 inv_1_r10ns_s5 inv_1_r10ns_s5_l1 phi phib vgnd tl_inv_1
xinv_1_r10ns_s5l2 inv_1_r10ns_s5 inv_1_r10ns_s5_l2 phi phib vgnd tl_inv_1
xinv_1_r10ns_s5l3 inv_1_r10ns_s5 inv_1_r10ns_s5_l3 phi phib vgnd tl_inv_1
xinv_1_r10ns_s5l4 inv_1_r10ns_s5 inv_1_r10ns_s5_l4 phi phib vgnd tl_inv_1
vinv_1_f10ns_in inv_1_f10ns_in 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0 21n 0 21.05n {vdd} 31n {vdd} 31.05n 0 41n 0 41.05n {vdd})
xinv_1_f10ns_s1 inv_1_f10ns_in inv_1_f10ns_s1 phi phib vgnd tl_inv_1
xinv_1_f10ns_s1l1 inv_1_f10ns_s1 inv_1_f10ns_s1_l1 phi phib vgnd tl_inv_1
xinv_1_f10ns_s1l2 inv_1_f10ns_s1 inv_1_f10ns_s1_l2 phi phib vgnd tl_inv_1
xinv_1_f10ns_s1l3 inv_1_f10ns_s1 inv_1_f10ns_s1_l3 phi phib vgnd tl_inv_1
xinv_1_f10ns_s2 inv_1_f10ns_s1 inv_1_f10ns_s2 phi phib vgnd tl_inv_1
xinv_1_f10ns_s2l1 inv_1_f10ns_s2 inv_1_f10ns_s2_l1 phi phib vgnd tl_inv_1
xinv_1_f10ns_s2l2 inv_1_f10ns_s2 inv_1_f10ns_s2_l2 phi phib vgnd tl_inv_1
xinv_1_f10ns_s2l3 inv_1_f10ns_s2 inv_1_f10ns_s2_l3 phi phib vgnd tl_inv_1
xinv_1_f10ns_s3 inv_1_f10ns_s2 inv_1_f10ns_s3 phi phib vgnd tl_inv_1
xinv_1_f10ns_s3l1 inv_1_f10ns_s3 inv_1_f10ns_s3_l1 phi phib vgnd tl_inv_1
xinv_1_f10ns_s3l2 inv_1_f10ns_s3 inv_1_f10ns_s3_l2 phi phib vgnd tl_inv_1
xinv_1_f10ns_s3l3 inv_1_f10ns_s3 inv_1_f10ns_s3_l3 phi phib vgnd tl_inv_1
xinv_1_f10ns_s4 inv_1_f10ns_s3 inv_1_f10ns_s4 phi phib vgnd tl_inv_1
xinv_1_f10ns_s4l1 inv_1_f10ns_s4 inv_1_f10ns_s4_l1 phi phib vgnd tl_inv_1
xinv_1_f10ns_s4l2 inv_1_f10ns_s4 inv_1_f10ns_s4_l2 phi phib vgnd tl_inv_1
xinv_1_f10ns_s4l3 inv_1_f10ns_s4 inv_1_f10ns_s4_l3 phi phib vgnd tl_inv_1
xinv_1_f10ns_s5 inv_1_f10ns_s4 inv_1_f10ns_s5 phi phib vgnd tl_inv_1
xinv_1_f10ns_s5l1 inv_1_f10ns_s5 inv_1_f10ns_s5_l1 phi phib vgnd tl_inv_1
xinv_1_f10ns_s5l2 inv_1_f10ns_s5 inv_1_f10ns_s5_l2 phi phib vgnd tl_inv_1
xinv_1_f10ns_s5l3 inv_1_f10ns_s5 inv_1_f10ns_s5_l3 phi phib vgnd tl_inv_1
xinv_1_f10ns_s5l4 inv_1_f10ns_s5 inv_1_f10ns_s5_l4 phi phib vgnd tl_inv_1
vinv_1_r2ns_in inv_1_r2ns_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
xinv_1_r2ns_s1 inv_1_r2ns_in inv_1_r2ns_s1 phi phib vgnd tl_inv_1
xinv_1_r2ns_s1l1 inv_1_r2ns_s1 inv_1_r2ns_s1_l1 phi phib vgnd tl_inv_1
xinv_1_r2ns_s1l2 inv_1_r2ns_s1 inv_1_r2ns_s1_l2 phi phib vgnd tl_inv_1
xinv_1_r2ns_s1l3 inv_1_r2ns_s1 inv_1_r2ns_s1_l3 phi phib vgnd tl_inv_1
xinv_1_r2ns_s2 inv_1_r2ns_s1 inv_1_r2ns_s2 phi phib vgnd tl_inv_1
xinv_1_r2ns_s2l1 inv_1_r2ns_s2 inv_1_r2ns_s2_l1 phi phib vgnd tl_inv_1
xinv_1_r2ns_s2l2 inv_1_r2ns_s2 inv_1_r2ns_s2_l2 phi phib vgnd tl_inv_1
xinv_1_r2ns_s2l3 inv_1_r2ns_s2 inv_1_r2ns_s2_l3 phi phib vgnd tl_inv_1
xinv_1_r2ns_s3 inv_1_r2ns_s2 inv_1_r2ns_s3 phi phib vgnd tl_inv_1
xinv_1_r2ns_s3l1 inv_1_r2ns_s3 inv_1_r2ns_s3_l1 phi phib vgnd tl_inv_1
xinv_1_r2ns_s3l2 inv_1_r2ns_s3 inv_1_r2ns_s3_l2 phi phib vgnd tl_inv_1
xinv_1_r2ns_s3l3 inv_1_r2ns_s3 inv_1_r2ns_s3_l3 phi phib vgnd tl_inv_1
xinv_1_r2ns_s4 inv_1_r2ns_s3 inv_1_r2ns_s4 phi phib vgnd tl_inv_1
xinv_1_r2ns_s4l1 inv_1_r2ns_s4 inv_1_r2ns_s4_l1 phi phib vgnd tl_inv_1
xinv_1_r2ns_s4l2 inv_1_r2ns_s4 inv_1_r2ns_s4_l2 phi phib vgnd tl_inv_1
xinv_1_r2ns_s4l3 inv_1_r2ns_s4 inv_1_r2ns_s4_l3 phi phib vgnd tl_inv_1
xinv_1_r2ns_s5 inv_1_r2ns_s4 inv_1_r2ns_s5 phi phib vgnd tl_inv_1
xinv_1_r2ns_s5l1 inv_1_r2ns_s5 inv_1_r2ns_s5_l1 phi phib vgnd tl_inv_1
xinv_1_r2ns_s5l2 inv_1_r2ns_s5 inv_1_r2ns_s5_l2 phi phib vgnd tl_inv_1
xinv_1_r2ns_s5l3 inv_1_r2ns_s5 inv_1_r2ns_s5_l3 phi phib vgnd tl_inv_1
xinv_1_r2ns_s5l4 inv_1_r2ns_s5 inv_1_r2ns_s5_l4 phi phib vgnd tl_inv_1
vinv_1_f2ns_in inv_1_f2ns_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd})
xinv_1_f2ns_s1 inv_1_f2ns_in inv_1_f2ns_s1 phi phib vgnd tl_inv_1
xinv_1_f2ns_s1l1 inv_1_f2ns_s1 inv_1_f2ns_s1_l1 phi phib vgnd tl_inv_1
xinv_1_f2ns_s1l2 inv_1_f2ns_s1 inv_1_f2ns_s1_l2 phi phib vgnd tl_inv_1
xinv_1_f2ns_s1l3 inv_1_f2ns_s1 inv_1_f2ns_s1_l3 phi phib vgnd tl_inv_1
xinv_1_f2ns_s2 inv_1_f2ns_s1 inv_1_f2ns_s2 phi phib vgnd tl_inv_1
xinv_1_f2ns_s2l1 inv_1_f2ns_s2 inv_1_f2ns_s2_l1 phi phib vgnd tl_inv_1
xinv_1_f2ns_s2l2 inv_1_f2ns_s2 inv_1_f2ns_s2_l2 phi phib vgnd tl_inv_1
xinv_1_f2ns_s2l3 inv_1_f2ns_s2 inv_1_f2ns_s2_l3 phi phib vgnd tl_inv_1
xinv_1_f2ns_s3 inv_1_f2ns_s2 inv_1_f2ns_s3 phi phib vgnd tl_inv_1
xinv_1_f2ns_s3l1 inv_1_f2ns_s3 inv_1_f2ns_s3_l1 phi phib vgnd tl_inv_1
xinv_1_f2ns_s3l2 inv_1_f2ns_s3 inv_1_f2ns_s3_l2 phi phib vgnd tl_inv_1
xinv_1_f2ns_s3l3 inv_1_f2ns_s3 inv_1_f2ns_s3_l3 phi phib vgnd tl_inv_1
xinv_1_f2ns_s4 inv_1_f2ns_s3 inv_1_f2ns_s4 phi phib vgnd tl_inv_1
xinv_1_f2ns_s4l1 inv_1_f2ns_s4 inv_1_f2ns_s4_l1 phi phib vgnd tl_inv_1
xinv_1_f2ns_s4l2 inv_1_f2ns_s4 inv_1_f2ns_s4_l2 phi phib vgnd tl_inv_1
xinv_1_f2ns_s4l3 inv_1_f2ns_s4 inv_1_f2ns_s4_l3 phi phib vgnd tl_inv_1
xinv_1_f2ns_s5 inv_1_f2ns_s4 inv_1_f2ns_s5 phi phib vgnd tl_inv_1
xinv_1_f2ns_s5l1 inv_1_f2ns_s5 inv_1_f2ns_s5_l1 phi phib vgnd tl_inv_1
xinv_1_f2ns_s5l2 inv_1_f2ns_s5 inv_1_f2ns_s5_l2 phi phib vgnd tl_inv_1
xinv_1_f2ns_s5l3 inv_1_f2ns_s5 inv_1_f2ns_s5_l3 phi phib vgnd tl_inv_1
xinv_1_f2ns_s5l4 inv_1_f2ns_s5 inv_1_f2ns_s5_l4 phi phib vgnd tl_inv_1

* one transient from the DC operating point, its step set by truncation-error control up to 1 ns
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
tran 5p 45n 0 1n
meas tran l_inv_1_0_1_y find v(inv_1_0_1_y) at=11.1n
meas tran l_inv_1_1_0_y find v(inv_1_1_0_y) at=11.1n
let inv_1_low = l_inv_1_0_1_y
let inv_1_high = l_inv_1_1_0_y
echo "inv_1_low_V = $&inv_1_low"
echo "inv_1_high_V = $&inv_1_high"
meas tran l_nand2_1_00_01_y find v(nand2_1_00_01_y) at=11.1n
meas tran l_nand2_1_00_10_y find v(nand2_1_00_10_y) at=11.1n
meas tran l_nand2_1_00_11_y find v(nand2_1_00_11_y) at=11.1n
meas tran l_nand2_1_01_00_y find v(nand2_1_01_00_y) at=11.1n
meas tran l_nand2_1_01_10_y find v(nand2_1_01_10_y) at=11.1n
meas tran l_nand2_1_01_11_y find v(nand2_1_01_11_y) at=11.1n
meas tran l_nand2_1_10_00_y find v(nand2_1_10_00_y) at=11.1n
meas tran l_nand2_1_10_01_y find v(nand2_1_10_01_y) at=11.1n
meas tran l_nand2_1_10_11_y find v(nand2_1_10_11_y) at=11.1n
meas tran l_nand2_1_11_00_y find v(nand2_1_11_00_y) at=11.1n
meas tran l_nand2_1_11_01_y find v(nand2_1_11_01_y) at=11.1n
meas tran l_nand2_1_11_10_y find v(nand2_1_11_10_y) at=11.1n
let nand2_1_low = max(max(l_nand2_1_00_11_y, l_nand2_1_01_11_y), l_nand2_1_10_11_y)
let nand2_1_high = min(min(min(min(min(min(min(min(l_nand2_1_00_01_y, l_nand2_1_00_10_y), l_nand2_1_01_00_y), l_nand2_1_01_10_y), l_nand2_1_10_00_y), l_nand2_1_10_01_y), l_nand2_1_11_00_y), l_nand2_1_11_01_y), l_nand2_1_11_10_y)
echo "nand2_1_low_V = $&nand2_1_low"
echo "nand2_1_high_V = $&nand2_1_high"
meas tran l_xor2_1_00_01_x find v(xor2_1_00_01_x) at=11.1n
meas tran l_xor2_1_00_10_x find v(xor2_1_00_10_x) at=11.1n
meas tran l_xor2_1_00_11_x find v(xor2_1_00_11_x) at=11.1n
meas tran l_xor2_1_01_00_x find v(xor2_1_01_00_x) at=11.1n
meas tran l_xor2_1_01_10_x find v(xor2_1_01_10_x) at=11.1n
meas tran l_xor2_1_01_11_x find v(xor2_1_01_11_x) at=11.1n
meas tran l_xor2_1_10_00_x find v(xor2_1_10_00_x) at=11.1n
meas tran l_xor2_1_10_01_x find v(xor2_1_10_01_x) at=11.1n
meas tran l_xor2_1_10_11_x find v(xor2_1_10_11_x) at=11.1n
meas tran l_xor2_1_11_00_x find v(xor2_1_11_00_x) at=11.1n
meas tran l_xor2_1_11_01_x find v(xor2_1_11_01_x) at=11.1n
meas tran l_xor2_1_11_10_x find v(xor2_1_11_10_x) at=11.1n
let xor2_1_low = max(max(max(max(max(l_xor2_1_00_11_x, l_xor2_1_01_00_x), l_xor2_1_01_11_x), l_xor2_1_10_00_x), l_xor2_1_10_11_x), l_xor2_1_11_00_x)
let xor2_1_high = min(min(min(min(min(l_xor2_1_00_01_x, l_xor2_1_00_10_x), l_xor2_1_01_10_x), l_xor2_1_10_01_x), l_xor2_1_11_01_x), l_xor2_1_11_10_x)
echo "xor2_1_low_V = $&xor2_1_low"
echo "xor2_1_high_V = $&xor2_1_high"
let points = length(v(inv_1_r10ns_s1))
let above = v(inv_1_r10ns_s1) gt 1.2
let inv_1_r10ns_c1 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_r10ns_s2) gt 1.2
let inv_1_r10ns_c2 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_r10ns_s3) gt 1.2
let inv_1_r10ns_c3 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let inv_1_r10ns_passed = 0
if inv_1_r10ns_c1 < 4.5 or inv_1_r10ns_c1 > 5.5
echo "inv_1_r10ns: the 10ns train from fall swallowed at stage 1 ($&inv_1_r10ns_c1 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_r10ns_c2 < 4.5 or inv_1_r10ns_c2 > 5.5
echo "inv_1_r10ns: the 10ns train from fall swallowed at stage 2 ($&inv_1_r10ns_c2 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_r10ns_c3 < 4.5 or inv_1_r10ns_c3 > 5.5
echo "inv_1_r10ns: the 10ns train from fall swallowed at stage 3 ($&inv_1_r10ns_c3 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
meas tran d_inv_1_rise_dc trig v(inv_1_r10ns_s2) val=1.2 fall=1 targ v(inv_1_r10ns_s3) val=1.2 rise=1
let inv_1_rise_dc_ps = d_inv_1_rise_dc * 1e12
echo "inv_1_rise_dc_ps = $&inv_1_rise_dc_ps"
meas tran d_inv_1_fall_10ns trig v(inv_1_r10ns_s2) val=1.2 rise=1 targ v(inv_1_r10ns_s3) val=1.2 fall=1
let inv_1_fall_10ns_ps = d_inv_1_fall_10ns * 1e12
echo "inv_1_fall_10ns_ps = $&inv_1_fall_10ns_ps"
meas tran d_inv_1_rise_10ns_fifth trig v(inv_1_r10ns_s2) val=1.2 fall=3 targ v(inv_1_r10ns_s3) val=1.2 rise=3
let inv_1_rise_10ns_fifth_ps = d_inv_1_rise_10ns_fifth * 1e12
echo "inv_1_rise_10ns_fifth_ps = $&inv_1_rise_10ns_fifth_ps"
let inv_1_r10ns_passed = 1
end
end
end
let points = length(v(inv_1_f10ns_s1))
let above = v(inv_1_f10ns_s1) gt 1.2
let inv_1_f10ns_c1 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_f10ns_s2) gt 1.2
let inv_1_f10ns_c2 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_f10ns_s3) gt 1.2
let inv_1_f10ns_c3 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let inv_1_f10ns_passed = 0
if inv_1_f10ns_c1 < 4.5 or inv_1_f10ns_c1 > 5.5
echo "inv_1_f10ns: the 10ns train from rise swallowed at stage 1 ($&inv_1_f10ns_c1 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_f10ns_c2 < 4.5 or inv_1_f10ns_c2 > 5.5
echo "inv_1_f10ns: the 10ns train from rise swallowed at stage 2 ($&inv_1_f10ns_c2 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_f10ns_c3 < 4.5 or inv_1_f10ns_c3 > 5.5
echo "inv_1_f10ns: the 10ns train from rise swallowed at stage 3 ($&inv_1_f10ns_c3 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
meas tran d_inv_1_fall_dc trig v(inv_1_f10ns_s2) val=1.2 rise=1 targ v(inv_1_f10ns_s3) val=1.2 fall=1
let inv_1_fall_dc_ps = d_inv_1_fall_dc * 1e12
echo "inv_1_fall_dc_ps = $&inv_1_fall_dc_ps"
meas tran d_inv_1_rise_10ns trig v(inv_1_f10ns_s2) val=1.2 fall=1 targ v(inv_1_f10ns_s3) val=1.2 rise=1
let inv_1_rise_10ns_ps = d_inv_1_rise_10ns * 1e12
echo "inv_1_rise_10ns_ps = $&inv_1_rise_10ns_ps"
meas tran d_inv_1_fall_10ns_fifth trig v(inv_1_f10ns_s2) val=1.2 rise=3 targ v(inv_1_f10ns_s3) val=1.2 fall=3
let inv_1_fall_10ns_fifth_ps = d_inv_1_fall_10ns_fifth * 1e12
echo "inv_1_fall_10ns_fifth_ps = $&inv_1_fall_10ns_fifth_ps"
let inv_1_f10ns_passed = 1
end
end
end
let points = length(v(inv_1_r2ns_s1))
let above = v(inv_1_r2ns_s1) gt 1.2
let inv_1_r2ns_c1 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_r2ns_s2) gt 1.2
let inv_1_r2ns_c2 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_r2ns_s3) gt 1.2
let inv_1_r2ns_c3 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let inv_1_r2ns_passed = 0
if inv_1_r2ns_c1 < 4.5 or inv_1_r2ns_c1 > 5.5
echo "inv_1_r2ns: the 2ns train from fall swallowed at stage 1 ($&inv_1_r2ns_c1 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_r2ns_c2 < 4.5 or inv_1_r2ns_c2 > 5.5
echo "inv_1_r2ns: the 2ns train from fall swallowed at stage 2 ($&inv_1_r2ns_c2 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_r2ns_c3 < 4.5 or inv_1_r2ns_c3 > 5.5
echo "inv_1_r2ns: the 2ns train from fall swallowed at stage 3 ($&inv_1_r2ns_c3 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
meas tran d_inv_1_fall_2ns trig v(inv_1_r2ns_s2) val=1.2 rise=1 targ v(inv_1_r2ns_s3) val=1.2 fall=1
let inv_1_fall_2ns_ps = d_inv_1_fall_2ns * 1e12
echo "inv_1_fall_2ns_ps = $&inv_1_fall_2ns_ps"
meas tran d_inv_1_rise_2ns_fifth trig v(inv_1_r2ns_s2) val=1.2 fall=3 targ v(inv_1_r2ns_s3) val=1.2 rise=3
let inv_1_rise_2ns_fifth_ps = d_inv_1_rise_2ns_fifth * 1e12
echo "inv_1_rise_2ns_fifth_ps = $&inv_1_rise_2ns_fifth_ps"
let inv_1_r2ns_passed = 1
end
end
end
let points = length(v(inv_1_f2ns_s1))
let above = v(inv_1_f2ns_s1) gt 1.2
let inv_1_f2ns_c1 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_f2ns_s2) gt 1.2
let inv_1_f2ns_c2 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let above = v(inv_1_f2ns_s3) gt 1.2
let inv_1_f2ns_c3 = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let inv_1_f2ns_passed = 0
if inv_1_f2ns_c1 < 4.5 or inv_1_f2ns_c1 > 5.5
echo "inv_1_f2ns: the 2ns train from rise swallowed at stage 1 ($&inv_1_f2ns_c1 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_f2ns_c2 < 4.5 or inv_1_f2ns_c2 > 5.5
echo "inv_1_f2ns: the 2ns train from rise swallowed at stage 2 ($&inv_1_f2ns_c2 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
if inv_1_f2ns_c3 < 4.5 or inv_1_f2ns_c3 > 5.5
echo "inv_1_f2ns: the 2ns train from rise swallowed at stage 3 ($&inv_1_f2ns_c3 of 5 crossings), so inv_1_imbalance_pct is not printed"
else
meas tran d_inv_1_rise_2ns trig v(inv_1_f2ns_s2) val=1.2 fall=1 targ v(inv_1_f2ns_s3) val=1.2 rise=1
let inv_1_rise_2ns_ps = d_inv_1_rise_2ns * 1e12
echo "inv_1_rise_2ns_ps = $&inv_1_rise_2ns_ps"
meas tran d_inv_1_fall_2ns_fifth trig v(inv_1_f2ns_s2) val=1.2 rise=3 targ v(inv_1_f2ns_s3) val=1.2 fall=3
let inv_1_fall_2ns_fifth_ps = d_inv_1_fall_2ns_fifth * 1e12
echo "inv_1_fall_2ns_fifth_ps = $&inv_1_fall_2ns_fifth_ps"
let inv_1_f2ns_passed = 1
end
end
end
if inv_1_r10ns_passed and inv_1_f10ns_passed and inv_1_r2ns_passed and inv_1_f2ns_passed
let inv_1_rise = max(max(max(max(d_inv_1_rise_dc, d_inv_1_rise_10ns_fifth), d_inv_1_rise_10ns), d_inv_1_rise_2ns_fifth), d_inv_1_rise_2ns)
let inv_1_rise_ps = inv_1_rise * 1e12
echo "inv_1_rise_ps = $&inv_1_rise_ps"
let inv_1_fall = max(max(max(max(d_inv_1_fall_10ns, d_inv_1_fall_dc), d_inv_1_fall_10ns_fifth), d_inv_1_fall_2ns), d_inv_1_fall_2ns_fifth)
let inv_1_fall_ps = inv_1_fall * 1e12
echo "inv_1_fall_ps = $&inv_1_fall_ps"
let inv_1_imbalance = 100 * abs(inv_1_rise - inv_1_fall) / min(inv_1_rise, inv_1_fall)
echo "inv_1_imbalance_pct = $&inv_1_imbalance"
end
.endc
.end
