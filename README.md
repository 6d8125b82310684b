# Tolas

Tolas is an open-source standard-cell library for the SkyWater SKY130 process in two-phase clocked adiabatic
static CMOS logic (2PASCL). Each cell is a static CMOS stage whose rails are replaced by the power clocks PHI and
PHIB, with two diode-connected nfets that recover charge. The n-well follows PHI and the substrate VGND sits at 0 V.
Cells are drawn by hand in Magic on a 12-track template 4.08 um high, with a site of 0.46 um.

The specification is doc/specification.md. Its limits are signoff/tolas.limits.toml, and both files are locked.

## Cells

| cell | function | width (sites) | state |
|---|---|---|---|
| tl_inv_1 | Y = !A | 9 | drawn, characterised at tt and ss on its resistive extraction, through the drawn, logic, liberty, arcs and routed checks, static rows of 6.1 met, 6.3 missed (27.4% at tt, 15.3% at ss, on signoff/pending) |
| tl_nand2_1 | Y = !(A & B) | 13 | drawn, characterised at tt and ss on its resistive extraction (arcs from A and B), through the drawn, logic, liberty, arcs and routed checks, static rows of 6.1 met |
| tl_xor2_1 | X = A ^ B | 27 | drawn, characterised at tt and ss on its resistive extraction (arcs from A and B split by a `when` on the other input), through the drawn, logic, liberty, arcs and routed checks, static rows of 6.1 met; three of its derate chains swallow every dense train (on signoff/pending) |
| tl_tap_1 | n-well to PHI, substrate to VGND | 1 | drawn, through the drawn and routed checks |
| tl_fill_1 | rails, VGND track, n-well and implants | 1 | drawn, through the drawn and routed checks |

The other cells of the specification are on the pending list, signoff/pending. The Liberty, the derates and every
figure in this file hold at tt and 25 C and at ss and 100 C only. Tolas cells slow down as they cool, so slow
silicon below 100 C is slower than the tables and fails the 100 MHz swing of specification 7.1 (see Timing views).

## Building and testing

You need these on the machine:

| tool | used for |
|---|---|
| the SKY130A PDK in `$PDK_ROOT` (default /opt/pdk) | models, Magic and netgen set-ups, the KLayout DRC deck, the technology LEF |
| Magic, Netgen | views, extraction, the merge of a routed block |
| ngspice | characterisation, chain derates, benches |
| OpenROAD (with OpenSTA and OpenRCX) | the block flow, the chain timing and the SDF |
| KLayout, and python3 with the klayout module (`$PYTHON_EXE` if not python3) | the corner check, check/corners.py |
| tclsh 8.6 with tcllib, GNU make | the characteriser, the checks and the tests |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow) | OpenRCX rules, platforms/sky130hd/rcx_patterns.rules (a link to the sky130hs rules) |
| `signoff` | sign-off, which the project needs and does not ship |

Yosys is needed only to synthesise a block of your own (see "Routing your own block"). Then:

    make -j$(nproc)   # build every view, characterise the logic cells, fit the derates, route the blocks,
                      # time the routed path in ngspice, and check that the committed benches equal what
                      # benches/gen.tcl writes
    make test         # template check, tests, the pending list, and signoff run signoff/tolas.toml

The job count of `make -jN` bounds every process of the build. The characteriser and the chain derates write
one ngspice deck per arc or chain and run them from a makefile of their own, under the caller's jobserver, so
`make` alone runs one deck at a time and `make -j2` runs two. Each Magic view script runs in its own run folder
under build/run/. The committed LEF in lef/ is compared with the rebuilt LEF by sign-off. After a layout change,
run `make lef-update` and commit the new LEF.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. While cells and benches are still missing,
the verdict is `SIGNOFF OPEN`: every failing item then has a row in signoff/pending. `make test` prints the
pending list before it runs sign-off, so the verdict is the last line that sign-off prints (make adds its own
error line after a failing verdict).

## Timing views

These are the files that a timing engineer reads:

| file | contents |
|---|---|
| lib/tolas__tt_025C_1v80.lib | Liberty at tt, 25 C, PHI at 1.8 V |
| lib/tolas__ss_100C_1v80.lib | Liberty at ss, 100 C, PHI at 1.8 V |
| lib/tolas_derate_tt.sdc, lib/tolas_derate_ss.sdc | late and early cell derates of each corner, for OpenSTA |
| cells/NAME/NAME.v | Verilog models, with specify delays from the tt tables |
| build/block/NAME/NAME_CORNER.sdf | SDF of a routed block with the early and late derates applied (`make sdf`) |

The tables, the derates and every timing figure here hold at tt and 25 C and at ss and 100 C only. Slow silicon
below 100 C is slower than the tables and fails the 100 MHz swing. At ss and 25 C, every point of both tl_inv_1
arcs was slower than the tt table, and every rise and every fall into more than 4 fF slower than the ss table (by
24 to 49% and by 8 to 39%). At ss and 25 C the tl_xor2_1 sizing runner's 7.1 deck at 100 MHz read a high of 1.56 V
with symmetric clocks and 1.23 V with unsymmetrical ones, against 1.62 V, and a low of 0.81 V against 0.72 V. These
runs added an ss 25 C corner to the characteriser's arc decks and to tests/cases/sizing/xor_chain.tcl, on the
extractions of commit d20a6fc.

Each Liberty file has the pg_pins PHI (primary_power), PHIB (primary_ground) and VGND (pwell), a voltage_map for
each, and the output levels of specification 6.1 (vol 0.72 V, voh 1.62 V). Tables are 7 input slews (0.01 to
0.64 ns, doubling) by 7 loads (0.5 fF, then 2 to 64 fF, doubling). max_capacitance and max_transition are the
last index values, so tools never extrapolate.

Most arcs have one timing group for each related pin and no `when`. An input that moves the output both ways,
as either input of an XOR does, has one group for each sense instead, under a `when` on the other inputs and an
`sdf_cond` that says the same:

| related pin | when | sdf_cond | timing_sense |
|---|---|---|---|
| A | !B | B == 1'b0 | positive_unate |
| A | B | B == 1'b1 | negative_unate |
| B | !A | A == 1'b0 | positive_unate |
| B | A | A == 1'b1 | negative_unate |

Each group holds the tables of the slowest side state that its `when` allows, and the internal_power group of
the same pin carries the same `when`.

Inside a block every input comes from a Tolas output, whose high follows PHI and whose low sits near 0.6 V, so
the tables are measured the same way. Every input is driven between 0.6 and 1.8 V, and the side inputs of an arc
are held at one of these levels. Inputs and outputs are timed at 1.2 V, so an output and the input that it
drives are timed at the same voltage:

