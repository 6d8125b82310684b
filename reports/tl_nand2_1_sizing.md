# tl_nand2_1 sizing

tl_nand2_1 is sized by the method of the tl_inv_1 sizing report: on a chain of five copies of itself at fanout 4,
switching on A with B held at 1.8 V, then against 7.1 at 100 MHz and ss, the static rows of 6.1 and its area.
Section 6.3 binds no NAND, so the chain judges speed alone. It is drawn with these widths:

| device | net (drain, gate, source) | width (um) | drawn as |
|---|---|---|---|
| pull-up A, pfet_01v8 | Y, A, PHI | 0.92 | one finger |
| pull-up B, pfet_01v8 | Y, B, PHI | 0.92 | one finger, sharing the Y contact with pull-up A |
| pull-down A, nfet_01v8 | Y, A, N1 | 0.65 | one finger |
| pull-down B, nfet_01v8 | N1, B, X | 0.65 | one finger, sharing the uncontacted N1 with pull-down A |
| D1, nfet_01v8 | Y, Y, PHI | 0.42 | one finger, at the left edge |
| D2, nfet_01v8 | X, X, PHIB | 15.66 | nine fingers of 1.74, X and PHIB columns alternating |

All lengths are 0.15 um. A drives the pull-down next to Y and B the one next to X. The cell is thirteen sites
wide (5.98 by 4.08 um, 24.40 um2), against nine sites before. Every figure in this report comes from commit
7f6a698 and the commands listed under Runs.

## Bench

The chain and energy decks are those of tests/cases/sizing/sizing.tcl, described in the tl_inv_1 sizing report.
For the NAND, B is held at 1.8 V in the chain, and in the energy deck B is a square wave of twice A's period,
so the energy per period of A is averaged over one period of B. The kit twin is sky130_fd_sc_hd__nand2_1. The
probe (`tclsh tests/cases/probe.tcl tl_nand2_1 MODE CORNER`) gives 7.1 at 100 MHz and the 6.1 reads, with
tl_inv_1 loads at their drawn widths.

## Points tried

Chain delays and energy at tt, 7.1 at ss. The 7.1 margin is the least high less 1.62 V and 0.72 V less the
greatest low, over both clock sets.

| wp / wn / wd1 / wd2 (um) | netlist | sites | worst fall / rise (ps) | sum (ps) | imbalance | 7.1 margin high / low (V) | energy sym / unsym (fJ) |
|---|---|---|---|---|---|---|---|
| 0.92 / 1.74 / 0.42 / 4x1.74 | schematic | | 318 / 664 | 982 | 109% | 0.126 / 0.104 | 10.02 / 13.06 |
| 0.92 / 0.65 / 0.42 / 6x1.74 | schematic | | 199 / 468 | 667 | 134% | 0.126 / 0.056 | 7.82 / 10.45 |
| 0.92 / 0.5 / 0.42 / 9x1.74 | schematic | | 165 / 360 | 525 | 118% | 0.126 / 0.044 | 7.55 / 9.96 |
| 0.92 / 0.42 / 0.42 / 8x1.74 | schematic | | 182 / 378 | 560 | 108% | 0.126 / -0.055 | 7.40 / 9.89 |
| 2.0 / 0.65 / 0.42 / 4x1.74 | schematic | | 426 / 601 | 1027 | 41% | 0.128 / -0.052 | 8.81 / 12.02 |
| 0.92 / 0.65 / 0.42 / 9x1.74 | schematic | | 157 / 374 | 531 | 139% | 0.126 / 0.097 | 7.83 / 10.24 |
| 0.92 / 1.74 / 0.42 / 6.96, drawn before | extracted | 9 | 417 / 766 | 1183 | 84% | | 9.66 / 12.52 |
| 0.92 / 0.65 / 0.42 / 10.44, first redraw | extracted | 10 | 303 / 617 | 920 | 104% | | 7.60 / 10.04 |
| 0.92 / 0.5 / 0.42 / 15.66, second redraw | extracted | 13 | 248 / 522 | 770 | 110% | 0.126 / -0.014 | 7.32 / 9.51 |
| 0.92 / 0.65 / 0.42 / 15.66, drawn | extracted | 13 | 229 / 537 | 765 | 135% | 0.126 / 0.054 | 7.55 / 9.73 |
| sky130_fd_sc_hd__nand2_1 | kit | 3 | 33 / 224 | 257 | | | 19.28 (static 1.8 V) |

