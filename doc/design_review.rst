Design review
=============

This table follows every finding of the design review of the Tolas plan (R1 to R11), the cases of the second
review (Q1, Q2), what the tl_inv_1 probe found (P1), the review of the flow and timing revision (F1 to F3, T1
to T4), what characterisation found (C1 to C4), the review of the block-timing revision (L1 to L4), and what
the wiring of the routed block showed (W1 to W3), what tl_xor2_1 showed (X1 to X5), and the review of the timing
revision for resistance and activity (A1, A2) with what the derate bound bench showed (A3). Each row gives the failing case, its severity, the fix or
the reason there is none, and the test or run that covers it. A cover that belongs to a later step of the order
of work is named and marked as not built yet. The probe figures are those of the sizing report,
reports/tl_inv_1_sizing.md, the block figures those of reports/first_block.md, and the timing figures those of
reports/tl_inv_1_char.md. Each names the commands and the commit.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R1
     - serious
     - The XOR's AOI stage charges through two 0.42 um pfets in series and reads 0.96 to 1.21 V for a 1 at
       100 MHz, against 1.62 V. The NOR2 high reads 1.58 V at ss.
     - Every stage is sized before it is drawn, on the 7.1 bench at 100 MHz and ss and on the 6.3 fixture.
       tl_inv_1 and tl_nand2_1 were sized this way, and so was tl_xor2_1: its NOR2 takes 0.84 um series pull-ups
       and its AOI21 1.26 um pull-ups, as wide as one finger in the p row. The AOI21's unsymmetrical low at ss,
       not its high, bound the widths (reports/tl_xor2_1_sizing.md).
     - tests/cases/tl_inv_1_probe.sp for tl_inv_1 (extracted at 100 MHz: highs 1.79 and 1.75 V at tt and ss).
       The tl_xor2_1 sizing runner, tests/cases/sizing/xor_chain.tcl (extracted at 100 MHz and ss: highs 1.729
       and 1.720 V, lows 0.588 and 0.661 V in the two clock sets). Rows CELL_sym_high and CELL_unsym_high: the
       swing benches are not built yet.
   * - R2
     - serious
     - The row of 7.2 and the adder's carry chain do not settle at 100 MHz, because a change needs four stages
       inside two PHI crests.
     - The specification makes cascades binding at 10 MHz and stretch rows at 100 MHz. The energy study will
       print the error count beside every energy.
     - Rows row_sym_* and rca_*_errors and their stretch rows: the row bench and the adder are not built yet.
   * - R3
     - serious
     - In the 6.3 fixture a 0.42 um pull-up rises three times slower than the fall, because the driver's low keeps
       the pull-down partly on.
     - tl_inv_1 was sized on the first 6.3 fixture, first on the schematic and then on its extracted netlist, and
       was drawn with a 0.92 um pull-up, a 1.74 um pull-down and a 3.48 um D2. The sizing probe read 0.02% imbalance
       at tt from the settled state, but the signed-off bench read 6.32%. The revised 6.3 times the cell as stage 3
       of its own fanout-4 chain. The chain resizing (reports/tl_inv_1_sizing.md) drew it with a 0.92 um pull-up,
       a 0.42 um pull-down and a 10.44 um D2, which cut the chain sum from 1244 to 808 ps, and found no point that
       balances the edges and meets 7.1 at 100 MHz and ss. 7.1 binds, and 6.3 stays a listed miss.
     - Row inv_1_rise_fall in benches/static.sp. Before the block-timing revision its fixture read 334.7 ps rise
       and 355.8 ps fall at tt, 6.32%, met. The revised chain reads a worst rise of 715.0 ps (from the DC state)
       and a worst fall of 503.5 ps (10 ns after a rise) at tt, 42.0%. The resized cell reads 516.0 ps and
       258.8 ps, 99.4%, listed on signoff/pending. Row buf_2_rise_fall: tl_buf_2 is not drawn yet.
   * - R4
     - serious
     - The output low keeps decaying through D2, so a rise from the settled low is 48% slower than one 6 ns after
       the fall. A characteriser that starts each point after a pulse disagrees with signoff.
     - Specification 6.2 starts every arc from the settled DC state. char/char.tcl writes each table point as a
       transient of its own from the DC operating point of its first input vector, and reads leakage at the DC
       operating point of every input state.
     - signoff arcs simulates each table again from the DC state: 58 of 58 items pass at tt and ss with the revised
       thresholds. tests/char.test times a rise and a fall point of tl_inv_1 against a deck whose input edges are
       drawn by hand, with crossings read from its waveform (within 0.2 ps), and tests/chain.test reads one stage's
       delay again from its waveform at 1.2 V in all six runs.
   * - R5
     - serious
     - With levels on inputs, signoff drives inputs between 0.72 and 1.62 V in its arcs check too, so every arc
       would fail.
     - At first signoff/tolas.toml set levels on the output only and inputs swung from 0 to 1.8 V. The block-timing
       revision gives every input the levels 0.6 and 1.8 V of a Tolas output in a block, times inputs at the middle
       of their swing and outputs at two thirds of PHI (1.2 V at both), and the characteriser drives and times
       every point the same way (L1). The worst-level input case of 6.1 stays in the static rows.
     - signoff logic passes for tl_inv_1 and tl_nand2_1 at tt and ss with the input levels, and arcs passes 58 of
       58 items. benches/static.sp enters every input vector from every other one at the worst levels, with twelve
       ordered pairs for tl_nand2_1, and its rows are met: 0.499 and 1.799 V for tl_inv_1 and 0.485 and 1.799 V for
       tl_nand2_1 at tt (the lows 0.465 and 0.450 V at ss). tests/bench.test checks the pairs and the worst picked
       in both orders. The other cells' rows wait for their cells.
   * - R6
     - serious
     - tapcell leaves 25.76 um between taps and none at x = 0, and skips a tap master whose symmetry does not
       fit FS rows.
     - tl_tap_1 is one site with SYMMETRY X Y in its LEF. flow/flow.tcl runs tapcell -distance 13 with tl_tap_1
       as tap and end cap, and check/tapgap.tcl reads the routed DEF after every flow run.
     - tests/tapgap.test: a gap of 26.00 um passes and 26.01 um fails, a row whose first cell is no tap or whose
       first tap is off the row origin fails, gaps of 10 and 26.5 um fail in both orders with 26.50 printed as
       the largest, a row end 13.00 um from the last tap passes and 13.01 um fails, and a missing DEF, a
       garbled COMPONENTS line, a count mismatch and a DEF with no rows fail. On the chain block the largest
       gap is 25.76 um (reports/first_block.md).
   * - R7
     - serious
     - A tie HI that follows PHI falls to 0.90 V, below the 1.13 V threshold of the next inverter.
     - tl_tie_1 drives HI from a rectifier with a hold capacitor, judged over power-clock periods 4 to 16.
     - Rows tie_hi_* and tie_lo_*: tl_tie_1 and the tie bench are not built yet.
   * - R8
     - serious
     - A saving row that divides by a kit adder which CI never builds voids every figure of the adder bench.
     - rca.sp prints error counts only, and make energy computes the saving outside CI.
     - Rows rca_*_errors and make energy: not built yet.
   * - R9
     - serious
     - The plan's CI bounds summed to 51 of 60 minutes before set-up, extraction, merge, tests and the kit
       adder.
     - Liberty runs use a 5 ps step and adiabatic decks 100 ps, make runs with -j, and .ci/run prints the time
       of each stage.
     - .ci/run stage times. At commit 9b6cc94, ``bash .ci/run`` on a clean clone on two cores took 77 s: set-up
       5 s, views and the routed block 5 s, tests and sign-off 67 s. At commit 5babc4a, with tl_xor2_1 and its 68
       derate chains, it took 2024 s: set-up 3 s, views 4 s, characterisation 80 s, derates, block, path and
       benches 1355 s, tests and sign-off 582 s.
   * - R10
     - serious
     - Steps of the order of work bundled two to four issues, so an issue could not land with its CI.
     - The order of work has fifteen steps of about one cell or one writer each.
     - The issues follow the order of work. There is no test.
   * - R11
     - moderate
     - The adder stimulus clocked the flip-flop only while A was high, so a flip-flop stuck at 1 passed.
     - CLK has period Ts/2 and stores 1 and 0 in turn, and the registered carry is read one level later.
     - Rows rca_*_errors: not built yet.
   * - Q1
     - serious
     - Liberty arcs take inputs from 0 V, but inside a block every input comes from a Tolas output whose low is
       well above 0 V. The extracted tl_inv_1 at tt rises in 95 ps from an ideal 0 V input and in 335 ps from a
       tl_inv_1 driver, so static timing would give rises several times too short.
     - The first fix kept 0 V tables and fitted late derates of 2.21 to 3.04, above the 2.0 at which OpenSTA warns.
       The block-timing revision drives every Liberty input between 0.6 and 1.8 V (L1), so the derates fitted on
       extracted chains at fanouts 1 and 4 and alternating 1 and 4, at tt and ss, are now 0.93 to 1.13 late and
       0.36 to 0.72 early, and OpenSTA reads them without warning 469. The flow reads them, and the specify blocks
       keep the table delays (T4).
     - make derate checks the unfitted chains of each cell and input, and a tl_nand2_1 chain that takes A and B in
       turn, stage by stage and whole, in all three runs, late and early, at both corners. Every whole path is
       bounded, late-derated 1.7% to 62.6% above ngspice. One stage misses at each corner (C4). tests/chain.test
       reads both committed derate files in OpenSTA and requires no warning.
   * - Q2
     - serious
     - A 100 ps maximum step in the delay runs of static.sp can turn a 15% imbalance into a pass, since output
       points may lie 100 ps apart.
     - The case held on the first fixture: the extracted tl_inv_1 read 3.9% imbalance at 100 ps and 0.02% at 5 ps,
       with a rise 13 ps shorter. static.sp runs its delay measurements at 5 ps and keeps 100 ps for adiabatic
       decks only.
     - benches/static.sp runs one transient at a 5 ps maximum step, which tests/bench.test checks in the written
       deck. On the revised 6.3 chain a 100 ps step moved the delays by 1.2 ps at most (35.14% against 35.36%
       imbalance at ss).
   * - P1
     - serious
     - Section 6.3 did not say what state the rise starts from. On the extracted tl_inv_1 at tt the rise from the
       settled low balanced the fall (0.02% in the probe), but a rise 10 ns after the fall was 29% faster.
     - The first revision started each delay from the settled state and printed the rise 10 ns after the fall
       without a bound. The block-timing revision binds the largest of three runs of each edge (from the DC state,
       and 2 ns and 10 ns after the opposite edge), because after activity the fall can be the slow edge (L2).
     - Row inv_1_rise_fall in benches/static.sp, which prints all six delays: at tt the rise reads 715.0, 509.3 and
       587.7 ps and the fall 501.5, 496.1 and 503.5 ps (DC, 2 ns, 10 ns). tests/bench.test picks the worst run of
       each edge wherever it stands.
   * - F1
     - serious
     - In a routed block the kit's KLayout deck found 12 implant errors (nsdm.1, nsdm.2, psdm.1, psdm.2) where
       a tl_inv_1 met a tl_fill_1 corner to corner across a shared rail. tl_fill_1 carried no implant, and
       signoff's abutment array holds cells that meet only at a corner (164 pairs) but never two tl_fill_1, the
       only such corner where the implant-free fill leaves a pinch. With that fill its abutment and drc checks
       passed.
     - Every row cell carries nsdm below and psdm above y = 2.38 um over its whole width (tl_fill_1 from mask
       hints). tl_tap_1 keeps its tap implants in islands 0.38 um clear of its top and bottom edges and of the
       band of the same implant, so the bands run unbroken across it. The README describes the rule.
     - check/corners.py with tests/corners.test: 2592 quads of the 48 distinct corner windows of the four row
       cells in all four orientations, both rails, no marker. The fill before the fix failed 72 of the old check's
       1024 quads with the three other cells, and a tl_fill_1 stripped of its implants fails, in every
       orientation, where tl_inv_1 meets tl_inv_1 corner to corner beside it. signoff routed on the chain block:
       KLayout no violation. Pending row brief:abutment:corners (tool).
   * - F2
     - serious
     - Fill placed after global_connect had no supply nets on its pins, and check_power_grid failed on VGND
       (PSM-0069).
     - flow/flow.tcl runs global_connect again after filler_placement, stops unless every supply pin is on the
       net of its name, and stops unless check_power_grid passes on PHI, PHIB and VGND. On this OpenROAD,
       check_power_grid alone passed with 1266 fill pins off their nets, so the pin check is needed as well.
     - tests/flow.test: without the second global_connect the flow stops on the pin check, and without the
       5.95 um VGND stripes it stops on PSM-0069. The chain block: 1440 supply pins on their nets.
   * - F3
     - moderate
     - initialize_floorplan snapped the core's lower edge from 5.10 to 8.16 um (IFP-0028), and pdngen trimmed
       the VGND stripes to the span of the VGND straps.
     - The flow stops unless the core's lower edge is a multiple of 8.16 um and the first row lies on it, and
       the VGND pass runs pdngen -skip_trim.
     - tests/flow.test: a core edge at 4.08 um stops the flow. The chain block: VGND stripes span the full
       core width, and signoff routed finds every cell's VGND on one net (LVS, 128 devices).
   * - T1
     - serious
     - A path ratio over an inverting chain mixes rises and falls, and OpenSTA applies -rise by the arc's
       input edge, so a path-fitted derate left a fanout-4 rise 34% optimistic.
     - Factors per cell and output edge from per-stage delays, under the flag OpenSTA applies to that edge.
     - tests/chain.test: a late -rise derate of 2 doubles exactly the falling outputs of a three-inverter stub
       in OpenSTA 3.1.0, and the larger of two ratios is written in either order. make derate checks the
       unfitted paths.
   * - T2
     - serious
     - The rise ratio grows with load (1.54 at fanout 1, 1.95 at fanout 4).
     - Chains at fanouts 1 and 4, with the largest factor shipped, as revised specification 6.2 requires. The
       measured rise ratios were 1.78 at fanout 1 and 1.76 at fanout 4 at tt; the spread lies between chains
       with mixed fanouts instead (C2).
     - make derate, with the stage checks of the unfitted paths.
   * - T3
     - none
     - The reading that signoff's arcs check starts a rise from a raised low did not hold: its decks start each
       point from the DC operating point.
     - None needed. No step_ns is set, and the characteriser starts every point from DC.
     - signoff arcs at tt and ss: 24 of 24 items pass.
   * - T4
     - serious
     - Derated specify delays would match no Liberty entry, and Verilog keys delays on the output edge while
       OpenSTA keys derates on the input edge.
     - Specify delays stay those of the tables. A gate-level run that needs derated delays reads an SDF from
       OpenSTA with the derate file.
     - signoff liberty holds each specify delay inside its tables. tests/char.test requires the committed
       specify block to equal the one written from the committed tt Liberty. make sdf writes SDF through
       char/sdf.tcl, because OpenSTA's write_sdf leaves the derates out, and tests/sdf.test checks each edge's
       factor.
   * - C1
     - serious
     - With resistive wires, OpenSTA's default delay calculator (dmp_ceff_elmore), dmp_ceff_two_pole and ccs_ceff
       returned slacks beyond 1e17 s on the chain block, because the lower slew threshold equalled the delay
       threshold (both 50% before the block-timing revision). A Liberty copy with a 20% lower threshold timed
       sanely.
     - The flow sets arnoldi and stops on a worst slack that is no sane figure. With the output threshold at 66.67%
       the default calculator times the chain block sanely, and arnoldi stays.
     - tests/flow.test: with the output threshold put back at 50% and without set_delay_calculator arnoldi the flow
       stops on the diverged slack, and with the committed Liberty the default calculator passes.
   * - C2
     - serious
     - Derates fitted on uniform chains (1.79 and 1.96 at tt) left the fanout-4 stage of the 6.3 fixture 19%
       optimistic (272 ps derated against 335 ps), because a lighter-loaded driver has a fast edge in the tables
       while its real low stalls.
     - The fit also runs chains that alternate fanouts 1 and 4, and the check compares every stage of the unfitted
       paths, the 6.3 chain among them.
     - make derate. The 6.3 chain (tl_inv_1/A/chain63 and the tl_nand2_1 ones) is bounded on every stage in every
       run at tt and ss.
   * - C3
     - moderate
     - Two ngspice decks sharing two cores ran 30 to 70 times slower than alone (368 s for make lib in CI),
       because ngspice links libgomp, whose threads spin while they wait.
     - Every ngspice run of the Makefile sets OMP_WAIT_POLICY=passive.
     - .ci/run stage times: characterisation 15 s on two cores.
   * - C4
     - moderate
     - The late derates of tl_nand2_1 are fitted on chains that switch one input with the other at 1.8 V. Before
       the block-timing revision a stage on B driven by a stage on A, in a chain that takes the inputs in turn, was
       3.4% optimistic at tt and 1.6% at ss, and the fanout-4 stage of a 1-1-4 chain on A was 6.0% and 4.9%
       optimistic, while every whole path stayed 15% to 226% pessimistic (build/derate/paths.md then reached
       225.7%).
     - None yet. One factor per cell and output edge cannot follow the driver's history, and the fit set follows
       specification 6.2 (fanouts 1 and 4). The misses are listed with their figures.
     - make derate. With the revised tables the first B stage of the alternating chain (fanout1_mixed/s2), driven
       by an A stage, rises from the DC state 2.0% short of its late-derated delay at tt and 2.1% at ss, listed on
       signoff/pending. The 1-1-4 stages are bounded.
   * - L1
     - serious
     - signoff times an input that has levels at the middle of its swing (1.2 V for 0.6 to 1.8 V) and its slew from
       1.2 to 1.56 V, while the draft timed inputs at 0.9 V. At a 640 ps slew the rise of tl_inv_1 read 714 ps
       signoff's way and 197 ps the draft's way.
     - Specification 6.2 times inputs and outputs at 1.2 V (input_threshold_pct 50 of the input's swing,
       output_threshold_pct 66.67 of PHI). char/decks.tcl reads each input's levels from signoff/tolas.toml, ramps
       between them over the slew divided by 0.3, holds side inputs at a level, and times both ends at 1.2 V, as
       signoff's saved arcs decks show. A probe with input_threshold_pct 66.67 showed that signoff then times
       inputs at 1.4 V, so 50 stays.
     - signoff arcs: 58 of 58 items at tt and ss. tests/char.test: a rise and a fall point equal a hand-drawn
       deck's 1.2 V crossings within 1 ps, and the characteriser fails on an input without levels, on levels
       outside 0 to 1.8 V (1.81 and -0.01 V fail, 0 and 1.8 V pass) and on an output that never crosses 1.2 V.
   * - L2
     - serious
     - A resized inverter (wd2 20 um, schematic) fell in 202 ps from DC but in 314 ps 10 ns after a rise and 329 ps
       2 ns after it, because its X node is empty only after a long rest. 6.3 would have passed at 7.4% from DC
       while in operation the imbalance is 107%, and derates fitted from DC runs would be 35 to 50% optimistic for
       falls.
     - 6.3 binds the largest of the DC run and the runs 2 ns and 10 ns after the opposite edge. char/chain.tcl runs
       every edge of every chain the same three ways and fits the late derate on the largest ratio of all runs.
     - benches/static.sp prints the six 6.3 delays and binds the worst of each edge (tests/bench.test). make derate
       fits over 3 runs of each edge and checks the unfitted paths in every run. The drawn tl_inv_1 falls in 501.5,
       496.1 and 503.5 ps in the 6.3 chain at tt, so its wd2 of 3.48 um shows the effect only weakly.
   * - L3
     - moderate
     - Early derates fitted from DC miss the fast rise that follows a recent fall: 136 ps 2 ns after a fall against
       188 ps from DC for the resized inverter, and 200 against 337 ps for the drawn one.
     - The early derate is the least ratio over every run of L2, and make derate checks the early-derated delays of
       the unfitted paths too.
     - tests/chain.test: an early-derated delay just above ngspice's is a miss, and an early miss is keyed apart
       from the late bound. make derate: every unfitted stage and path is bounded early at tt and ss, by 0.1% at
       the least (the rise of the first stage of the tl_inv_1 6.3 chain, 2 ns after a fall). The least ratio of
       tl_inv_1's rise, 0.64, comes from a run 2 ns after a fall.
   * - L4
     - moderate
     - The routed chain block holds FN and S cells, and the corner check paired only N with FS and FN with S
       rows, so an N cell beside an FN end cap was never checked. It also placed 4 N^4 quads, 1,024 for four
       cells in 19 s and about 25 minutes for twelve.
     - Corner windows are cut in all four orientations, each row holds both of its orientations, and quads are
       built from the distinct windows alone, with whole cells standing in for each window.
     - tests/corners.test: a copy that differs from tl_inv_1 in one corner is caught and named, an li box that
       fails only where an N cell meets an FN one (17 quads, which the old pairing passed), twelve renamed cells
       in 1921 quads (34 to 37 s on two cores; 2592 quads and about 50 s with the resized cells), and the stripped
       tl_fill_1. Pending row brief:abutment:sides.
   * - W1
     - serious
     - The routed block was timed with estimate_parasitics, which in this OpenROAD build annotated no driver of
       the routed chain block (36 unannotated drivers), so the flow's slacks equalled a run with no wires and
       every INTERCONNECT of the block's SDF read 0.
     - After detailed routing the flow extracts the wires with OpenRCX into NAME.spef and times the block and
       writes its SDF from that file. It stops when the rules file is missing or any driver is left without
       wires, in whole or in part.
     - tests/flow.test: flow-missing-rules, flow-unannotated-net, flow-partial-net, and flow-sdf-wires (44
       wires in the tt SDF, the largest 0.4 ps).
   * - W2
     - moderate
     - ngspice ignores OMP_NUM_THREADS and starts two threads of its own. A project deck took 2.58 s of user and
       1.37 s of system time in 3.41 s of wall time, against 2.12 s on one thread.
     - Every deck the project writes sets num_threads=1 in its .control block: the characteriser's, the
       chains', the static bench, the routed path, and the probe's set-up and decks.
     - tests char-deck-thresholds, char-pins-leakage-inputs, chain-deck-threads, probe-threads,
       path-deck-threads and the bench writer's tests.
   * - W3
     - moderate
     - The longest routed path of the chain block is bounded by its derated delays at tt and ss, but single stages
       run slower in ngspice than late-derated in OpenSTA: eight of the path from a[1] by up to 4.5% before the
       resizing, and four of the path from a[0] after it (c0_s5 falling by 6.3% at tt and 15.6% at ss). Most are
       falling tl_inv_1 outputs (five of the eight before, all four after), whose late derate is 0.92 to 0.93.
     - None yet. The derates are fitted on unwired chains, and the routed stages see wire loads and the history
       of a whole block. The stages are listed on signoff/pending.
     - make path: every path bound at both corners (after the resizing, late pessimism 8.6 to 25.3%, early 26.1
       to 38.6%); the stage table of reports/first_block.md.
   * - X1
     - serious
     - tl_xor2_1 holds two stages, and the cell's output rises up to 1.53 ns after its input at fanout 4 (tt,
       extracted). In
       its derate chains the run 2 ns after the opposite edge loses that edge before the last stage: the chains
       that pass the switching pin lose the 2 ns fall from stage 3 to 5, and the inverting fanout-4 chains lose
       it from stage 4 to 6 (and A's the 2 ns rise from stage 5), at tt and ss. The chain deck then had no
       crossing to time, and its measure would have failed or timed a partial swing.
     - In a run after the opposite edge the chain deck times a stage only if its output and every earlier one
       crossed 1.2 V on that edge first, and records the others as swallowed. The fit leaves them out, and
       make derate prints them and fails on a cell that swallows a run without its row on signoff/pending. The
       miss stays listed (brief:swallow:tl_xor2_1), with the sizing chains' figures beside the kit's xor2_1,
       which carries the same pulse to stage 3.
     - Since the trains of A2, a node that crosses fewer times than its train has edges marks the train swallowed
       from that stage on. Tests chain-swallow-rerun (an extracted tl_xor2_1 chain that swallows its 2 ns train at
       stage 3 in ngspice), chain-swallow-* reader and listing cases, xor-sizing tests of the sizing runner;
       make derate.
   * - X2
     - serious
     - With tl_xor2_1 in the Liberty, Yosys's default ``abc -liberty`` script, which ends in &nf, crashes ABC with
       a segmentation fault after "genlib library reader cannot detect the buffer gate", and Yosys reports
       "ABC failed with status B". Before the XOR, ABC refused the library ("only 2 cell classes").
     - The mapping test gives ``abc -liberty`` the same script with the classic mapper (map) in place of &nf.
       The adder maps onto 12 tl_nand2_1 and 8 tl_xor2_1 and is proved equal to its RTL. The default script stays
       a listed miss until a buffer cell is drawn (brief:mapping:default_script).
     - tests/mapping.test: mapping-netlist, mapping-proof, mapping-xor-bug (a planted bug, disproved),
       mapping-liberty-proof and mapping-liberty-function-bug (the proof with the cells' Liberty functions, and
       a Liberty copy whose tl_xor2_1 is an OR, disproved), mapping-default-script (listed miss).
   * - X3
     - moderate
     - A derate chain of tl_xor2_1 at fanout 4 took 164 s of one core at a 5 ps step, and the 68 XOR chain decks
       took about 80 core-minutes, which would have left CI near its 60-minute bound on two cores.
     - The chains run at a 10 ps maximum step, which moved no stage delay by more than 0.58 ps (XOR fanout-4
       chain) or 0.14 ps (tl_inv_1 and tl_nand2_1 chains) from 5 ps, and cut that deck to 124 s. The derates of
       tl_inv_1 and tl_nand2_1 came out unchanged. The XOR chains run 2 ns a stage past the input edge instead of
       1 ns.
     - test chain-stage-tail; .ci/run stage times.
   * - X4
     - moderate
     - The specify block of a split arc had one conditional path for each ``when`` and no ``ifnone``, so a
       simulator gave the path no delay while the side input was unknown.
     - The specify writer adds an ``ifnone`` path for each conditional one, with the slower rise and the slower
       fall of its conditions.
     - tests char-specify-split, char-specify-ifnone-worst and char-specify-unate-no-ifnone.
   * - X5
     - lesser
     - The chain reader named the swallowing stage of a stage that passed after it by its position in the run
       ("stage 1"), where every other message numbers stages by their record in the output.
     - The message gives the record number.
     - test chain-swallow-revived-name, until the trains of A2 replaced the runs; the train reader names every
       record by its number (tests chain-records-*).
   * - A1
     - serious
     - On resistive netlists and with edge trains, the chain decks of three cells would take about 100 minutes on
       two cores. Here a resistive tl_xor2_1 fanout-4 deck of the old runs took 330 s of one core, against 124 s
       for its capacitance-only deck (row X3).
     - The runs are nested in four to eight transients a chain (10 ns and the candidate spacings, densest first and
       up to the first that passes, by two first edges). The three loads of a
       stage are one copy with every device and capacitor multiplied and every resistor divided by the count,
       which is exact for identical copies on one net. Capacitance-only loads moved stage delays by up to 1.8%
       (tl_inv_1), 2.5% (tl_nand2_1) and 1.7% (tl_xor2_1) against resistive loads, so no cell takes them. A step
       cap only around edges needs breakpoints, after each of which ngspice restarts its integration (four times
       the points of a plain cap), so the step is left to the truncation-error control with trapezoidal
       integration at trtol 0.05. Against the decks as they ran before (Gear, 10 ps cap), 29 of the 130 decks
       move a stage by more than the proof's 0.6 ps, by up to 6.75 ps, all in the dense trains of A2, where a
       2 ps cap puts the 10 ps reference itself 10 to 11 ps off; the miss is listed (brief:proof:step). No
       chain, run or check is dropped.
     - make proof (PROOF=step, PROOF=loads) over every chain; tests train-proof-step and train-proof-loads on one
       built chain each in CI, train-nested-first and train-nested-second (the first two edges of a train against
       lone runs), chain-load-equivalent (merged loads against separate copies), chain-proof-* (the limits);
       .ci/run's stage times.
   * - A2
     - moderate
     - The five-edge train at 2 ns is not the worst history: stage 3 of the resistive tl_inv_1 chain fell in
       491.1 ps in a 2 ns train and 514.3 ps in a 1 ns train at ss, while longer trains saturate.
     - Every chain runs trains of five edges at 10 ns and at its own dense spacing at each corner: the deck runs
       1, 2 and 4 ns in turn and stops at the first that every stage passes. A chain that swallows all three is
       listed (brief:swallow:tl_xor2_1) and its 10 ns trains stand alone. A train that swallowed an edge on the
       way times none of its later stages.
     - tests chain-dense-*, chain-fitted-*, chain-skipped-*, chain-deck-skip-*, chain-swallow-check-*,
       train-skip-sparser (a built tl_inv_1 chain skips 2 and 4 ns after 1 ns passes), train-inv-fifth-slower,
       train-hand-*; make derate.
   * - A3
     - moderate
     - Stages ran 9.6% past late derates: fanout-1 chains never ran their 1 ns trains, and no fitted chain loaded
       tl_nand2_1 with tl_xor2_1 inputs.
     - Dense spacing per chain; fitted xor2 chains.
     - bench bound, rows bound_*.

Lesser notes
------------

The first review also sent these notes to the designers. Each is answered as follows.

- tl_nand2_1's unsymmetrical low at 100 MHz read 0.651 to 0.654 V before parasitics, and tl_inv_1's 0.604 to
  0.635 V. Both cells were sized on their extracted netlists, and again on the 6.3 chain. tl_nand2_1 now has
  0.65 um pull-downs and a 15.66 um D2 in nine fingers and reads 0.658 V at tt and 0.666 V at ss extracted, and
  tl_inv_1, with a 0.42 um pull-down and a 10.44 um D2, reads 0.660 and 0.700 V (reports/tl_nand2_1_sizing.md,
  reports/tl_inv_1_sizing.md). The rows of 7.1 wait for the swing benches.
- The D2-cut fault also breaks LVS, so its entry had to be tried at once. tests/faults/tl_inv_1_d2_cut.patch is
  caught by signoff's faults check in logic:tl_inv_1/tt/verilog/Y.
- tl_row_demo needs a way through signoff's logic and liberty checks. It is not built yet (step 8 of the order
  of work).
- The VGND tracks of N and FS rows lie 3.74 and 4.42 um apart. flow/pdn.tcl draws two VGND stripe sets at the
  8.16 um pitch of a row pair, 2.21 and 5.95 um above its lower edge, and the routed block's LVS joins every
  cell's VGND.
- `make -j` without a number starts a process per deck. The deck sets first ran with CHAR_JOBS, the machine's
  core count unless set, but that forced a job count on the sub-make ("-j8 forced in submake"), so `make -j3`
  ran up to 16 ngspice decks at once. The deck makefiles now run under the caller's jobserver, so `make -jN`
  bounds every process, and .ci/run passes `-j$(nproc)` to each stage.