| Liberty attribute | value | voltage |
|---|---|---|
| input_threshold_pct_rise, _fall | 50 | 1.2 V, half of the input's own 0.6 to 1.8 V swing |
| output_threshold_pct_rise, _fall | 66.67 | 1.2 V, two thirds of PHI |
| slew_lower_threshold_pct_rise, _fall | 50 | 1.2 V on an input, 0.9 V on an output |
| slew_upper_threshold_pct_rise, _fall | 80 | 1.56 V on an input, 1.44 V on an output |

Note that input thresholds are shares of the input's swing and output thresholds are shares of PHI, as
specification 6.2 defines them. An input slew therefore stands for a straight 0.6 to 1.8 V ramp that lasts the
slew divided by 0.3, which is 1.5 times slower than an output edge of the same slew figure. OpenSTA passes a
driver's output slew on to the input that it drives as the same number, and the derates absorb the difference.
signoff/tolas.toml gives every input pin the levels 0.6 and 1.8 V, so signoff's logic and arcs checks drive the
cells as the characteriser does.

Read the derate file of the corner after the Liberty and the constraints:

    read_liberty lib/tolas__tt_025C_1v80.lib
    read_sdc constraints.sdc
    read_sdc lib/tolas_derate_tt.sdc
    set_delay_calculator arnoldi

A real edge is not a straight ramp, and a stage that switched a few nanoseconds earlier starts from another state
than one at rest, so each cell carries a late and an early derate for each output edge at each corner. They are
fitted on extracted chains of the cell driven by edge trains (see Characterising) and bound every stage of those
chains in ngspice. The inner node X of a stage fills during a fall and empties over microseconds, so a fall that
follows earlier falls is the slowest: stage 3 of the tl_inv_1 fanout-4 derate chain falls in 190 ps from the DC
state at tt and in 429 ps as the fifth edge of the 2 ns train. These are the factors in lib/ by output edge, from
`make derate` at commit d20a6fc:

| cell | output edge | late tt | early tt | late ss | early ss |
|---|---|---|---|---|---|
| tl_inv_1 | rise | 1.18 | 0.57 | 1.15 | 0.32 |
| tl_inv_1 | fall | 1.80 | 0.29 | 1.81 | 0.38 |
| tl_nand2_1 | rise | 1.17 | 0.44 | 1.14 | 0.24 |
| tl_nand2_1 | fall | 1.88 | 0.28 | 1.67 | 0.40 |
| tl_xor2_1 | rise | 1.17 | 0.47 | 1.15 | 0.31 |
| tl_xor2_1 | fall | 1.85 | 0.35 | 1.73 | 0.30 |

The falls take the largest factors, all from the fifth edge of a 1 ns train: 1.88 for the tl_nand2_1 fall at tt
comes from stage 3 of its alternating chain, and 1.85 for the tl_xor2_1 fall from the first stage of its
fanout-1 chain on A with B on PHI. The rises of tl_inv_1 and tl_nand2_1 come from the chains that load them with
tl_xor2_1 inputs (see Characterising): a rise from
the DC state into two tl_xor2_1 inputs, behind a tl_inv_1 (tl_nand2_1 at tt) or behind the chain input (both
cells at ss), and for tl_inv_1 at tt a stage driven by tl_xor2_1 as the third edge of a 1 ns train. Each
input edge of tl_xor2_1 gives both output edges, so its file carries 1.85 and 0.35 at tt (1.73 and 0.30 at ss)
under both `-rise` and `-fall`.

OpenSTA applies `-rise` and `-fall` by the arc's input edge, so the file writes an inverting cell's rise factor
under `-fall`. An input edge of a cell with split arcs gives both output edges, one in each side state, so each
flag of such a cell carries the larger late and the smaller early factor of the two output edges. A late derate
below 1 means that the tables are pessimistic for that edge in every run. Every late derate must lie below 2.0,
above which OpenSTA prints warning 469, and `make derate` fails on one that reaches it. The least ratios of both
falls at tt (0.29 for tl_inv_1 and 0.28 for tl_nand2_1) come from a fanout-1 stage driven by a fanout-4 stage from
the DC state, whose input OpenSTA takes as a ramp 1.5 times slower than the driver's output edge. The specify
delays in the Verilog models are those of the tables, without derates, and a split arc gives a conditional path
for each `when` (`if (!B) (A => X) = (rise, fall);`) and an `ifnone` path with the slower rise and fall of
them, which a simulator takes while the side input is unknown. A gate-level simulation that needs derated delays reads the
SDF, whose minimum delays carry the early derates and whose typical and maximum delays the late ones. OpenSTA
writes a split arc as one COND IOPATH for each `sdf_cond`, and char/sdf.tcl scales each output edge by the derates
of the input edge that causes it. That is the same edge under a positive_unate condition and the opposite edge
under a negative_unate one.

The flow sets the arnoldi delay calculator and stops on a slack that is no sane figure. OpenSTA's
effective-capacitance calculators (dmp_ceff_elmore, the default, dmp_ceff_two_pole and ccs_ceff) diverged on
the chain block, reporting slacks beyond 1e17 s, while the output delay threshold equalled the lower slew
threshold (50%). With the output threshold at 66.67% the default calculator times the chain block sanely, and
tests/flow.test keeps both cases.

### Characterising

`make lib` extracts each logic cell with `signoff extract` (build/extracted/) with resistance and capacitance, as
specification 5 requires: signoff/tolas.toml sets `parasitics` for every cell from its [vars] entry `parasitics =
"rc"`, and tl_tap_1 and tl_fill_1 keep "c", because Magic's resistance extraction fails on a cell with no
transistor. The characteriser reads each cell's parasitics from the same file and stops on a netlist that holds no
wire resistor where "rc" is set, or one where "c" is set. It writes one ngspice deck per arc, cell and corner
under build/char/, runs them side by side and writes build/lib/. Each table point is a
transient of its own that starts from the DC operating point of its first input vector, because a Tolas low
keeps falling for microseconds and a rise that starts later is faster. An arc deck runs every side state that
the arc allows, and each table point takes the slowest state at that point, with its slew. The deck of a split
arc is named after its side states (A-X-rise-B0). The input is a straight ramp between its
levels and the maximum step is 5 ps. The levels come from the [library] table of signoff/tolas.toml, and the
characteriser stops on an input without levels, on levels outside 0 to 1.8 V, and on a point whose input or
output never crosses its threshold. Input capacitance is the charge over the 1.2 V swing at 40 ps and 4 fF, in the
first side state in which the pin moves the output (tl_nand2_1's other input high, tl_xor2_1's other input low).
Another side state can draw more: tl_xor2_1 A takes 5.24 fF with B high against 4.36 fF with B low at tt (5.31
and 4.43 fF at ss), a fifth more, while tl_xor2_1 B takes 4.53 fF with A high against 4.94 fF with A low. These
come from the characteriser's capacitance edges (char::edgeRun) run in each side state on the extraction of
commit d20a6fc.
Leakage is the power of every source, inputs included, at the DC operating point of every input state with the
inputs at their levels, which is the in-block figure (332 pW for the resized tl_inv_1 with A low at tt, where
the drawn cell before read 630 pW, against 10 pW from a 0 V input). Internal energy is the supply energy of the edge less leakage and, on a rising output, C Vdd^2.
The load is charged from the low level, not from 0 V, so rise energy is negative at large loads.

