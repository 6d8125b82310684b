# tl_inv_1 characterisation

tl_inv_1 is characterised in static mode (PHI 1.8 V, PHIB and VGND 0 V) on the netlist that `signoff extract`
writes from its layout, at tt (25 C) and ss (100 C). Each of the 49 points of an arc is a transient of its own
that starts from the DC operating point of its first input vector, with a straight 0 to 1.8 V input ramp and a
5 ps maximum step. Delays run from 50% to 50% of 1.8 V and slews from 50% to 80%.

The Liberty files were written by `make lib` at commit 31112c8 and rebuilt unchanged at commit 33d3a31. The
derates, the chain ratios and the path figures come from `make derate` at commit 33d3a31, and the OpenSTA
lookups from `sta` 3.1.0 with the committed Liberty and derates. The times are those of `bash .ci/run` on a
clean clone at commit 33d3a31, run on two cores (`taskset -c 0,1`) with an empty HOME.

## Tables

Liberty delays and slews at four grid points (ps). The second row of each corner is the point that the specify
delays take.

| corner | input slew (ns) | load (fF) | rise delay | rise slew | fall delay | fall slew |
|---|---|---|---|---|---|---|
| tt | 0.01 | 0.5 | 33.1 | 16.4 | 47.0 | 27.6 |
| tt | 0.04 | 4 | 75.4 | 34.3 | 145.9 | 74.5 |
| tt | 0.16 | 16 | 224.2 | 99.8 | 518.6 | 209.6 |
| tt | 0.64 | 64 | 792.5 | 376.5 | 2009.6 | 746.7 |
| ss | 0.01 | 0.5 | 35.7 | 19.0 | 52.6 | 31.5 |
| ss | 0.04 | 4 | 77.5 | 38.4 | 160.6 | 87.9 |
| ss | 0.16 | 16 | 225.0 | 109.3 | 567.1 | 245.6 |
| ss | 0.64 | 64 | 784.5 | 408.3 | 2192.8 | 870.0 |

The fall is the slow edge at large loads, because the pull-down discharges the load through D2, which drops a
threshold, and a Tolas low never reaches 0 V. Input capacitance is 3.62 fF on a rising input and 4.01 fF on a
falling one at tt. Leakage is 0.010 nW with A = 0 and 0.256 nW with A = 1 at tt, and 0.027 and 2.56 nW at ss.

signoff's arcs check simulated each table again at one grid point and at its sharp bends, and every delay, slew,
capacitance, leakage and energy agreed (24 of 24 items at tt and ss). Its rise and fall energy at 10 ps and
0.5 fF was 9.82 fJ at tt against 9.89 fJ in the tables.

Internal energy follows specification 6.2: the supply energy of the edge, less leakage and, on a rising output,
less C Vdd^2. The rise charges the load from the low (0.25 V at tt), not from 0 V, so it draws C Vdd (Vdd -
0.25 V) and its internal energy is negative above about 30 fF (-0.016 pJ at 64 fF). The fall energy is slightly
negative too (about -2 fJ). That matches the charge that the rising input and the falling output move across
their capacitance to PHI, about 1 fF in the extracted netlist, but this was estimated by hand and not simulated
apart.

## Against the 6.3 fixture

The sizing report (reports/tl_inv_1_sizing.md, commit 47ba54d) measured the extracted cell in the 6.3 fixture:
an ideal 50 ps ramp drives a tl_inv_1, which drives the cell, which drives four tl_inv_1. The Liberty figures
below are OpenSTA's delays for the same netlist with a 15 ps input slew (the 50% to 80% part of the ramp).

| figure (ps) | probe tt | Liberty tt | derated tt | probe ss | Liberty ss | derated ss |
|---|---|---|---|---|---|---|
| cell rise, ideal 0 V input | 94.6 | 102.7 | | 100.3 | 109.2 | |
| cell fall, ideal 1.8 V input | 293.7 | 329.0 | | 356.3 | 381.4 | |
| cell rise, tl_inv_1 driver, settled start | 334.7 | 152.1 | 336.2 | 317.2 | 166.1 | 318.8 |
| cell fall, tl_inv_1 driver | 334.6 | 349.9 | 878.4 | 405.0 | 406.1 | 869.0 |

From an ideal input the tables lie within 12% of the probe, the rest being the loads: Liberty takes each load as
its charge over the swing, 3.6 to 4.0 fF, while the real inputs draw their Miller charge over a slower edge.
With a tl_inv_1 driver the rise takes more than twice as long as the table says, because the driver's low stalls
near 0.63 V and keeps the pull-down partly on. This is the case that the derates cover.

