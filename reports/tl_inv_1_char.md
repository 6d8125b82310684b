# tl_inv_1 characterisation

tl_inv_1 is characterised in static mode (PHI 1.8 V, PHIB and VGND 0 V) on the netlist that `signoff extract`
writes from its layout, at tt (25 C) and ss (100 C). Each of the 49 points of an arc is a transient of its own
that starts from the DC operating point of its first input vector, with a straight 0 to 1.8 V input ramp and a
5 ps maximum step. Delays run from 50% to 50% of 1.8 V and slews from 50% to 80%.

The sections up to "Time" describe the first tables, measured from 0 V inputs and timed at 0.9 V. The section
"Inputs between 0.6 and 1.8 V, timed at 1.2 V" gives the tables of the block-timing revision of specification
6.2, which replace them.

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

## Inputs between 0.6 and 1.8 V, timed at 1.2 V

The revised specification 6.2 drives every input between 0.6 and 1.8 V, the levels of a Tolas output in a
block, and times inputs and outputs at 1.2 V. An input edge is a straight ramp between the levels that lasts the
slew divided by 0.3, side inputs are held at 0.6 or 1.8 V, and output slews still run from 0.9 to 1.44 V. The
Liberty files, the specify blocks and the derates were written by `make lib-update` at commit 509bb63, and the
figures below come from that run, from `signoff run signoff/tolas.toml` on the same tree, and from
`signoff sim signoff/tolas.toml static --corner tt` (and `--corner ss`).

| corner | input slew (ns) | load (fF) | rise delay | rise slew | fall delay | fall slew |
|---|---|---|---|---|---|---|
| tt | 0.01 | 0.5 | 103.4 | 47.8 | 36.0 | 34.1 |
| tt | 0.04 | 4 | 218.0 | 100.6 | 109.1 | 75.2 |
| tt | 0.16 | 16 | 613.9 | 283.7 | 384.8 | 209.6 |
| tt | 0.64 | 64 | 2164.8 | 1017.8 | 1486.1 | 746.7 |
| ss | 0.01 | 0.5 | 104.4 | 47.1 | 40.9 | 40.7 |
| ss | 0.04 | 4 | 213.8 | 96.9 | 119.2 | 89.2 |
| ss | 0.16 | 16 | 591.8 | 268.9 | 414.6 | 245.6 |
| ss | 0.64 | 64 | 2069.2 | 958.5 | 1593.6 | 870.0 |

The rise is now the slow edge. An input low of 0.6 V keeps the pull-down partly on against the pull-up, so the
rise at 4 fF takes 2.9 times its 0 V table figure (218.0 against 75.4 ps), while the fall, timed at 1.2 V on
the way down, is faster than before. Input capacitance over the 1.2 V swing is 3.89 fF on a rising input and
4.39 fF on a falling one at tt. Leakage with A at 0.6 V is 0.630 nW at tt and 4.05 nW at ss, against 0.010 and
0.027 nW from a 0 V input, and with A at 1.8 V it is unchanged (0.256 and 2.56 nW).

signoff's arcs check simulated the tables again with the same levels and passed 58 of 58 items at tt and ss.
Its saved decks show the input ramp that the characteriser writes, and a probe with input_threshold_pct at
66.67 showed that signoff then times an input at 1.4 V, two thirds of its swing, so the Liberty keeps 50% on
inputs and 66.67% on outputs. tests/char.test times one rise and one fall (80 ps, 16 fF, tt) against a deck
whose input edges are drawn by hand and whose crossings are read from its waveform: 529.30 against 529.36 ps
for the rise delay and 287.68 against 287.84 ps for the fall.

### Derates

The chains now run every edge three times, from the DC state and 2 ns and 10 ns after the opposite edge, with
the chain input a 0.6 to 1.8 V ramp of 40 ps slew. The ratios of all runs give these factors, by output edge:

| cell | output edge | late tt | early tt | late ss | early ss |
|---|---|---|---|---|---|
| tl_inv_1 | rise | 1.13 | 0.64 | 1.06 | 0.64 |
| tl_inv_1 | fall | 0.93 | 0.71 | 0.93 | 0.72 |
| tl_nand2_1 | rise | 1.07 | 0.68 | 1.04 | 0.67 |
| tl_nand2_1 | fall | 0.96 | 0.36 | 0.95 | 0.39 |

The largest ratio of tl_inv_1's rise, 1.122 at tt, is the sixth stage of the fanout-1 chain from the DC state,
and its least, 0.641, the first stage of the fanout-4 chain 2 ns after a fall. Every late derate lies below 2.0,
and OpenSTA reads both files without a warning (tests/chain.test). The falls have late derates below 1, so their
tables are pessimistic in every run.

### Paths that were not fitted

Every whole path of the unfitted chains is bounded in every run at both corners. The late-derated delay lies
1.7% to 62.6% above ngspice and the early-derated delay 1.8% to 61.6% below it. The least late margin is the
single tl_nand2_1 stage on B from the DC state at ss, and the largest the single tl_nand2_1 stage on A falling 2 ns
after a rise at tt. One stage misses at each corner. The first B stage of the tl_nand2_1 chain that takes A and
B in turn rises from the DC state in 339.7 ps at tt against 332.8 ps late-derated (2.0% short), and in 333.0
against 325.9 ps at ss (2.1% short). Both are listed on signoff/pending.

The 6.3 chain of tl_inv_1 (tl_inv_1/A/chain63), whose stage 3 the static bench times, reads at tt:

| stage 3 | DC | 2 ns after | 10 ns after | late-derated OpenSTA | early-derated OpenSTA |
|---|---|---|---|---|---|
| rise (ps) | 740.3 | 549.1 | 612.2 | 767.0 | 434.4 |
| fall (ps) | 501.2 | 486.4 | 504.1 | 505.8 | 386.2 |

Its chain input is the 0.6 to 1.8 V ramp of the derate chains, while static.sp drives stage 1 from an ideal 0
to 1.8 V ramp of 50 ps. There stage 3 rises in 715.0, 509.3 and 587.7 ps and falls in 501.5, 496.1 and
503.5 ps (DC, 2 ns, 10 ns), so the worst rise and fall are 42.0% apart against the 10% of row
inv_1_rise_fall, a listed miss. At ss they read 698.1, 500.9 and 591.0 ps and 507.7, 506.2 and 515.7 ps
(35.4%).


### Time

`bash .ci/run` on a clean clone at commit 509bb63, on two cores (`taskset -c 0,1`) with an empty HOME, took
375 s. The chain decks run three times as many transients as before, so the rest of `make` grew the most.

| stage of `.ci/run` on two cores | time |
|---|---|
| set-up and views | 6 s |
| characterisation (`make lib`) | 22 s |
| the rest of `make` (50 chain decks of six runs, fit and check, the routed block, its merge, SDF) | 218 s |
| tests and sign-off (`make test`) | 129 s |