`make derate` runs chains of each extracted logic cell in ngspice at fanouts of 1 and 4, and alternating 1 and 4,
once for each input with the other inputs held where the input switches the output (tl_nand2_1's other input at
1.8 V, on PHI). A stage of a fanout-N chain drives the next stage and N - 1 more copies of its input. tl_inv_1
and tl_nand2_1 have two more fitted chains for each input, which run the cycle of tl_inv_1, the cell and
tl_xor2_1 (A, with B on PHI) twice at fanout 2, so that the cell's stage is loaded by tl_xor2_1 inputs alone.
CELL/PIN/xor2 starts the cycle at tl_inv_1 and CELL/PIN/xor2_input at the cell, so that the cell is driven by a
Tolas output in one and by the chain input in the other. A rise from the DC state into such a load is slower than
its Liberty capacitance says, and slowest behind a tl_inv_1 at tt and behind the chain input at ss.

An input that moves the output both ways has its chains once for each side state. For
tl_xor2_1, B is held at 0.6 V by a source of its own in tl_xor2_1/A/B0/fanout4 and every stage switches the same
way, and in tl_xor2_1/A/B1/fanout4 B sits on PHI and the stages alternate. The chain's Verilog ties the side pin to a
constant, so OpenSTA times each stage with the `when` group of that state. Each stage is timed at 1.2 V on both
sides.

Every chain is driven by trains of five edges from the DC state, each edge a straight 0.6 to 1.8 V ramp of 40 ps
slew: one train of each polarity (a rising or a falling first edge) 10 ns apart, and at the chain's own dense
spacing, the densest of 1, 2 and 4 ns at which every stage passes every edge of both trains at that corner. Every
edge of a train is a run, named after its train and place (10ns/1 to 10ns/5, 1ns/1 to 1ns/5). The first edge of
a train is the run from the DC state, the second follows the opposite edge by the spacing, and the fifth follows
two earlier edges of its own direction. A chain deck runs the 10 ns trains and then the candidates densest first,
both polarities of a spacing in turn, and stops at the first spacing that passes, so a chain runs between four
and eight transients. A node that passes every edge of a train crosses 1.2 V once an edge, so the deck counts
each node's crossings and times edge k as the k-th crossing. A slow edge that the next one catches on the way is
swallowed, and the later crossings then belong to other edges, so a train is timed only at the stages before the
first node that crossed fewer than five times. The fit and the check take the 10 ns runs and those of the dense
spacing; the denser candidates, which swallowed, only set it. `make derate` fails on a swallowed 10 ns train, and
on a cell with a chain that swallows all three candidates unless signoff/pending lists it under
brief:swallow:CELL; specification 6.2 then lets the chain's 10 ns trains stand alone.

The chains of each cell took these dense spacings in `make derate` at commit d20a6fc:

| cell | fitted chains | tt: 1, 2, 4 ns, none | ss: 1, 2, 4 ns, none |
|---|---|---|---|
| tl_inv_1 | 6 | 5, 1, 0, 0 | 2, 4, 0, 0 |
| tl_nand2_1 | 12 | 9, 3, 0, 0 | 5, 7, 0, 0 |
| tl_xor2_1 | 16 | 2, 6, 6, 2 | 2, 5, 8, 1 |

The fanout-4 chains of tl_inv_1 and tl_nand2_1 swallow their 1 ns trains. tl_xor2_1/A/B0/fanout4 (tt and ss) and
tl_xor2_1/B/A0/fanout4 (tt) swallow all three candidates, as does the unfitted tl_xor2_1/A/B0/chain63 at tt.

OpenSTA times the same chains, and the ratio of a stage is its ngspice delay over OpenSTA's. For each cell and
output edge the largest ratio over every run, rounded up to 0.01, is the late derate, and the least, rounded down
and at most 1, is the early derate.

The chain decks are built to run in the time that CI has. The three loads of a fanout-4 stage are one copy of the
resistive netlist with every transistor given m=3, every capacitor multiplied and every resistor divided by 3,
which is exact for identical copies on one input net. The step is left to ngspice's truncation-error control,
with trapezoidal integration at trtol 0.05. `make proof` checks both against the decks as they ran before:

    make proof PROOF=step    # every chain again at a 10 ps cap with Gear integration: no stage may move by 0.6 ps
    make proof PROOF=loads   # every chain again with one resistive copy for each load: no stage may move by 1%

Run after the decks of `make derate`, each takes longer than the derates themselves, so CI runs them on one
chain each (tests/train.test) and you run them in full after a change to a cell or to the decks. At commit
d20a6fc the step proof fails on 29 of the 130 decks, by up to 6.75 ps, all in the dense trains, where a 2 ps cap
showed its own 10 ps reference 10 to 11 ps off; signoff/pending lists it (brief:proof:step). char/chain.tcl
can give a cell capacitance-only loads (chain::lightLoads), which the load proof must then pass on every chain of
the cell at both corners; today no cell does, because capacitance-only loads moved stage delays by up to 1.8%
(tl_inv_1), 2.5% (tl_nand2_1) and 1.7% (tl_xor2_1).

