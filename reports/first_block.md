# First routed block

The first block, tl_chain, holds four chains of eight tl_inv_1 between the inputs a[3:0] and the outputs y[3:0]
(flow/chain/). It is placed and routed by flow/flow.tcl on eight rows of 80 tolas sites (core 36.80 by 32.64 um,
lower edge at 8.16 um) and merged into GDS by magic/merge.tcl. Every figure below comes from commit 9b6cc94 and
these commands, run in a clean clone on two cores (`taskset -c 0,1`):

    HOME=$(mktemp -d) CI=true bash .ci/run        # make -j2 (views and block), then make test
    signoff run signoff/tolas.toml --only routed,faults -v

## Instances

| master | instances | area (um2) |
|---|---|---|
| tl_inv_1 | 32 | 360.35 |
| tl_tap_1 | 26 (16 end caps, 10 taps) | 48.80 |
| tl_fill_1 | 422 | 792.01 |
| all | 480 | 1201.15 |

Logic fills 30% of the core (IFP-0104), and fill takes the rest.

## Taps

check/tapgap.tcl read build/block/chain/chain.def and passed. Every row starts with a tl_tap_1 at its origin.

| row | y (um) | taps | largest gap (um) |
|---|---|---|---|
| ROW_0 | 8.16 | 4 | 12.88 |
| ROW_1 | 12.24 | 3 | 25.76 |
| ROW_2 | 16.32 | 3 | 23.46 |
| ROW_3 | 20.40 | 3 | 25.76 |
| ROW_4 | 24.48 | 3 | 23.46 |
| ROW_5 | 28.56 | 3 | 25.76 |
| ROW_6 | 32.64 | 3 | 23.46 |
| ROW_7 | 36.72 | 4 | 12.88 |

## Power grid

PHI and PHIB have met1 followpins and met4 straps 1.60 um wide at an 18.40 um pitch. VGND has met1 stripes
0.26 um wide on the rows' VGND tracks at 2.21 and 5.95 um above each pair of rows, over the full row length, and
a met4 strap between the clock straps. After fill, global_connect ran again and all 1440 supply pins were on their
nets. check_power_grid reported all shapes connected on PHI, PHIB and VGND (PSM-0040).

## Routing

The detailed router finished its first iteration with no violation, so no further iteration ran.

| iteration | violations |
|---|---|
| 0 | 0 |

## Sign-off

signoff's routed check passed 6 of 6 items:

| item | result |
|---|---|
| uses/tl_fill_1, uses/tl_inv_1, uses/tl_tap_1 | as now drawn |
| lvs | 128 devices match |
| drc/Magic | no violation |
| drc/KLayout | no violation |

signoff notes that the block's timing, antennas and density are not checked by this item. The faults check caught
tl_inv_1_d2_cut in logic:tl_inv_1/tt/verilog/Y (12 of 24 steps differ, Y at 2.063 V where the model says 0).

## Times

| stage | time on two cores |
|---|---|
| flow.tcl, all steps (route 1.4 s of it) | 1.5 s |
| make of the DEF, with the tap-gap check | 1.9 s |
| magic/merge.tcl | 0.9 s |
| signoff run --only routed | 8.2 s |
| .ci/run in all | 77 s (set-up 5 s, views and block 5 s, tests and sign-off 67 s) |

## Since then

At commit 82c0642 stages 3 and 6 of each chain are tl_nand2_1 gates that also take the neighbouring chain's
net (8 NAND gates and 24 inverters, 405.39 um2 of logic, 34% of the core). The same flow routed it, and
`signoff run signoff/tolas.toml` in the working tree at that commit passed the routed check with 7 of 7 items:
uses of tl_fill_1, tl_inv_1, tl_nand2_1 and tl_tap_1 as now drawn, LVS with 144 devices matching, and no
violation in Magic or KLayout (456 routed instances). The worst slack at tt with the derates is 7.08 ns
(flow.log).

At commit 7f6a698 tl_inv_1 is nine sites wide and tl_nand2_1 thirteen. The same die then holds 405.39 um2 of
inverters and 195.19 um2 of NAND gates, 50% of the core, with 294 fill cells and 26 taps (352 instances). The
flow routed it with no violation, and `signoff run signoff/tolas.toml` in the working tree of that commit passed
the routed check with 7 of 7 items (LVS with 144 devices matching, no violation in Magic or KLayout). The wires
come from OpenRCX, and the worst slack at tt with the derates is 8.19 ns (flow.log).

