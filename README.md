# Tolas

Tolas is an open-source standard-cell library for the SkyWater SKY130 process in two-phase clocked adiabatic
static CMOS logic (2PASCL). Each cell is a static CMOS stage whose rails are replaced by the power clocks PHI and
PHIB, with two diode-connected nfets that recover charge. The n-well follows PHI and the substrate VGND sits at 0 V.
Cells are drawn by hand in Magic on a 12-track template 4.08 um high, with a site of 0.46 um.

The specification is doc/specification.md. Its limits are signoff/tolas.limits.toml, and both files are locked.

## Cells

| cell | function | width (sites) | state |
|---|---|---|---|
| tl_inv_1 | Y = !A | 6 | drawn, characterised at tt and ss, through the drawn, logic, liberty, arcs and routed checks, static rows of 6.1 met, 6.3 missed (42.0%, on signoff/pending) |
| tl_nand2_1 | Y = !(A & B) | 9 | drawn, characterised at tt and ss (arcs from A and B), through the drawn, logic, liberty, arcs and routed checks, static rows of 6.1 met |
| tl_tap_1 | n-well to PHI, substrate to VGND | 1 | drawn, through the drawn and routed checks |
| tl_fill_1 | rails, VGND track, n-well and implants | 1 | drawn, through the drawn and routed checks |

The other cells of the specification are on the pending list, signoff/pending.

## Building and testing

You need the SKY130A PDK in `$PDK_ROOT` (default /opt/pdk), Magic, Netgen, ngspice, KLayout, tclsh with tcllib,
and the sign-off command `signoff`, which the project needs and does not ship. Then:

    make          # build every view, characterise the logic cells, fit the derates, route the blocks,
                  # and check that the committed benches equal what benches/gen.tcl writes
    make test     # template check, tests, signoff run signoff/tolas.toml, and the pending list

`make -j$(nproc)` runs the Magic view scripts side by side, each cell in its own run folder under build/run/.
The committed LEF in lef/ is compared with the rebuilt LEF by sign-off. After a layout change, run
`make lef-update` and commit the new LEF.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. While cells and benches are still missing,
the verdict is `SIGNOFF OPEN`: every failing item then has a row in signoff/pending, which `make test` prints.

## Timing views

These are the files that a timing engineer reads:

| file | contents |
|---|---|
| lib/tolas__tt_025C_1v80.lib | Liberty at tt, 25 C, PHI at 1.8 V |
| lib/tolas__ss_100C_1v80.lib | Liberty at ss, 100 C, PHI at 1.8 V |
| lib/tolas_derate_tt.sdc, lib/tolas_derate_ss.sdc | late and early cell derates of each corner, for OpenSTA |
| cells/NAME/NAME.v | Verilog models, with specify delays from the tt tables |
| build/block/NAME/NAME_CORNER.sdf | SDF of a routed block with the early and late derates applied (`make sdf`) |

Each Liberty file has the pg_pins PHI (primary_power), PHIB (primary_ground) and VGND (pwell), a voltage_map for
each, and the output levels of specification 6.1 (vol 0.72 V, voh 1.62 V). Tables are 7 input slews (0.01 to
0.64 ns, doubling) by 7 loads (0.5 fF, then 2 to 64 fF, doubling). max_capacitance and max_transition are the
last index values, so tools never extrapolate.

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
fitted on extracted chains of the cell (see Characterising) and bound every stage of those chains in ngspice.
These are the factors of commit 509bb63 (`make lib-update`), by output edge:

| cell | output edge | late tt | early tt | late ss | early ss |
|---|---|---|---|---|---|
| tl_inv_1 | rise | 1.13 | 0.64 | 1.06 | 0.64 |
| tl_inv_1 | fall | 0.93 | 0.71 | 0.93 | 0.72 |
| tl_nand2_1 | rise | 1.07 | 0.68 | 1.04 | 0.67 |
| tl_nand2_1 | fall | 0.96 | 0.36 | 0.95 | 0.39 |