It then checks chains that were not fitted (one stage, five stages, 1-1-4, the 5-stage fanout-4 chain of
specification 6.3, and a tl_nand2_1 chain whose stages take A and B in turn), stage by stage and whole, in every
run. A cell with split arcs has two of the last kind, one in the side states of each sense. A stage or path fails
when its late-derated delay is below ngspice's or its early-derated delay above it, unless signoff/pending lists
it, and a listed miss that no longer misses fails too. At commit d20a6fc eight misses are listed, all in 1 ns
trains. The single tl_xor2_1 stage on A with B on PHI, into one open copy, falls as the fifth edge 0.6% (tt) and
1.4% (ss) slower than late-derated, and two stages of the tl_nand2_1 chain that takes A and B in turn fall as
the fifth edge 1.1% and 2.0% slower at ss. The third stage of the tl_xor2_1 1-1-4 chains, at fanout 4, reads
3.5% (tt) and 37.9% (ss) faster than early-derated, as an edge that arrives before the output has settled from
the one before. Every other whole path is bounded, late-derated 0.1% to 261.4% above ngspice and early-derated
26.6% to 84.2% below it. The chains are named CELL/PIN/SHAPE, or CELL/PIN/STATE/SHAPE for an input with
split arcs, and their decks and OpenSTA runs sit under build/derate/CORNER/ in a folder of that name, with every
stage ratio in build/derate/stages.md and every path in build/derate/paths.md.

After a change to a cell or to the characteriser, update the committed views and commit them:

    make lib-update    # copy build/lib to lib/, rewrite the specify blocks, refit and copy the derates

Sign-off compares the committed Liberty and derates with those just built, and its arcs check simulates the
tables again.

## Static bench

benches/gen.tcl writes benches/static.sp, the deck that sign-off runs at tt and ss on the extracted cells for
specification 6.1 and 6.3, and benches/bound.sp (see Derate bound bench). The decks are committed, and `make
bench` (part of `make`) fails when one differs from what the writer gives. After adding a cell to char/setup.tcl
or changing the writer, run `make bench-update` and commit the decks.

For each logic cell the deck enters every input vector from every other one at the worst levels of another
Tolas output (0.72 V for 0, 1.62 V for 1): one instance for each ordered pair, settled at the first vector, moved
to the second at 1 ns with 0.1 ns edges, and read 10 ns later, with four tl_inv_1 loads. It prints the greatest
output that should be 0 as CELL_low_V and the least that should be 1 as CELL_high_V (without the tl_ prefix). A
two-input cell has twelve pairs.

For delay balance, tl_inv_1 is also timed as stage 3 of a chain of five copies of itself, and you add a cell
to these runs in bench::delayCells. Stages 1 to 4 each drive the next stage and three more copies of the cell,
and stage 5 drives four copies, so every stage has a fanout of 4. Stage 1 is driven by a train of five ideal
0 to 1.8 V ramps of 50 ps from the DC operating point, the first at 1 ns. The edges of a train are 10 ns apart,
or 2 ns apart (bench::trains), the dense spacing of the tl_inv_1 fanout-4 derate chain, whose first five stages
this chain repeats, counted from the start of one edge to the start of the next. The deck holds four chains, one for each first
edge of stage 3 at each spacing, and each chain is named after that edge and its spacing:

| chain | stage 3 moves | runs timed |
|---|---|---|
| inv_1_r10ns | rises first, 10 ns apart | rise from the DC point, fall 10 ns after a rise, fifth edge (a rise) |
| inv_1_f10ns | falls first, 10 ns apart | fall from the DC point, rise 10 ns after a fall, fifth edge (a fall) |
| inv_1_r2ns | rises first, 2 ns apart | fall 2 ns after a rise, fifth edge (a rise) |
| inv_1_f2ns | falls first, 2 ns apart | rise 2 ns after a fall, fifth edge (a fall) |

The first edge of a dense train repeats the run from the DC point, so it is not timed. Each delay runs from
stage 3's input crossing 1.2 V to its output crossing 1.2 V. The k-th edge of a train is the k-th crossing of
each node, which a measure picks as the crossing (k + 1) / 2, rounded down, in the edge's own direction.

That holds only while every stage passes every edge. A slow edge that the next edge catches before it reaches
1.2 V is swallowed, and every later crossing then belongs to another edge than its count says. The deck
therefore counts the 1.2 V crossings of the outputs of stages 1 to 3 over the whole transient, and it times a
chain only where each of them crossed exactly five times. Otherwise it prints a line such as

    inv_1_f2ns: the 2ns train from rise swallowed at stage 2 (3 of 5 crossings), so inv_1_imbalance_pct is not printed

and prints neither that chain's runs nor the worst delays nor the bound figure, so sign-off finds the figure
missing and fails the row. The line names the train by the first edge of the chain input, as the chain derates
do, and the chain name gives stage 3's first edge.

The worst of the five runs of each edge gives tr and tf, from which the deck prints the figure that the
inv_1_rise_fall row bounds at tt. It prints these figures at both corners (CELL is the cell name without the
tl_ prefix, and DENSE the dense spacing, such as 2ns):

| figure | value |
|---|---|
| CELL_imbalance_pct | 100 \|tr - tf\| / min(tr, tf) |
| CELL_rise_dc_ps, CELL_fall_dc_ps | stage 3 from the DC point |
| CELL_rise_10ns_ps, CELL_rise_DENSE_ps | stage 3 rise 10 ns or the dense spacing after a fall |
| CELL_fall_10ns_ps, CELL_fall_DENSE_ps | stage 3 fall 10 ns or the dense spacing after a rise |
| CELL_rise_10ns_fifth_ps, CELL_rise_DENSE_fifth_ps | stage 3 rise as the fifth edge of a train |
| CELL_fall_10ns_fifth_ps, CELL_fall_DENSE_fifth_ps | stage 3 fall as the fifth edge of a train |
| CELL_rise_ps, CELL_fall_ps | tr and tf, the worst of the five runs of each edge |

For tl_inv_1 the slowest rise is the one from the DC point at both corners, and the slowest fall is the fifth
edge of the 2 ns train. `signoff sim signoff/tolas.toml static` at commit d18fb89 printed these runs of stage 3
(ps):

| run | rise tt | fall tt | rise ss | fall ss |
|---|---|---|---|---|
| from the DC point | 547.1 | 189.6 | 566.4 | 211.1 |
| 10 ns after the opposite edge | 485.4 | 278.9 | 529.8 | 333.6 |
| 2 ns after the opposite edge | 459.6 | 278.9 | 494.2 | 334.7 |
| fifth edge, 10 ns train | 466.4 | 399.5 | 518.1 | 443.0 |
| fifth edge, 2 ns train | 432.7 | 429.4 | 467.1 | 491.3 |
| worst | 547.1 | 429.4 | 566.4 | 491.3 |

The worst rise and fall lie 27.4% apart at tt against the 10% of row inv_1_rise_fall, a listed miss, and 15.3%
at ss.