## Longest routed path against ngspice

With the resized cells of commit 7f6a698 (tl_inv_1 at 9 sites, tl_nand2_1 at 13), OpenSTA's longest path through
the routed block runs from a[0] to y[0] along chain 0, through eight inverting stages, so a rising a[0] gives a
rising y[0]. It enters c0_s3 on A and c0_s6 on B. Before the resizing it ran from a[1] and left chain 1 on the B
input of c0_s3.

| stage | instance | input pin | cell |
|---|---|---|---|
| 1 to 3 | c0_s0, c0_s1, c0_s2 | A | tl_inv_1 |
| 4 | c0_s3 | A | tl_nand2_1 |
| 5, 6 | c0_s4, c0_s5 | A | tl_inv_1 |
| 7 | c0_s6 | B | tl_nand2_1 |
| 8 | c0_s7 | A | tl_inv_1 |

To time this path in ngspice and check it against OpenSTA on the same SPEF, run:

    make -j2 path

flow/path.tcl writes one deck a corner in build/block/chain/path/CORNER/, make runs ngspice once per deck, and
OpenSTA times the path on build/block/chain/chain.spef with the block flow's own procedures (the corner's
Liberty, the constraints and derates, the arnoldi delay calculator). The check then prints every figure and
writes build/block/chain/path/paths.md. It fails when the late-derated delay is below ngspice's slowest run of
an input edge or the early-derated delay is above its fastest run, and when OpenSTA's longest path of the block
no longer runs along these pins. The target depends on the routed block, so make reroutes the block first when
the flow is newer than chain.def.

### Deck

The deck holds the whole block at the corner. Each of the 32 logic instances is its extracted netlist from
`signoff extract`, and the 36 nets are their SPEF networks, 83 ground caps and 51 resistors in all at commit
7f6a698. Each nonzero coupling cap sits between the nodes of its two nets once, although the SPEF lists it under
both nets, and couplings of 0 F are left out. Instance pins in the SPEF become the instance's ports. Each output
y[i] drives one extracted tl_inv_1, which the constraints' 4 fF load stands for. PHI is at 1.8 V, and PHIB and VGND are at 0 V.

a[0] is driven by a straight ramp from 0.6 to 1.8 V over 133 ps, the levels of signoff/tolas.toml. It crosses
50 and 80% of its swing 40 ps apart, which is how the Liberty's slew thresholds read the constraints' 40 ps
input transition. The delay runs from a[0] at 1.2 V to y[0] at 66.67% of PHI (1.20 V). Each input edge runs
from the DC state and 2 ns and 10 ns after the opposite edge, as in the chain decks. Each stage is timed as well,
from its input pin to the next stage's input pin.

The other inputs are held so that the side input of each NAND on the path is steady and non-controlling.

| input | level | effect |
|---|---|---|
| a[1] | 0.6 V | n1[3] is high on c0_s3/B |
| a[2] | 1.8 V | n2[3] is low, so c1_s3 holds n1[4] high and n1[6] on c0_s6/A stays high |
| a[3] | 0.6 V | does not reach y[0] |

flow/path.tcl evaluates the block's logic for each state of the other inputs and takes the first that holds every
side input. With a[2] low, c1_s3 drives n1[6] low, and c0_s6 then holds y[0]'s driver whatever a[0] does.

### Results

The figures below come from commit 7f6a698, from `make -j8` in the working tree of that commit, with the block that
the same run routed (chain.spef written by OpenRCX). Every bound holds.

| corner | a[0] edge | ngspice, DC (ns) | ngspice, 2 ns (ns) | ngspice, 10 ns (ns) | OpenSTA underated (ns) | OpenSTA late (ns) | OpenSTA early (ns) | late pessimism | early pessimism |
|---|---|---|---|---|---|---|---|---|---|
| tt | rise | 1.3495 | 1.3956 | 1.4357 | 1.7691 | 1.7991 | 0.8794 | 25.3% | 34.8% |
| tt | fall | 1.4110 | 1.5198 | 1.5653 | 1.7913 | 1.8090 | 0.8669 | 15.6% | 38.6% |
| ss | rise | 1.3918 | 1.5514 | 1.6036 | 1.8805 | 1.8677 | 1.0287 | 16.5% | 26.1% |
| ss | fall | 1.5290 | 1.7596 | 1.8168 | 1.9995 | 1.9734 | 1.0628 | 8.6% | 30.5% |