The drawn cell at ss reads 266 / 527 ps (792 ps) and 8.12 / 10.33 fJ, and the kit twin 51 / 247 ps and 19.48 fJ.
The 7.1 margins of the schematic rows come from the probe's single D2 of the same total width.

## Result

The chain sum of the drawn cell is 765 ps at tt, 64.7% of the 1183 ps that the cell drawn before reads in the
same chain, and under the aim of 813 ps (65% of 1250 ps, the figure that the resizing was planned on). Energy
per input period falls by 22% in both clock sets, and the cell takes 39% of the kit NAND's energy with
symmetric clocks and 50% with unsymmetrical ones. The kit twin's sum is 257 ps, so the Tolas NAND is 3.0 times
slower in the same chain.

| figure | extracted tt | extracted ss |
|---|---|---|
| 6.1 output 0, inputs at 1.62 V (V) | 0.452 | 0.411 |
| 6.1 output 1 (V) | 1.800 | 1.800 |
| 7.1 symmetric high / low (V) | 1.793 / 0.602 | 1.791 / 0.590 |
| 7.1 unsymmetrical high / low (V) | 1.747 / 0.658 | 1.746 / 0.666 |

The 6.1 figures are sign-off's runs of benches/static.sp, and the 7.1 figures the probe's. Both hold, the
unsymmetrical low at ss by 54 mV. The Liberty at tt gives A to Y 0.186 ns rising and 0.078 ns falling at 0.04 ns
and 4 fF, and B to Y 0.209 and 0.092 ns.

## Why these widths

The chain behaves as tl_inv_1's does. The rise waits for the driver's fall and fights its own pull-down stack,
whose gates sit at the driver's low of about 0.5 V. A wide D2 and narrow pull-downs make the chain faster, and
the pull-ups stay at 0.92 um because their gates load the driver.

The pull-downs cannot shrink as far as the inverter's. Two of them stand in series between Y and D2, so the 7.1
low at 100 MHz rises as they narrow. At 0.42 um the schematic reads an unsymmetrical low of 0.775 V at ss, and
the second redraw, with 0.5 um pull-downs and nine D2 fingers, read 0.734 V extracted, 14 mV over the bound
although its chain sum (770 ps) met the aim. Widening the pull-downs to 0.65 um brought the extracted low to
0.666 V and left the chain sum where it was (765 ps), the fall faster and the rise slower by about as much. 7.1 therefore
binds the pull-down width, and the chain binds D2, which takes nine fingers and the cell's thirteen sites.

Pull-ups of 2.0 um with four D2 fingers balance the chain best (41%), but that point is the slowest and misses
7.1 (an unsymmetrical low of 0.772 V at ss).

## Runs

All at commit 7f6a698, from the project's root:

    tclsh tests/cases/sizing/sizing.tcl -jobs 6 "tl_nand2_1 schematic tt 0.92 1.74 0.42 4x1.74" \
        "tl_nand2_1 schematic tt 0.92 0.65 0.42 6x1.74" "tl_nand2_1 schematic tt 0.92 0.5 0.42 9x1.74" \
        "tl_nand2_1 schematic tt 0.92 0.42 0.42 8x1.74" "tl_nand2_1 schematic tt 2.0 0.65 0.42 4x1.74" \
        "tl_nand2_1 schematic tt 0.92 0.65 0.42 9x1.74" "tl_nand2_1 extracted tt" "tl_nand2_1 extracted ss" \
        "tl_nand2_1 kit tt" "tl_nand2_1 kit ss"
    tclsh tests/cases/probe.tcl tl_nand2_1 schematic ss WP WN WD     # one run for each schematic row
    tclsh tests/cases/probe.tcl tl_nand2_1 extracted tt
    tclsh tests/cases/probe.tcl tl_nand2_1 extracted ss
    signoff run signoff/tolas.toml                                   # 6.1 rows, through benches/static.sp

The cell drawn before is the layout of commit e3a32d0, and its extracted row is the same sizing runner on that
layout's netlist. The two redraws were not committed; their rows are the runner and the probe on their extracted
netlists.
