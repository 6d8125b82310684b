* Three tl_inv_1 in a row at fanout 1, a 2 ns train and two lone runs, written by hand for tests/train.test
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @COMBINED@/continuous/parameters_fet_tt.spice
.include @COMBINED@/continuous/parameters_res_nom.spice
.include @COMBINED@/continuous/parameters_cap_nom.spice
.include @COMBINED@/continuous/models_global.spice
.include @COMBINED@/continuous/models_fet.spice
.include @COMBINED@/continuous/models_bjt.spice
.include @COMBINED@/continuous/models_diodes.spice
.include @COMBINED@/continuous/models_resistors.spice
.include @COMBINED@/continuous/models_capacitors.spice
.include @COMBINED@/corners/tt.spice
.include @COMBINED@/corners/tt/specialized_cells.spice
.include @COMBINED@/rescap/res_typical__cap_typical.spice
.include @COMBINED@/rescap/res_typical__cap_typical__lin.spice
.temp 25
.include @NETLIST@

* static mode
vphi phi 0 1.8
vphib phib 0 0
vvgnd vgnd 0 0

* first, second and third inverter; the third drives a fourth as its load
va a 0 pwl(0 0.6 1 0.6)
x1 a b phi phib vgnd tl_inv_1
x2 b c phi phib vgnd tl_inv_1
x3 c d phi phib vgnd tl_inv_1
x4 d e phi phib vgnd tl_inv_1

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set num_threads=1

* Train of five edges 2 ns apart, rising first: 0.6 to 1.8 V in 133.33 ps (40 ps from 1.2 to 1.56 V)
alter @va[pwl] = [ 0 0.6 0.1n 0.6 0.23333n 1.8 2.1n 1.8 2.23333n 0.6 4.1n 0.6 4.23333n 1.8 6.1n 1.8 6.23333n 0.6 8.1n 0.6 8.23333n 1.8 1 1.8 ]
tran 10p 14n 0 10p

* The third inverter's input c rises on edges 1, 3 and 5 of a; its output d falls. The fifth edge is the third
* rise of c and the third fall of d, each at 1.2 V (d at two thirds of 1.8 V).
meas tran hand_fifth trig v(c) val=1.20006 rise=3 targ v(d) val=1.20006 fall=3
meas tran hand_second trig v(c) val=1.20006 fall=1 targ v(d) val=1.20006 rise=1
echo "hand fifth=$&hand_fifth second=$&hand_second"
destroy all

* A lone rising edge of a from the DC state
alter @va[pwl] = [ 0 0.6 0.1n 0.6 0.23333n 1.8 1 1.8 ]
tran 10p 6n 0 10p
meas tran lone_rise trig v(c) val=1.20006 rise=1 targ v(d) val=1.20006 fall=1
echo "lone rise=$&lone_rise"
destroy all

* A falling edge of a from the DC state and a rising edge 2 ns later; c falls, then rises
alter @va[pwl] = [ 0 1.8 0.1n 1.8 0.23333n 0.6 2.1n 0.6 2.23333n 1.8 1 1.8 ]
tran 10p 8n 0 10p
meas tran lone_fall_rise trig v(c) val=1.20006 rise=1 targ v(d) val=1.20006 fall=1
echo "lone fall_rise=$&lone_fall_rise"
destroy all
quit
.endc
.end