The late pessimism is the late-derated delay over ngspice's slowest run, less one. The early pessimism is one
less the early-derated delay over ngspice's fastest run. Here the run 10 ns after the opposite edge is the
slowest and the run from the DC state the fastest, the other way round from the path before the resizing, whose
DC run was the slowest. The slowest runs are 0.8 to 1.0 ns shorter than the path before (2.4051 ns rising at tt, in the clean-clone
run of commit 4645a28).

Single stages are not bounded as the whole path is. Each stage record in ngspice.log runs from a stage's input
pin to the next one's, and OpenSTA's stage is the difference of its arrival times at the same pins. Four stages,
all falling tl_inv_1 outputs, are slower at their slowest run than late-derated in OpenSTA (late derate 0.93 at
tt and 0.92 at ss):

| corner | a[0] edge | stage | ngspice, slowest run (ns) | OpenSTA late (ns) | shortfall |
|---|---|---|---|---|---|
| tt | fall | c0_s5 | 0.2610 | 0.2455 | 6.3% |
| ss | rise | c0_s2 | 0.2159 | 0.2119 | 1.9% |
| ss | fall | c0_s1 | 0.1302 | 0.1291 | 0.9% |
| ss | fall | c0_s5 | 0.3501 | 0.3028 | 15.6% |

The check judges only the path from a[0] to y[0], and paths.md lists the stages of the slowest path run. The
stages are listed on signoff/pending (brief:path:stages).

The SPEF gives net n0[6], between c0_s5 and c0_s6, its total wire cap, and the deck's capacitors on the nodes
that its resistors join to c0_s5/Y add up to the same within 1% (tests/path.test).

### Times

| step | time |
|---|---|
| flow/path.tcl deck, one corner | 0.1 s |
| ngspice, one deck on one core | 24 s |
| OpenSTA in openroad, one corner | 0.25 s |
| check of both corners | 0.07 s |
| make -j2 path, both corners on two cores | 21 to 25 s |
| tests/path.test, 35 tests | 0.25 s |

## With tl_xor2_1

Stage 7 of each chain is now a tl_xor2_1 of the chain's own net and the next chain's (c0_s7 takes n0[7] and
n1[7], and c3_s7 takes n3[7] and n0[7]), in place of the last inverter. The die grew by a pair of rows to 47.84
by 57.12 um, with a core of 80 sites by 10 rows, so that the 202.69 um2 of XOR gates fit. The block then holds
20 tl_inv_1, 8 tl_nand2_1 and 4 tl_xor2_1 (796 um2 of logic and taps, 53% of the core), 376 fill cells and 32 taps
(440 instances). The flow routed it in 1.1 s with 531 um of wire and 154 vias and no violation, and the worst
slack at tt with the derates is 7.29 ns. `signoff run signoff/tolas.toml` passed the routed check with 8 of 8
items: uses of the five cells as now drawn, LVS with 184 devices matching, and no violation in Magic or KLayout.

OpenSTA's longest path now runs from a[3] to y[2]. It leaves chain 3 on the B input of c2_s3 and ends in the XOR
c2_s7, which it enters on A while B holds n3[7] steady, so that stage passes its input edge and the path's other
seven stages invert. A rising a[3] therefore gives a falling y[2].

| stage | instance | input pin | cell |
|---|---|---|---|
| 1 to 3 | c3_s0, c3_s1, c3_s2 | A | tl_inv_1 |
| 4 | c2_s3 | B | tl_nand2_1 |
| 5, 6 | c2_s4, c2_s5 | A | tl_inv_1 |
| 7 | c2_s6 | B | tl_nand2_1 |
| 8 | c2_s7 | A | tl_xor2_1 |