The deck runs one transient to 45 ns, which ends 4 ns after the last edge of the 10 ns trains. Stage 3 crosses
1.1 ns after that edge at tt and 1.3 ns after it at ss. The step is left to ngspice's truncation-error control
up to 1 ns, with Gear integration at trtol 0.15. This moved no delay by more than 0.2 ps and no level by more
than 1 uV from a 5 ps cap at either corner. A 5 ps cap takes about 40 minutes a corner, beyond the 30 minutes that
sign-off allows an ngspice run, and ngspice's default options (trapezoidal integration, trtol 7) with a free step
moved delays by up to 90 ps. The
control block sets num_threads=1, because ngspice ignores OMP_NUM_THREADS and otherwise runs the transient on
two threads.

While you design, `signoff sim signoff/tolas.toml static --corner tt --out /tmp/static_tt` prints every figure
of the deck. Give `--out` a folder of your own, because the command empties it first.

## Derate bound bench

benches/bound.sp times four chains of extracted cells against the shipped Liberty and late derates, each stage
driven and loaded by Tolas cells. Sign-off runs it at tt and ss, and its post script, benches/bound.tcl, times the
same chains in OpenSTA with lib/ and prints each stage's ngspice delay over its late-derated delay, in every run.
The chain input is a 0.6 to 1.8 V ramp of 40 ps, as in the derate chains, and OpenSTA takes the same input slew.
Each row must stay at or below 1 for every stage and run at both corners:

| row | chain | trains | largest ratio tt | largest ratio ss |
|---|---|---|---|---|
| bound_inv_1_fanout1 | six tl_inv_1 at fanout 1 | 1 ns | 0.983 | 1.000 |
| bound_nand2_1_fanout1 | six tl_nand2_1 on A at fanout 1, B on PHI | 1 ns | 0.948 | 0.993 |
| bound_nand2_1_xor | tl_inv_1, tl_nand2_1 A, tl_xor2_1 A (B low), tl_inv_1, tl_xor2_1 B, tl_nand2_1 B, each at fanout 2 | 10 ns | 0.993 | 0.967 |
| bound_nand2_1_xor_b1 | the same with tl_xor2_1 A at B high | 10 ns | 0.995 | 0.969 |

The ratios come from `signoff sim signoff/tolas.toml bound` at commit d20a6fc. The largest at ss, 0.9997 for stage
5 of the tl_inv_1 chain as the fifth edge of a 1 ns train, is the fitted chain tl_inv_1/A/fanout1 itself, whose
ratio set the fall derate of 1.81.

## Implants at row corners

Rows alternate unflipped and flipped and share their rails. A cell of an unflipped row stands N or FN (the
router mirrors some cells, such as the end caps), and a cell of a flipped row FS or S, so a cell meets the cells
beside it, above and below it, and corner to corner across a rail. Every row cell therefore carries nsdm from y = 0 to 2.38 um and psdm from 2.38 to
4.08 um over its whole width, written by Magic from MASKHINTS_NSDM and MASKHINTS_PSDM where no device supplies
them (fill has no device, so it gets both from hints). A row is then two continuous implant bands, and no two
cells can meet at a corner with a gap between them. A cell with no transistor must still carry both hints.

tl_tap_1 is the one exception. Its p-tap needs psdm below y = 2.38 um and its n-tap needs nsdm above it. Each tap
implant is an island across the full site width, kept 0.38 um (the kit's implant width and spacing) from the
cell's top and bottom edges and from the band of the same implant at y = 2.38 um:

| y (um) | implant |
|---|---|
| 0 to 0.38 | nsdm (band) |
| 0.38 to 2.00 | psdm (island around the p-tap) |
| 2.00 to 2.38 | nsdm (band) |
| 2.38 to 2.76 | psdm (band) |
| 2.76 to 3.70 | nsdm (island around the n-tap) |
| 3.70 to 4.08 | psdm (band) |

The bands then run unbroken across the tap's top and bottom edges, and two taps that meet corner to corner keep
their islands 0.76 um apart.

check/corners.py checks the four cells that meet at one point across a shared rail. At the PHI rail a row of N
and FN cells lies below a row of FS and S cells, and at the PHIB rail the flipped row lies below. The check cuts a
window at every corner of every cell in all four orientations, holding whatever the cell draws within 1.5 um of
that corner on either side of its edges. This covers the kit's widest spacing between layers of a row cell (nwell,
1.27 um) plus the 0.19 um by which nwell reaches past a cell edge, and the check fails on a cell whose nwell
reaches more than 0.23 um past its edge, or any other layer more than 0.5 um. At each of the four places around a
junction only the distinct windows are kept, and one quad of whole cells is placed for each combination of them,
with one cell and orientation standing in for each window. The kit's KLayout deck is run over the quads, and a
failing quad names every cell and orientation that shares each of its windows, because the error holds for all of
them. The five row cells give 56 distinct windows of 80 and 5392 quads. Before tl_xor2_1, the four others gave 48
distinct windows and 2592 quads, which the deck checked in about 50 s on two cores, and twelve renamed copies of
them give the same 2592 quads. tests/corners.test runs the check on the built
cells and on planted copies.

The side that two cells share in one row is checked in full only where both cells stand in for their windows,
and elsewhere within 1.5 um of the rails. Sign-off's abutment check places a sample of side-by-side pairs in all
four orientations, so a pair outside both is not checked along the middle 1.08 um of its side. This is listed on
signoff/pending.

## Routing a block

A block is a folder under flow/ with its structural netlist of Tolas cells and a block.tcl that names the top
module and sets the die, the core and the met4 strap pitch. The core's lower edge must lie on a multiple of
8.16 um (two rows), because the VGND stripes are counted from it. The first block, flow/chain/, holds four
chains of eight stages between the inputs a[3:0] and the outputs y[3:0]. Stages 3 and 6 of each chain are
tl_nand2_1 gates that also take the neighbouring chain's net, stage 7 is a tl_xor2_1 of the chain's own net and
the next chain's, and the others are tl_inv_1.

    make block                         # route every block in BLOCKS of the Makefile
    make build/block/chain/chain.gds   # route one block

Each block is routed by flow/flow.tcl in its own run folder, build/block/NAME/, which then holds:

| file | contents |
|---|---|
| flow.log | the OpenROAD log, with a `== flow` line giving the time of each step |
| NAME.odb, NAME.def, NAME.v | the routed database, its DEF and the netlist with fill and taps |
| NAME_pg.v | the same netlist with the supply pins PHI, PHIB and VGND, for LVS |
| grid_NET.rpt | check_power_grid's report for PHI, PHIB and VGND, written when a net has faults |
| route_drc.rpt | the detailed router's violations, which must be empty |
| NAME.gds, merge.log | the merged GDS that magic/merge.tcl writes, and its log |
| NAME.spef | the routed wires as OpenRCX extracted them |
| NAME_CORNER.sdf | the SDF of a corner with the derates applied; NAME_CORNER_tables.sdf is OpenSTA's own |

The flow reads the kit's technology LEF and the committed LEF in lef/, places pins, and puts tl_tap_1 at both
ends of every row and at most 26 um apart (`tapcell -distance 13`). flow/pdn.tcl draws PHI and PHIB as followpins
and met4 straps, then, in a second pdngen pass, VGND stripes on the rows' VGND tracks and met4 straps. That pass
names PHI as its domain's power net but draws nothing for it, so pdngen warns `PDN-0213 No shapes were created
for net PHI`, which is expected; the flow log says so on the next line. After placement and fill the supply pins
are connected again, and every supply pin must be on its net and check_power_grid must pass on PHI, PHIB and VGND
before routing.

After detailed routing, OpenRCX extracts the wires with the rules of OpenROAD-flow-scripts
($FLOW_HOME/platforms/sky130hd/rcx_patterns.rules) and writes NAME.spef. OpenSTA reads it back and times the block
with the tt Liberty, the block's constraints.sdc and the tt derates (set TOLAS_CORNER for another corner). The
flow stops when the rules file is missing or when any driver's net is left without wires, in whole or in part,
because timing would then run on pin loads alone. flow/sdf.tcl writes the SDF of each corner from the same SPEF,
which holds nominal wire RC at both corners. Any error stops the flow with a non-zero status.

`make path` times the chain block's longest path (a[3] to y[2], through the tl_xor2_1 c2_s7) in ngspice, with the
extracted cells and the SPEF's wires. The path input is driven by trains of five edges from the DC state, one of
each polarity at 10 ns and at the path's own dense spacing, found as for the derate chains, which gives ten runs
of each input edge. The check fails unless OpenSTA's late-derated delay on the same SPEF is no less than ngspice's
slowest run of an input edge and the early-derated delay no more than its fastest, and it fails on a swallowed
10 ns train or a path with no dense spacing. build/block/chain/path/paths.md lists every run of each edge and the
stages of the slowest run. At commit d20a6fc (`make path`) the path takes 2 ns trains at both corners and reads:

| corner | input edge | ngspice slowest (run) | ngspice fastest (run) | late-derated OpenSTA | early-derated OpenSTA | late pessimism | early pessimism |
|---|---|---|---|---|---|---|---|
| tt | rise | 2.7494 ns (2ns/5) | 2.0588 ns (2ns/1) | 4.2697 ns | 1.0174 ns | +55.3% | +50.6% |
| tt | fall | 2.6575 ns (2ns/3) | 2.0424 ns (2ns/2) | 4.0972 ns | 1.1445 ns | +54.2% | +44.0% |
| ss | rise | 2.9865 ns (2ns/5) | 2.1402 ns (2ns/1) | 4.3376 ns | 0.9162 ns | +45.2% | +57.2% |
| ss | fall | 2.8174 ns (2ns/3) | 2.1120 ns (2ns/1) | 4.0097 ns | 0.8560 ns | +42.3% | +59.5% |

From the third edge of a train on, the path is about 0.6 ns slower than on its first edge. Every stage of the
slowest run of each edge is bounded by its late-derated delay too, though the check judges only the whole path.

After the flow, check/tapgap.tcl reads the DEF, prints the largest tap gap of every row and fails on a row that
does not start with a tap or has taps more than 26 um apart. Sign-off's routed check reads the ODB and the
merged GDS named under [routed] in signoff/tolas.toml.

## Routing your own block

You can place and route a combinational block of your own with the flow that routes the chain block. Your block
is a folder flow/NAME/ holding a structural netlist of Tolas cells, a block.tcl and a constraints.sdc, and it is
routed into build/block/NAME/ as described in Routing a block. The example here is eq4, a 4-bit equality
comparator (`eq = (a == b)`). The figures in this section come from a run of these commands, with Yosys 0.69, on the
working tree that became commit 5babc4a.

Run the commands from the project's root with PDK_ROOT in the environment. None of them rebuilds the Liberty or the
derates, because the flow times a block with the committed files in lib/. Start with the RTL:

    mkdir -p flow/eq4
    cat > flow/eq4/eq4.sv <<'EOF'
    // Equality comparator of two 4-bit words
    module eq4 (
        input  logic [3:0] a,
        input  logic [3:0] b,
        output logic       eq
    );
        assign eq = (a == b);
    endmodule
    EOF

### Synthesis

Only tl_inv_1, tl_nand2_1 and tl_xor2_1 carry logic so far, so a block can hold no flip-flop, buffer or tie
cell. Map with `abc -liberty` onto the tt Liberty, and give ABC the script below. It is Yosys's default script
for a Liberty with its closing `&get -n; &dch -f; &nf; &put` replaced by `dch -f; map`, so that the classic
mapper (map) runs in place of &nf. The Liberty has no buffer cell yet. With the default script ABC warns
`genlib library reader cannot detect the buffer gate`, stops in &nf with `Cannot find buffer gate in the
library` and then crashes, which Yosys reports as `ABC failed with status B`. Yosys reads the commas of the
script as blanks.

    yosys -q -p '
    read_slang flow/eq4/eq4.sv
    synth -top eq4
    abc -liberty lib/tolas__tt_025C_1v80.lib -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map"
    opt_clean
    select -assert-none t:$*
    tee -a /dev/stdout stat -liberty lib/tolas__tt_025C_1v80.lib
    write_verilog -noattr flow/eq4/eq4.v'

eq4 comes out as 13 tl_inv_1 and 15 tl_nand2_1, with 585.56 um2 of cells, and ABC takes no tl_xor2_1 for it.
`select -assert-none t:$*` stops on any gate that has no Tolas cell, such as the flip-flop of a register
(`ERROR: Assertion failed: selection is not empty: t:$*`). Use read_verilog in place of read_slang for plain
Verilog.

There is no tie cell, so hilomap cannot be used and the netlist must hold no constant. Yosys folds constant
inputs into the gates, but a constant output is written as `assign one = 1'h1;`, and the detailed router then
stops with `[ERROR DRT-0305] Net one_ of signal type POWER is not routable by TritonRoute. Move to special nets.`
Drive such an output in the parent, or leave it out of the block. The command below must print nothing. An
output that equals an input (`assign z = a;`) is routed as a plain wire between the two pins.

    grep -n "'h" flow/eq4/eq4.v

