# tl_inv_1 sizing

tl_inv_1 is sized on the chain of specification 6.3, where each stage is driven and loaded by copies of itself,
and then held against 7.1 at 100 MHz and ss, the static rows of 6.1 and its area. It is drawn with these widths:

| device | net (drain, gate, source) | width (um) | drawn as |
|---|---|---|---|
| pull-up, pfet_01v8 | Y, A, PHI | 0.92 | one finger |
| pull-down, nfet_01v8 | Y, A, X | 0.42 | one finger |
| D1, nfet_01v8 | Y, Y, PHI | 0.42 | one finger |
| D2, nfet_01v8 | X, X, PHIB | 10.44 | six fingers of 1.74, X and PHIB columns alternating |

All lengths are 0.15 um. The cell is nine sites wide (4.14 by 4.08 um, 16.89 um2), against six sites before.
Every figure in this report comes from commit 7f6a698 and the commands listed under Runs.

## Bench

tests/cases/sizing/sizing.tcl writes and runs two decks for each point, one ngspice thread each.

- The chain. Five copies of the cell in a row, each driving the next and three more copies, so every stage has a
  fanout of 4. The chain input is a straight ramp between 0.6 and 1.8 V, and every node is timed at 1.2 V, as
  the characteriser does. Each edge runs from the DC state and 2 ns and 10 ns after the opposite edge, and the
  worst of the three runs of each edge of stage 3 is taken. The chain is the one that `make derate` uses, so the
  figures are those of char/chain.tcl.
- Energy. The cell drives 10 fF under the power clocks of section 4 at fx = 10 MHz, with A a 0 to 1.8 V square
  wave of 0.1 ns edges. The energy is the work of the PHI and PHIB sources from 200 to 400 ns, per input period.

A point is the schematic with given widths (each device with an unshared contacted diffusion 0.29 um long, a
width written NxW being N fingers), the extracted layout, or the kit twin sky130_fd_sc_hd__inv_1, which sits in
the same chain with VPWR on PHI and is timed the same way. Its own Liberty times at 0.9 V, so its chain figures
compare with the Tolas rows here, not with its data sheet. Its energy is that of a static 1.8 V supply.

The swing of 7.1 and the worst-level reads of 6.1 come from the probe, `tclsh tests/cases/probe.tcl tl_inv_1
MODE CORNER`, whose 7.1 bench drives 10 fF at fx = 100 MHz in both clock sets. Its schematic takes D2 as one
device.

## Points tried

Chain delays and energy at tt, 7.1 at ss (the corner where the lows are highest). The 7.1 margin is the least
high less 1.62 V and 0.72 V less the greatest low, over both clock sets.

| wp / wn / wd1 / wd2 (um) | netlist | sites | worst fall / rise (ps) | sum (ps) | imbalance | 7.1 margin high / low (V) | energy sym / unsym (fJ) |
|---|---|---|---|---|---|---|---|
| 0.92 / 1.74 / 0.42 / 2x1.74 | schematic | | 405 / 628 | 1033 | 55% | 0.126 / 0.078 | 14.72 / 20.79 |
| 1.26 / 0.65 / 0.42 / 4x1.74 | schematic | | 230 / 416 | 646 | 81% | 0.128 / 0.106 | 13.27 / 18.82 |
| 0.92 / 0.42 / 0.42 / 6x1.74 | schematic | | 142 / 348 | 490 | 145% | 0.126 / 0.080 | 12.62 / 17.72 |
| 0.92 / 0.65 / 0.42 / 20 | schematic | | 101 / 293 | 394 | 189% | 0.126 / 0.173 | 13.29 / 17.96 |
| 2.0 / 0.65 / 0.42 / 6 | schematic | | 271 / 408 | 678 | 50% | 0.128 / 0.076 | 14.28 / 20.21 |
| 2.52 / 0.42 / 0.42 / 2 | schematic | | 643 / 656 | 1300 | 2% | 0.129 / -0.428 | 14.88 / 21.30 |
| 0.92 / 1.74 / 0.42 / 3.48, drawn before | extracted | 6 | 504 / 740 | 1244 | 47% | | 15.33 / 21.37 |
| 1.26 / 0.65 / 0.42 / 6.96, first redraw | extracted | 7 | 349 / 549 | 898 | 57% | | 14.01 / 19.51 |
| 0.92 / 0.42 / 0.42 / 10.44, drawn | extracted | 9 | 260 / 547 | 808 | 110% | 0.126 / 0.020 | 13.05 / 17.98 |
| sky130_fd_sc_hd__inv_1 | kit | 3 of 2.72 um (3.75 um2) | 18 / 199 | 217 | | | 35.81 (static 1.8 V) |