The chain deck `fixture63` repeats this fixture (fanout 1, then fanout 4) as a second simulation. It gave the
same settled rise, 334.7 ps at tt and 317.2 ps at ss. Its fall, 355.6 ps at tt, starts from the DC state, while
the probe's fall follows a rise by 5 ns, so the two are not the same case.

## Chain ratios and derates

The chains run in ngspice from an ideal 40 ps input, once rising and once falling, each from the DC state, and
OpenSTA times the same netlists with the Liberty and the same input slew. The ratio is the ngspice delay of a
stage over OpenSTA's. The table gives the largest ratio of each output edge over stages 2 to 6. The first stage
is driven by the ideal ramp, and its ratio lies between 0.93 and 0.98.

| chain (fanout of each stage) | tt rise | tt fall | ss rise | ss fall |
|---|---|---|---|---|
| fanout1 (1 1 1 1 1 1) | 1.780 | 1.953 | 1.564 | 1.708 |
| fanout4 (4 4 4 4 4 4) | 1.759 | 1.861 | 1.533 | 1.647 |
| fanout14 (1 4 1 4 1 4) | 2.205 | 2.504 | 1.915 | 2.134 |
| fanout41 (4 1 4 1 4 1) | 2.191 | 2.487 | 1.877 | 2.124 |
| derate | 2.21 | 2.51 | 1.92 | 2.14 |

A stage driven by a lighter-loaded stage is the worst case: the tables give the driver a fast edge, while in
ngspice its low stalls and its rise starts from there. Uniform chains alone gave 1.79 and 1.96 at tt, and left
the fanout-4 stage of the 6.3 fixture 19% optimistic (272 ps derated against 335 ps), so the alternating chains
joined the fit. The rise derate goes under `-fall` and the fall derate under `-rise`, because OpenSTA applies
these flags by the arc's input edge; tests/chain.test shows that a late `-rise` derate of 2 doubles exactly the
falling outputs.

The early (hold) derate of each edge is the least ratio, rounded down and never above 1. Only the first stage,
driven by the ideal ramp as a block's input port may be, is faster than its table, by up to 6.8%, so both early
derates are 0.93 at tt and ss. Unfitted paths are checked against the late derates only.

The derates exceed 2.0 at tt and ss, so OpenSTA prints warning 469 when it reads them. It applies them as
written: the derated SDF of the chain block holds each table delay times 2.21 or 2.51 at tt.

## Paths that were not fitted

Each path starts at an ideal 40 ps input. Pessimism is the derated OpenSTA delay over ngspice's, less 1.

| path | tt input rise | tt input fall | ss input rise | ss input fall |
|---|---|---|---|---|
| single stage | +170.7% | +129.0% | +130.4% | +99.5% |
| five stages, fanout 1 | +45.9% | +52.2% | +39.7% | +43.6% |
| three stages, the last at fanout 4 | +84.8% | +48.8% | +68.5% | +39.5% |
| the 6.3 fixture | +47.9% | +143.7% | +40.5% | +104.3% |

Every path is pessimistic. Stage by stage, two stages miss by a hair: the fanout-4 third stage of the
three-stage path rises in 335.9 ps at tt against 335.6 ps derated (ratio 2.212 against the derate of 2.21), and
at ss its ratio exceeds 1.92 by less than 0.02%. Both are listed on signoff/pending. The single stage is the
most pessimistic, because its ideal input makes it faster than its table while it still takes the full derate.

A single factor for each cell and edge cannot follow the spread of the ratios (0.93 to 2.50 at tt), so derated
timing is 25% to 170% pessimistic stage by stage. Tables measured with a Tolas driver's waveform would track
block timing far more closely, but specification 6.2 defines the tables with inputs from 0 V.

## Time

| stage of `.ci/run` on two cores | time |
|---|---|
| characterisation (`make lib`: extraction, 6 decks of 49 or 4 points, Liberty) | 13 s |
| the rest of `make` (16 chain decks, fit and check, the routed block, its merge, SDF at tt and ss) | 28 s |
| tests and sign-off (`make test`) | 94 s |
| all of `.ci/run` | 144 s |

ngspice links libgomp, whose spinning threads slowed two decks that share two cores by 30 to 70 times (368 s for
`make lib` in a CI run at commit f809f62). Every ngspice run of the Makefile sets OMP_WAIT_POLICY=passive.