OpenSTA applies `-rise` and `-fall` by the arc's input edge, so the file writes an inverting cell's rise factor
under `-fall`. A late derate below 1 means that the tables are pessimistic for that edge in every run. Every late
derate must lie below 2.0, above which OpenSTA prints warning 469, and `make derate` fails on one that reaches
it. The least ratios come from a run 2 ns after the opposite edge (tl_inv_1's rise, 0.64, at the first stage of
a fanout-4 chain) and from a fanout-1 stage driven by a fanout-4 stage (tl_nand2_1's fall, 0.36), whose input
OpenSTA takes as a ramp 1.5 times slower than the driver's output edge. The specify delays
in the Verilog models are those of the tables, without derates. A gate-level simulation that needs derated
delays reads the SDF, whose minimum delays carry the early derates and whose typical and maximum delays the late
ones.

The flow sets the arnoldi delay calculator and stops on a slack that is no sane figure. OpenSTA's
effective-capacitance calculators (dmp_ceff_elmore, the default, dmp_ceff_two_pole and ccs_ceff) diverged on
the chain block, reporting slacks beyond 1e17 s, while the output delay threshold equalled the lower slew
threshold (50%). With the output threshold at 66.67% the default calculator times the chain block sanely, and
tests/flow.test keeps both cases.

### Characterising

`make lib` extracts each logic cell with `signoff extract` (build/extracted/), writes one ngspice deck per arc,
cell and corner under build/char/, runs them side by side and writes build/lib/. Each table point is a
transient of its own that starts from the DC operating point of its first input vector, because a Tolas low
keeps falling for microseconds and a rise that starts later is faster. The input is a straight ramp between its
levels and the maximum step is 5 ps. The levels come from the [library] table of signoff/tolas.toml, and the
characteriser stops on an input without levels, on levels outside 0 to 1.8 V, and on a point whose input or
output never crosses its threshold. Input capacitance is the charge over the 1.2 V swing at 40 ps and 4 fF.
Leakage is the power of every source, inputs included, at the DC operating point of every input state with the
inputs at their levels, which is the in-block figure (630 pW for tl_inv_1 with A low at tt, against 10 pW from
a 0 V input). Internal energy is the supply energy of the edge less leakage and, on a rising output, C Vdd^2.
The load is charged from the low level, not from 0 V, so rise energy is negative at large loads.

`make derate` runs chains of each extracted logic cell in ngspice at fanouts of 1 and 4, and alternating 1 and
4, once for each input with the other inputs held where the input switches the output (tl_nand2_1's other
input at 1.8 V, on PHI). The chain input is a straight 0.6 to 1.8 V ramp of 40 ps slew. Every edge of a chain
runs three times: from the DC state, and 2 ns and 10 ns after the opposite edge of the chain input. Each stage
is timed at 1.2 V on both sides. OpenSTA times the same chains, and the ratio of a stage is its ngspice delay
over OpenSTA's. For each cell and output edge the largest ratio over all runs, rounded up to 0.01, is the late
derate, and the least, rounded down and at most 1, is the early derate.

It then checks chains that were not fitted (one stage, five stages, 1-1-4, the 5-stage fanout-4 chain of
specification 6.3, and a tl_nand2_1 chain whose stages take A and B in turn), stage by stage and whole, in every
run. A stage or path fails when its late-derated delay is below ngspice's or its early-derated delay above it,
unless signoff/pending lists it, and a listed miss that no longer misses fails too. At commit 509bb63 every
whole path was bounded, late-derated 1.7% to 62.6% above ngspice and early-derated 1.8% to 61.6% below it, and
one stage missed at each corner (listed on signoff/pending). The chains are named CELL/PIN/SHAPE, and their decks
and OpenSTA runs sit under build/derate/CORNER/CELL/PIN/SHAPE/, with every stage ratio in build/derate/stages.md
and every path in build/derate/paths.md.

After a change to a cell or to the characteriser, update the committed views and commit them:

    make lib-update    # copy build/lib to lib/, rewrite the specify blocks, refit and copy the derates

Sign-off compares the committed Liberty and derates with those just built, and its arcs check simulates the
tables again.

## Static bench

benches/gen.tcl writes benches/static.sp, the deck that sign-off runs at tt and ss on the extracted cells for
specification 6.1 and 6.3. The deck is committed, and `make bench` (part of `make`) fails when it differs from
what the writer gives. After adding a cell to char/setup.tcl or changing the writer, run `make bench-update` and
commit the deck.

For each logic cell the deck enters every input vector from every other one at the worst levels of another
Tolas output (0.72 V for 0, 1.62 V for 1): one instance for each ordered pair, settled at the first vector, moved
to the second at 1 ns with 0.1 ns edges, and read 10 ns later, with four tl_inv_1 loads. It prints the greatest
output that should be 0 as CELL_low_V and the least that should be 1 as CELL_high_V (without the tl_ prefix). A
two-input cell has twelve pairs.

For delay balance, tl_inv_1 is also timed as stage 3 of a chain of five copies of itself, and you add a cell
to these runs in bench::delayCells. An ideal 0 to 1.8 V ramp of 50 ps drives stage 1. Stages 1 to 4 each drive
the next stage and three more copies of the cell, and stage 5 drives four copies, so every stage has a fanout of
4. The source of a chain makes one edge at 1 ns from the DC operating point and the opposite edge 2 ns or 10 ns
later, counted from the start of one edge to the start of the next. Four chains give the three runs of each
edge of stage 3:

| chain | stage 3 moves | runs timed |
|---|---|---|
| inv_1_r2ns | rises, then falls 2 ns later | rise from the DC point, fall 2 ns after a rise |
| inv_1_f2ns | falls, then rises 2 ns later | fall from the DC point, rise 2 ns after a fall |
| inv_1_r10ns | rises, then falls 10 ns later | fall 10 ns after a rise |
| inv_1_f10ns | falls, then rises 10 ns later | rise 10 ns after a fall |

Each delay runs from stage 3's input crossing 1.2 V to its output crossing 1.2 V. A node crosses 1.2 V once in
each direction in a chain, so every measure takes the first rising or falling crossing. The worst of the three
runs of each edge gives tr and tf, from which the deck prints the figure that the inv_1_rise_fall row bounds at
tt. It prints all of these figures at both corners (CELL is the cell name without the tl_ prefix):

| figure | value |
|---|---|
| CELL_imbalance_pct | 100 \|tr - tf\| / min(tr, tf) |
| CELL_rise_dc_ps, CELL_rise_2ns_ps, CELL_rise_10ns_ps | stage 3 rise from the DC point, and 2 ns and 10 ns after a fall |
| CELL_fall_dc_ps, CELL_fall_2ns_ps, CELL_fall_10ns_ps | stage 3 fall from the DC point, and 2 ns and 10 ns after a rise |
| CELL_rise_ps, CELL_fall_ps | tr and tf, the worst of the three runs of each edge |

The deck runs one transient to 15 ns at a 5 ps maximum step. Stage 3 of the 10 ns chains crosses about 1.3 ns
after its source edge at tt and at ss. The control block sets num_threads=1, because ngspice ignores
OMP_NUM_THREADS and otherwise runs the transient on two threads.

While you design, `signoff sim signoff/tolas.toml static --corner tt` prints every figure of the deck.

## Implants at row corners

Rows alternate N and FS and share their rails, so a cell meets the cells beside it, above and below it, and
corner to corner across a rail. Every row cell therefore carries nsdm from y = 0 to 2.38 um and psdm from 2.38 to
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
their islands 0.76 um apart. check/corners.py places every quad of row cells that meet at one point, for both
shared rails and both mirror images, and runs the kit's KLayout deck over them. tests/corners.test runs it on the
built cells, which sign-off's abutment check does not place corner to corner.

## Routing a block

A block is a folder under flow/ with its structural netlist of Tolas cells and a block.tcl that names the top
module and sets the die, the core and the met4 strap pitch. The core's lower edge must lie on a multiple of
8.16 um (two rows), because the VGND stripes are counted from it. The first block, flow/chain/, holds four
chains of eight stages between the inputs a[3:0] and the outputs y[3:0]. Stages 3 and 6 of each chain are
tl_nand2_1 gates that also take the neighbouring chain's net, and the others are tl_inv_1.

    make block                         # route every block in BLOCKS of the Makefile
    make build/block/chain/chain.gds   # route one block

Each block is routed by flow/flow.tcl in its own run folder, build/block/NAME/, which then holds:

| file | contents |
|---|---|
| flow.log | the OpenROAD log, with a `== flow` line giving the time of each step |
| NAME.odb, NAME.def, NAME.v | the routed database, its DEF and the netlist with fill and taps |
| grid_NET.rpt | check_power_grid's report for PHI, PHIB and VGND, written when a net has faults |
| route_drc.rpt | the detailed router's violations, which must be empty |
| NAME.gds, merge.log | the merged GDS that magic/merge.tcl writes, and its log |
| NAME_CORNER.sdf | the SDF of a corner with the derates applied; NAME_CORNER_tables.sdf is OpenSTA's own |

The flow reads the kit's technology LEF and the committed LEF in lef/, places pins, and puts tl_tap_1 at both
ends of every row and at most 26 um apart (`tapcell -distance 13`). flow/pdn.tcl draws PHI and PHIB as followpins
and met4 straps, then, in a second pdngen pass, VGND stripes on the rows' VGND tracks and met4 straps. After
placement and fill the supply pins are connected again, and every supply pin must be on its net and
check_power_grid must pass on PHI, PHIB and VGND before routing. The routed block is timed with the tt Liberty,
the block's constraints.sdc and the tt derates (set TOLAS_CORNER for another corner). Any error stops the flow
with a non-zero status.
After the flow, check/tapgap.tcl reads the DEF, prints the largest tap gap of every row and fails on a row that
does not start with a tap or has taps more than 26 um apart. Sign-off's routed check reads the ODB and the
merged GDS named under [routed] in signoff/tolas.toml.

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
| tests/ | tcltest files and all.tcl, with written inputs in cases/ and fault patches in faults/ |
| reports/ | short reports, each naming the command and commit that made it, such as the sizing of each cell |
| doc/ | the specification and the design review table (design_review.rst) |
