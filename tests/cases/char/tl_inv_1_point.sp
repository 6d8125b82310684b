* tl_inv_1 at one table point (slew 80 ps, 16 fF), with each input edge drawn by hand
@HEADER@
.include @NETLIST@

* static mode
vphi phi 0 1.8
vphib phib 0 0
vvgnd vgnd 0 0

* A of the rise falls from 1.8 to 0.6 V in 266.7 ps, so it crosses 1.2 and 0.84 V 80 ps apart
var ar 0 pwl(0 1.8 300p 1.8 566.667p 0.6 1 0.6)
xr ar yr phi phib vgnd tl_inv_1
cr yr 0 16f

* A of the fall rises from 0.6 to 1.8 V in the same time
vaf af 0 pwl(0 0.6 300p 0.6 566.667p 1.8 1 1.8)
xf af yf phi phib vgnd tl_inv_1
cf yf 0 16f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1
set wr_singlescale
tran 1p 5n 0 1p
wrdata point.txt v(ar) v(yr) v(af) v(yf)
quit
.endc
.end