flow/path.tcl takes the sense of each stage from the block's logic, so the deck times c2_s7's output on the same
edge as its input, and OpenSTA's reports are asked for the matching output edge. With a[2] low, a[1] low and a[0]
high, n2[3] is high on c2_s3/A, n0[3] is low so that c3_s3 holds n3[6] high on c2_s6/A, and n3[7] is then low on
c2_s7/B, where the XOR's A passes unchanged. With a[2] high c2_s3 holds its output. The deck holds the 32
extracted cells, four tl_inv_1 loads, 138 capacitors and 60 resistors of the 36 SPEF nets.

| corner | a[3] edge | ngspice, DC (ns) | ngspice, 2 ns (ns) | ngspice, 10 ns (ns) | OpenSTA underated (ns) | OpenSTA late (ns) | OpenSTA early (ns) | late pessimism | early pessimism |
|---|---|---|---|---|---|---|---|---|---|
| tt | rise | 1.8976 | 1.9366 | 1.9963 | 2.4674 | 2.6177 | 0.9549 | 31.1% | 49.7% |
| tt | fall | 1.9226 | 1.8816 | 1.9745 | 2.5219 | 2.7121 | 1.1250 | 37.4% | 40.2% |
| ss | rise | 1.9877 | 2.1637 | 2.2353 | 2.6642 | 2.7609 | 1.2082 | 23.5% | 39.2% |
| ss | fall | 1.9540 | 2.0666 | 2.1770 | 2.5978 | 2.7306 | 1.2881 | 25.4% | 34.1% |

Every bound holds, and so does every single stage: no stage of this path runs slower in ngspice than
late-derated in OpenSTA at either corner. The XOR stage carries most of the pessimism. At tt it takes 0.58 ns
rising and 0.55 ns falling in ngspice at its slowest run, against 0.82 ns underated and 0.97 ns late-derated in
OpenSTA. OpenSTA hands c2_s6's output slew of about 0.23 ns to c2_s7's input as a ramp 1.5 times slower than
that edge (see the README's Timing views), and the XOR's delay grows by about as much as its input slew: the
tt fall table from A with B low reads 0.572 ns at a 0.16 ns slew and 0.734 ns at 0.32 ns, into 0.5 fF. The path from a[0], with
the stage misses listed above, is no longer timed.

These figures come from `make -j8 path` in the working tree that became commit 5babc4a, with the block that the
same tree routed. The clean-clone CI run of that commit on two cores read the same figures.

## On resistive netlists, with edge trains

The cells of the path deck are their resistive extractions, and a[3] is driven by trains of five edges from the
DC state, one of each polarity at 10 ns and at the path's own dense spacing: the deck runs 1, 2 and 4 ns in turn
and keeps the first that every stage passes, 2 ns at both corners (the 1 ns trains swallow an edge). Each input
edge then has ten runs, and the check takes the slowest and the fastest. The path and its side inputs are those
of the previous section. These figures come from `make -j5 block sdf path` at commit d20a6fc, with the Liberty
and derates in lib/ at that commit.

| corner | a[3] edge | slowest run (ns) | fastest run (ns) | OpenSTA underated (ns) | OpenSTA late (ns) | OpenSTA early (ns) | late pessimism | early pessimism |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 2.7494 (2ns/5) | 2.0588 (2ns/1) | 2.6482 | 4.2697 | 1.0174 | 55.3% | 50.6% |
| tt | fall | 2.6575 (2ns/3) | 2.0424 (2ns/2) | 2.7230 | 4.0972 | 1.1445 | 54.2% | 44.0% |
| ss | rise | 2.9865 (2ns/5) | 2.1402 (2ns/1) | 2.8315 | 4.3376 | 0.9162 | 45.2% | 57.2% |
| ss | fall | 2.8174 (2ns/3) | 2.1120 (2ns/1) | 2.7807 | 4.0097 | 0.8560 | 42.3% | 59.5% |

The runs from the DC state match those of the previous section within 0.2 ns: the resistive cells are a little
slower. From the third edge of a train on, the path is about 0.6 ns slower, and the slowest runs are those of the
2 ns trains. The late derates grew with the trains (the falls of tl_inv_1 from 0.93 to 1.80 at tt), so the late
pessimism grew with them. Every stage of the slowest run of each edge is bounded by its late-derated delay.
