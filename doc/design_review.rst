Design review
=============

This table follows every finding of the design review of the Tolas plan (R1 to R11), the cases of the second
review (Q1, Q2) and what the tl_inv_1 probe found (P1). Each row gives the failing case, its severity, the fix or
the reason there is none, and the test or run that covers it. A cover that belongs to a later step of the order
of work is named and marked as not built yet. The probe figures are those of the sizing report,
reports/tl_inv_1_sizing.md, which names the commands and the commit.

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
       tl_inv_1 was sized this way. The NOR2 and XOR start near 1.7 um series pull-ups when they are drawn.
     - tests/cases/tl_inv_1_probe.sp for tl_inv_1 (extracted at 100 MHz: highs 1.79 and 1.75 V at tt and ss).
       Rows CELL_sym_high and CELL_unsym_high: the swing benches are not built yet.
   * - R2
     - serious
     - The row of 7.2 and the adder's carry chain do not settle at 100 MHz, because a change needs four stages
       inside two PHI crests.
     - The specification makes cascades binding at 10 MHz and stretch rows at 100 MHz. The energy study will
       print the error count beside every energy.
     - Rows row_sym_* and rca_*_errors and their stretch rows: the row bench and the adder are not built yet.
   * - R3
     - serious
     - In the 6.3 fixture a 0.42 um pull-up rises three times slower than the fall, because the driver's low
       keeps the pull-down partly on.
     - tl_inv_1 was sized on the 6.3 fixture, first on the schematic and then on its extracted netlist, and is
       drawn with a 0.92 um pull-up, a 1.74 um pull-down and a 3.48 um D2. The extracted fixture reads 0.02%
       imbalance at tt from the settled state.
     - tests/cases/tl_inv_1_probe.sp with tests/probe.test. Rows inv_1_rise_fall and buf_2_rise_fall: the
       static bench is not built yet.
   * - R4
     - serious
     - The output low keeps decaying through D2, so a rise from the settled low is 48% slower than one 6 ns
       after the fall. A characteriser that starts each point after a pulse disagrees with signoff.
     - Specification 6.2 starts every arc from the settled DC state. The characteriser will do the same.
     - The characteriser test against a hand-placed second simulation: not built yet (the characteriser is the
       third step).
   * - R5
     - serious
     - With levels on inputs, signoff drives inputs between 0.72 and 1.62 V in its arcs check too, so every
       arc would fail.
     - signoff/tolas.toml sets levels on the output only, Y = [0.72, 1.62]. Inputs swing from 0 to 1.8 V. The
       worst-level input case of 6.1 became the static rows.
     - signoff logic passes for tl_inv_1 at tt and ss with these levels. The probe reads 1.80 V and 0.50 V at
       the worst input levels on the extracted netlist. Rows CELL_static_low and CELL_static_high: the static
       bench is not built yet.
   * - R6
     - serious
     - tapcell leaves 25.76 um between taps and none at x = 0, and skips a tap master whose symmetry does not
       fit FS rows.
     - tl_tap_1 is one site with SYMMETRY X Y in its LEF. The flow will use tapcell -distance 13 with tl_tap_1
       as tap and end cap.
     - lef/tl_tap_1.lef (rebuilt and compared by signoff). The tap-gap check of the flow is not built yet.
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
     - .ci/run stage times. At commit c578359, ``bash .ci/run`` on a clean clone took 34 s on this machine: set-up
       5 s, views 2 s, tests and sign-off 27 s.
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
     - The case holds on the extracted netlist. The specified tables stay as they are. A test will compare
       Liberty path delays with ngspice on extracted chains of each logic cell at both corners, and the
       measured rise and fall derates will be shipped to the flow and the specify blocks.
     - Pending row brief:char:chain_delay. The chain test is not built yet (characteriser step).
   * - Q2
     - serious
     - A 100 ps maximum step in the delay runs of static.sp can turn a 15% imbalance into a pass, since output
       points may lie 100 ps apart.
     - The case holds: the extracted tl_inv_1 fixture reads 3.9% imbalance at 100 ps and 0.02% at 5 ps, with a
       rise 13 ps shorter. static.sp must run its delay measurements at 5 ps and keep 100 ps for adiabatic
       decks only.
     - The probe itself runs at 5 ps. Pending row brief:bench:static_step: static.sp is not built yet.
   * - P1
     - serious
     - Section 6.3 does not say what state the rise starts from. On the extracted tl_inv_1 at tt the rise from
       the settled low balances the fall (0.02%), but a rise 10 ns after the fall is 29% faster and the
       imbalance is 41%.
     - tl_inv_1 is sized on the settled start, which 6.2 prescribes for Liberty and which gives the slowest
       rise. No width meets both starts, because the two rises differ by more than 10%. The static bench must
       name its start, and a revision of the specification should say which start 6.3 means.
     - Pending row brief:spec:6.3_start_state, with the probe's figures.