### Block files

block.tcl sets these variables, with lengths in um:

| variable | eq4 | meaning |
|---|---|---|
| design | eq4 | top module of the netlist, and the top cell of the merged GDS |
| netlist | eq4.v | structural netlist, in flow/NAME/ |
| constraints | constraints.sdc | SDC, in flow/NAME/, read before the derates of the corner |
| die_area | {0 0 46.92 48.96} | lower-left and upper-right corners of the die |
| core_area | {5.52 8.16 41.40 40.80} | lower-left and upper-right corners of the rows |
| strap_pitch | 17.94 | pitch of each set of met4 straps |
| strap_offset | 4.60 | centre of the first PHIB strap, from the core's left edge |

For eq4, copy the chain's constraints (a 10 ns virtual clock, zero port delays, 40 ps input edges and a 4 fF load
on each output), change their title line, and write block.tcl:

    cp flow/chain/constraints.sdc flow/eq4/
    sed -i '1s/.*/# Equality comparator constraints/' flow/eq4/constraints.sdc
    cat > flow/eq4/block.tcl <<'EOF'
    # Equality comparator block

    set design eq4
    set netlist eq4.v
    set constraints constraints.sdc

    # Floorplan, in um: a core of 78 sites by 8 rows, its lower edge on two rows (8.16 um)
    set die_area {0 0 46.92 48.96}
    set core_area {5.52 8.16 41.40 40.80}

    # Power straps on met4 (pitch and offsets from the core's left edge)
    set strap_pitch 17.94
    set strap_offset 4.60
    EOF

Every file in flow/NAME/ is a prerequisite of the route, so a change to any of them, the RTL included, routes the
block again.

### Sizing the die

Size the core from the cell area that `stat` prints. Every Tolas cell is a whole number of 0.46 by 4.08 um
sites (1.8768 um2), so eq4's 585.56 um2 is 312 sites.

1. Divide the cell area by a utilisation of about 0.5. The taps take about 4% of the core as well, and global
   placement aims at a density of 0.6. For eq4, 585.56 / 0.5 gives 1171.12 um2.
2. Choose a whole number of 4.08 um rows for the height. eq4 has 8 rows (32.64 um).
3. Divide the area by the height and round up to a whole number of 0.46 um sites. For eq4, 1171.12 / 32.64 is
   35.88 um, exactly 78 sites. The cells then fill 50.0% of the 1171.12 um2 core.
4. Put the core's lower-left corner on the site grid (x a multiple of 0.46 um) and its lower edge on a pair of
   rows (y a multiple of 8.16 um), because the VGND stripes are counted from it.
5. Add margins for the pins. place_pins puts them on the die's edge, on met2 at the top and bottom and on met3
   at the sides, at least 2 um apart and 2 um from the corners. That gives a slot about every 2.3 um along the
   top and bottom and every 2.04 um along the sides, and flow.log gives the count (PPL-0001). eq4 takes the
   chain's margins, 12 sites (5.52 um) at each side and two rows (8.16 um) below and above, so its die of 46.92
   by 48.96 um has 82 slots for 9 pins. Keep a margin even when the pins fit without one, because the row
   rails and the PHI and PHIB straps reach 0.24 um beyond the core's lower and upper edges.

flow/pdn.tcl draws a set of three met4 straps, each 1.60 um wide, in every strap pitch. PHIB is centred at
strap_offset from the core's left edge, PHI 3.20 um to its right, and VGND at strap_offset + strap_pitch / 2.
The straps are the block's supply pins, where a parent connects PHI, PHIB and VGND, and signals are routed on
met1 to met4 between them. Two rules follow:

- strap_pitch must be at least 11.04 um (24 sites). pdngen drops the VGND straps when they come within about
  0.6 um of the PHI straps, which happened at a pitch of 10.80 um and not at 10.84 um.
- The first VGND strap must end at least 0.80 um inside the core, so strap_offset + strap_pitch / 2 + 1.60 um
  must not exceed the core's width. On eq4's 35.88 um core a pitch of 59.36 um routed, with the strap's centre
  at 34.28 um, and a pitch of 59.80 um stopped with PDN-0185.

The chain block takes a pitch of 18.40 um (40 sites) and an offset of 4.60 um, which gives its 36.80 um core two
sets of straps. eq4 takes 17.94 um (39 sites) and 4.60 um, which gives its 35.88 um core two sets as well.

OpenROAD fits a core that is not a whole number of sites or rows to the grid without a message, and it moves a
lower-left corner that is off the site grid to the next site with a warning. The flow stops on the other
mistakes. The variants of eq4 below were run with the die narrowed together with the core in the utilisation
rows, so that the margins stayed at 5.52 um.

| change to eq4 | result |
|---|---|
| core_area {5.52 4.08 41.40 36.72} | `flow error: core lower edge 4.08 um is not a multiple of 8.16 um` |
| core's right edge at 41.26 um | routed, with the core cut to 77 sites (right edge 40.94 um) |
| core's upper edge at 39.00 um | routed, with the core cut to 7 rows (upper edge 36.72 um), after `[WARNING GPL-0302] Target density 0.6000 is too low for the available free area`, at a density of 0.61 |
| core's left edge at 5.60 um | routed after `[WARNING IFP-0028] Core area lower left (5.600, 8.160) snapped to (5.980, 8.160).`, with the core moved to the next site |
| core of 56 sites (utilisation 0.70) | routed after GPL-0302, at a density of 0.74 |
| core of 54 sites (utilisation 0.72) | routed after GPL-0302, at a density of 0.77 |
| core of 53 sites (utilisation 0.74) | `[ERROR DPL-0036] Detailed placement failed.` |
| core of 46 sites (utilisation 0.85) | `[ERROR DPL-0036] Detailed placement failed.` |
| core of 46 sites by 4 rows | `[ERROR GPL-0301] Utilization 181.880 % exceeds 100%.` |
| strap_pitch 10.12 or 10.80 | `[WARNING PDN-0200] Removing floating shape` for each VGND stripe on met1, `[WARNING PDN-0213] No shapes were created for net VGND.`, then `[ERROR PSM-0025] VGND does not contain any terminals` |
| strap_pitch 10.84 or 11.04 | routed |
| strap_pitch 59.36 | routed |
| strap_pitch 59.80 | `[ERROR PDN-0185] Insufficient width (35.88 um) to add straps on layer met4 in grid "substrate" with total strap width 1.6 um and offset 34.5 um.` |
| strap_pitch 71.76 | the same error, with an offset of 40.5 um |