The drawn cell at ss reads 315 / 564 ps (880 ps) and 13.97 / 19.07 fJ, and the kit twin 26 / 217 ps and
36.02 fJ. The 7.1 margins of the schematic rows come from the probe's single D2 of the same total width.

## Result

The chain sum of the drawn cell is 808 ps at tt, 65.0% of the 1244 ps that the cell drawn before read, against an
aim of 809 ps. Energy per input period falls by 15 to 16% in both clock sets, and the cell takes 36% of the kit
inverter's energy with symmetric clocks and 50% with unsymmetrical ones. The kit twin's sum is 217 ps, so the
Tolas inverter is 3.7 times slower in the same chain.

| figure | extracted tt | extracted ss |
|---|---|---|
| 6.3 in static.sp: rise, DC / 2 ns / 10 ns (ps) | 516.0 / 438.7 / 461.6 | 540.7 / 478.5 / 510.7 |
| 6.3 in static.sp: fall, DC / 2 ns / 10 ns (ps) | 173.1 / 258.8 / 258.7 | 194.4 / 313.9 / 312.7 |
| 6.3 imbalance | 99.4% | 72.2% |
| 6.1 output 0, input at 1.62 V (V) | 0.457 | 0.417 |
| 6.1 output 1, input at 0.72 V (V) | 1.800 | 1.800 |
| 7.1 symmetric high / low (V) | 1.794 / 0.608 | 1.792 / 0.607 |
| 7.1 unsymmetrical high / low (V) | 1.747 / 0.660 | 1.746 / 0.700 |

The 6.3 and 6.1 figures are sign-off's own runs of benches/static.sp. 6.1 holds, and 7.1 holds at 100 MHz with
the unsymmetrical low at ss as the tightest margin, 20 mV. 6.3 is missed and stays on the pending list.

## Why these widths

In the chain the rise is the slow edge. It waits for the driver's fall, and the driver's low of about 0.5 V keeps
the next pull-down partly on, so every stage's rise fights its own pull-down. Three things speed it up: a wide D2,
which makes the driver fall fast, a narrow pull-down, which fights less and loads the driver less, and a pull-up
no wider than it needs to be, because its gate loads the driver too. D2 loads no driver, so it buys speed for
area alone. The drawn cell therefore takes the narrowest pull-down, the pull-up of the cell drawn before, and the
six D2 fingers that fit in nine sites.

A faster rise comes with a faster fall, so the imbalance of 6.3 grows as the chain gets faster. The only
balanced point found, 2.52 / 0.42 / 0.42 / 2 um at 2%, is the slowest in the table (1300 ps) and reads a 7.1
unsymmetrical low of 1.148 V at ss, 0.43 V over the bound, with its D2 of 2 um.
No point met both 6.3 and 7.1, so 7.1 binds, and 6.3 stays a listed miss (tolas:spec:inv_1_rise_fall).

Extraction adds about 210 to 320 ps to the chain sum of the fingered schematic, and more as the cell gets faster. The first
redraw (seven sites, 1.26 / 0.65 / 6.96) read 898 ps extracted, over the aim, so the pull-down was narrowed to
0.42 um and D2 grew to six fingers. The pull-down of 0.42 um keeps the 7.1 lows within bound at ss, by 20 mV in
the unsymmetrical set.

## Runs

All at commit 7f6a698, from the project's root:

    tclsh tests/cases/sizing/sizing.tcl -jobs 6 "tl_inv_1 schematic tt 0.92 1.74 0.42 2x1.74" \
        "tl_inv_1 schematic tt 1.26 0.65 0.42 4x1.74" "tl_inv_1 schematic tt 0.92 0.42 0.42 6x1.74" \
        "tl_inv_1 schematic tt 0.92 0.65 0.42 20" "tl_inv_1 schematic tt 2.0 0.65 0.42 6" \
        "tl_inv_1 schematic tt 2.52 0.42 0.42 2" "tl_inv_1 extracted tt" "tl_inv_1 extracted ss" \
        "tl_inv_1 kit tt" "tl_inv_1 kit ss"
    tclsh tests/cases/probe.tcl tl_inv_1 schematic ss WP WN WD     # one run for each schematic row
    tclsh tests/cases/probe.tcl tl_inv_1 extracted tt
    tclsh tests/cases/probe.tcl tl_inv_1 extracted ss
    signoff sim signoff/tolas.toml static --corner tt
    signoff sim signoff/tolas.toml static --corner ss

The cell drawn before is the layout of commit e3a32d0, and its extracted row is the same sizing runner on that
layout's netlist. The first redraw was not committed; its row is the runner on its extracted netlist. tests/sizing.test
checks the runner, and one energy figure against C Vdd^2: the kit inverter takes 35.81 fJ per period from its
1.8 V supply with 10 fF, between 32.4 fJ and twice that.