A block of 32 inverters (64 pins) on a die of 27.60 by 28.56 um without margins stopped with `[ERROR PPL-0024]
Number of IO pins (64) exceeds maximum number of available positions (44). Increase the die perimeter from
112.32um to 130.56um.`

### Routing and SDF

Route the block, check its taps, merge its GDS and write the SDF of both corners:

    make build/block/eq4/eq4_tt.sdf build/block/eq4/eq4_ss.sdf build/block/eq4/eq4.gds

`make BLOCKS=eq4 block sdf` does the same, and `BLOCKS="chain eq4"` routes the chain block as well. In a fresh
tree make writes the cells' GDS into build/gds/ first, because the merge needs them.

eq4 routes with these figures:

| figure | value |
|---|---|
| instances | 13 tl_inv_1, 15 tl_nand2_1, 26 tl_tap_1, 286 tl_fill_1 |
| core | 35.88 by 32.64 um (78 sites by 8 rows), 50.0% logic cells, 54% with the taps |
| largest tap gap | 25.76 um |
| wires | 396 um (135 um on met1, 133 um on met2, 127 um on met3) and 139 vias, with no violation |
| worst path | a[2] to eq through 8 cells, 1.350 ns at tt and 1.422 ns at ss (slack 8.65 and 8.58 ns) |

### DRC and LVS

Sign-off's routed check judges only the block named under [routed] of signoff/tolas.toml, so run the kit's
decks on your block directly. The top cell of the merged GDS takes the design's name (tl_chain for the chain
block). Set both names and make the folders first:

    export BLOCK=eq4 DESIGN=eq4
    mkdir -p build/block/$BLOCK/drc build/block/$BLOCK/lvs

Magic's DRC must print `drc count: 0`:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <<'EOF'
    gds read build/block/$env(BLOCK)/$env(BLOCK).gds
    load $env(DESIGN)
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "drc count: [drc list count total]"
    quit -noprompt
    EOF

The kit's KLayout deck runs with the options of the corner check and two threads. Its report must hold no item,
so the `grep` below must print 0. Give the report an absolute path, since the deck takes a relative one from the
folder of the GDS.

    klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
        -rd input=$PWD/build/block/$BLOCK/$BLOCK.gds -rd report=$PWD/build/block/$BLOCK/drc/$BLOCK.lyrdb \
        -rd top_cell=$DESIGN -rd topcell=$DESIGN -rd thr=2 -rd threads=2 -rd feol=1 -rd beol=1 -rd offgrid=1 \
        >build/block/$BLOCK/drc/klayout.log
    grep -c '<item>' build/block/$BLOCK/drc/$BLOCK.lyrdb

For LVS, compare the merged GDS, extracted by Magic, with the routed netlist that has supply pins, NAME_pg.v,
in netgen with the cells' schematics. (The plain NAME.v has no supply pins, and netgen would report PHI, PHIB
and VGND as disconnected nodes and fail the top cell.) Read the schematic of every Tolas cell, whether your block
uses it or not. netgen makes an empty placeholder for a cell whose schematic is missing (`Creating placeholder
cell definition for module tl_xor2_1.`) and still reports a match, without comparing that cell's layout.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <<'EOF'
    gds read build/block/$env(BLOCK)/$env(BLOCK).gds
    load $env(DESIGN)
    extract path build/block/$env(BLOCK)/lvs
    extract all
    ext2spice lvs
    ext2spice -p build/block/$env(BLOCK)/lvs -o build/block/$env(BLOCK)/lvs/$env(DESIGN).spice
    quit -noprompt
    EOF

    netgen -batch source /dev/stdin <<'EOF'
    set schematic [readnet spice cells/tl_inv_1/tl_inv_1.spice]
    foreach cell {tl_nand2_1 tl_xor2_1 tl_tap_1 tl_fill_1} {
        readnet spice cells/$cell/$cell.spice $schematic
    }
    readnet verilog build/block/$env(BLOCK)/$env(BLOCK)_pg.v $schematic
    set layout [readnet spice build/block/$env(BLOCK)/lvs/$env(DESIGN).spice]
    lvs "$layout $env(DESIGN)" "$schematic $env(DESIGN)" \
        $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl build/block/$env(BLOCK)/lvs/lvs.out
    EOF
    grep 'Final result\|property errors' build/block/$BLOCK/lvs/lvs.out

netgen exits with status 0 whatever it finds, so read the report. Its final result must be `Circuits match
uniquely.`, and it must list no cell with property errors. The tap and fill cells hold no device, and netgen
flattens them away (`Flattening unmatched subcell tl_fill_1 in circuit eq4 (0)(286 instances)`), so eq4 matches
with 28 cells and 39 nets on each side. Each cell's extracted layout is compared with its schematic on the way.
The CDL in build/cdl/ gives the same result, but it is extracted from the layouts themselves and checks only the
wiring between the cells.

For eq4, the Magic and KLayout DRC runs take about 1.5 s and 5 s, and the extraction about 5 s.

Note that signoff's early run cannot judge your block before routing.
`signoff run signoff/tolas.toml --early build/block/eq4/eq4.odb` stops with `SIGNOFF ERROR: --early takes a
block's .odb, .def or synthesised .v file` (status 2) for the database, the DEF and the netlist alike, because
signoff/tolas.toml describes a cell library and the early run takes a block configuration. The flow reads your
constraints when it times the block, and check/tapgap.tcl judges the taps after routing.

## Layout

| path | contents |
|---|---|
| cells/NAME/ | the layout (NAME.mag), the schematic (NAME.spice) and the Verilog model (NAME.v) |
| magic/ | Magic batch scripts, one per view, and merge.tcl for a routed block |
| lef/ | the site (tolas_site.lef) and one LEF per cell |
| check/ | the template check of the cell layouts, the tap-gap check of a routed block, and the corner check |
| char/ | the characteriser, the chain derates, and the derated SDF writer |
| benches/ | the bench writer gen.tcl and the decks that it writes, which sign-off runs |
| lib/ | Liberty of each corner and the derates |
| flow/ | the OpenROAD flow (flow.tcl, pdn.tcl, tracks.tcl, timing.tcl, sdf.tcl) and one folder per block |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files and all.tcl, with written inputs in cases/ (among them the probe and sizing runners) and fault patches in faults/ |
| reports/ | short reports, each naming the command and commit that made it, such as the sizing of each cell |
| doc/ | the specification and the design review table (design_review.rst) |
