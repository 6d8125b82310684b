# tl_nand2_1 sizing

tl_nand2_1 is drawn with the widths below. They were chosen on the 7.1 swing bench at fx = 100 MHz in both clock
sets and on the worst input levels of 6.1, at tt and ss, first on the schematic and then on the netlist that
`signoff extract` writes from the layout. Every figure in this report comes from commit 82c0642 and the commands
listed under Runs.

| device | net (drain, gate, source) | width (um) | drawn as |
|---|---|---|---|
| pull-up A, pfet_01v8 | Y, A, PHI | 0.92 | one finger |
| pull-up B, pfet_01v8 | Y, B, PHI | 0.92 | one finger, sharing the Y contact with pull-up A |
| pull-down A, nfet_01v8 | Y, A, N1 | 1.74 | one finger |
| pull-down B, nfet_01v8 | N1, B, X | 1.74 | one finger, sharing the uncontacted N1 with pull-down A |
| D1, nfet_01v8 | Y, Y, PHI | 0.42 | one finger |
| D2, nfet_01v8 | X, X, PHIB | 6.96 | four fingers of 1.74 |

All lengths are 0.15 um. The cell is nine sites wide (4.14 by 4.08 um). A drives the pull-down next to Y and B
the one next to X.

## Probe

The deck is tests/cases/tl_nand2_1_probe.sp, and `tclsh tests/cases/probe.tcl tl_nand2_1 MODE CORNER` runs it in
a run folder of its own under build/probe/. One transient of 40 ns with a 5 ps maximum step holds three sets of
circuits, each on the cell under test with PHI at 1.8 V and PHIB and VGND at 0 V unless stated.

- The worst input levels of 6.1. Each of the twelve ordered pairs of input vectors has its own instance with
  four tl_inv_1 loads. The inputs start settled at the first vector, move to the second at 1 ns with 0.1 ns
  edges between 0.72 and 1.62 V, and the output is read 10 ns later. The high figure is the least of the nine
  pairs that end with an output of 1, and the low figure the greatest of the three that end at AB = 11.
- The 7.1 bench at fx = 100 MHz in both clock sets: the clocks of section 4 at fc = 400 MHz, A a 0 to 1.8 V
  square wave of period Ts and B of period 2 Ts, with 0.1 ns edges, and 10 fF on Y. Y is sampled at the last PHI
  crest of input levels 4 to 7, which are AB = 00, 10, 01 and 11.
- Delays in the 6.3 fixture, for reference only, since 6.3 binds no NAND. An ideal 50 ps ramp drives a
  tl_inv_1, which drives one input while the other sits at 1.8 V, and the output drives four tl_inv_1. Each
  edge starts from the settled state.

The schematic run (tests/cases/tl_nand2_1_probe_schematic.spice) gives each device the drain and source areas
of an unshared contacted diffusion 0.29 um long, and its tl_inv_1 loads have the drawn widths of tl_inv_1. The
extracted run uses the extracted tl_nand2_1 and tl_inv_1 with their wiring capacitance.

## Result

| figure | schematic tt | schematic ss | extracted tt | extracted ss |
|---|---|---|---|---|
| 6.1 output 1, least of nine pairs (V) | 1.799 | 1.799 | 1.799 | 1.799 |
| 6.1 output 0, greatest of three pairs (V) | 0.458 | 0.425 | 0.485 | 0.450 |
| 7.1 symmetric high (V) | 1.792 | 1.789 | 1.792 | 1.789 |
| 7.1 symmetric low (V) | 0.589 | 0.579 | 0.619 | 0.605 |
| 7.1 unsymmetrical high (V) | 1.746 | 1.746 | 1.746 | 1.745 |
| 7.1 unsymmetrical low (V) | 0.619 | 0.616 | 0.654 | 0.649 |
| rise on A / fall on A (ps) | 271.1 / 233.4 | 269.6 / 266.9 | 327.8 / 336.0 | 310.6 / 400.1 |
| rise on B / fall on B (ps) | 339.7 / 320.3 | 339.7 / 377.5 | 387.0 / 418.2 | 367.5 / 499.2 |

On the extracted netlist the cell meets every 7.1 bound at 100 MHz at both corners and both 6.1 rows. The
tightest margin is again the unsymmetrical low, 0.066 V under 0.72 V at tt, a little more than tl_inv_1's
0.061 V. The static bench, benches/static.sp, reads the same 6.1 figures under signoff (0.485 V at tt).

## Why these widths

The low of a 2PASCL stage is set by the path from Y through the pull-down and D2 to PHIB, and in the NAND two
series nfets stand in that path. The schematic sweep at wp = 0.92 um shows that D2 sets the low and the series
pull-downs barely move it.

| wn | wd | unsym low tt / ss (V) | sym low tt / ss (V) | 6.1 low tt / ss (V) | rise / fall on A, tt (ps) |
|---|---|---|---|---|---|
| 1.74 | 3.48 | 0.689 / 0.697 | 0.646 / 0.640 | 0.498 / 0.466 | 274.3 / 361.9 |
| 1.74 | 5.22 | 0.653 / 0.662 | 0.618 / 0.614 | 0.478 / 0.445 | 277.0 / 279.7 |
| 1.74 | 6.96 | 0.619 / 0.616 | 0.589 / 0.579 | 0.458 / 0.425 | 271.1 / 233.4 |
| 2.61 | 3.48 | 0.682 / 0.685 | 0.647 / 0.640 | 0.503 / 0.471 | 302.8 / 269.9 |
| 2.61 | 5.22 | 0.648 / 0.652 | 0.620 / 0.615 | 0.483 / 0.450 | 305.5 / 210.0 |
| 2.61 | 6.96 | 0.616 / 0.610 | 0.592 / 0.581 | 0.463 / 0.429 | 298.2 / 178.7 |
| 3.48 | 3.48 | 0.682 / 0.684 | 0.651 / 0.645 | 0.508 / 0.477 | 331.5 / 226.3 |
| 3.48 | 5.22 | 0.648 / 0.652 | 0.624 / 0.620 | 0.487 / 0.456 | 334.4 / 178.1 |
| 3.48 | 6.96 | 0.618 / 0.611 | 0.597 / 0.585 | 0.467 / 0.434 | 325.7 / 154.4 |

Each 1.74 um of D2 lowers the unsymmetrical low by about 35 mV, while doubling the pull-downs lowers it by 13 mV
at most and slows the rise by a fifth, because the driver's low of about 0.6 V keeps the wider pull-down partly
on. A pull-down wider than 1.74 um would also need two fingers per series device on the template (the
n-diffusion is at most 1.745 um tall), which doubles the stack. The pull-downs therefore stay at one finger of
1.74 um each, and D2 takes the width.

Extraction raised the unsymmetrical low by about 35 mV, more than for tl_inv_1 (13 mV). A variant with three D2
fingers (5.22 um, eight sites), tests/cases/tl_nand2_1_d2x3.patch, read 0.672 V at tt and 0.671 V at ss when
extracted, 0.048 V inside the bound. Four fingers give 0.654 and 0.649 V for one more site, so the cell is drawn
with four.

The pull-ups are each 0.92 um, as in tl_inv_1. One pull-up charges Y in every rise, so the NAND rises on A about
as fast as tl_inv_1 (327.8 against 334.7 ps extracted at tt), and its highs follow the PHI crest. A rise on B is
slower (387.0 ps), because the pull-up then also charges N1 through the pull-down on A, which is on.

## Timing

`make lib-update` at commit 82c0642 wrote the NAND's arcs from A and B into both Liberty files and its specify
block from the tt tables (at 0.04 ns and 4 fF):

| arc | rise (ns) | fall (ns) |
|---|---|---|
| A to Y | 0.074 | 0.072 |
| B to Y | 0.091 | 0.163 |

The same run fitted its late derates on chains of the extracted cell, one for each input with the other at
1.8 V: output rise 2.67 and fall 3.04 at tt, 2.38 and 2.56 at ss, with early derates of 0.93 and 0.94. Two
unfitted cases leave single stages optimistic, a stage on B driven by a stage on A (3.4% at tt) and the fanout-4
stage of a 1-1-4 chain (6.0% at tt). They are listed on signoff/pending, and the design review records them as
C4. signoff's arcs check simulates every table again and passes (70 of 70 items with tl_inv_1).

## Runs

All at commit 82c0642, on one ngspice thread per run:

    signoff extract signoff/tolas.toml tl_nand2_1
    signoff extract signoff/tolas.toml tl_inv_1
    tclsh tests/cases/probe.tcl tl_nand2_1 schematic tt 0.92 "1.74 2.61 3.48" "3.48 5.22 6.96"
    tclsh tests/cases/probe.tcl tl_nand2_1 schematic ss 0.92 "1.74 2.61 3.48" "3.48 5.22 6.96"
    tclsh tests/cases/probe.tcl tl_nand2_1 extracted tt
    tclsh tests/cases/probe.tcl tl_nand2_1 extracted ss

The three-finger variant was extracted from a copy of the project with the patch applied (`git apply
tests/cases/tl_nand2_1_d2x3.patch`, then `signoff extract signoff/tolas.toml tl_nand2_1` in the copy), and probed
with `TOLAS_PROBE_NETLIST` set to that netlist:

    TOLAS_PROBE_NETLIST=COPY/build/extracted/tl_nand2_1.spice tclsh tests/cases/probe.tcl tl_nand2_1 extracted tt 0.92 1.74 5.22
    TOLAS_PROBE_NETLIST=COPY/build/extracted/tl_nand2_1.spice tclsh tests/cases/probe.tcl tl_nand2_1 extracted ss 0.92 1.74 5.22

The widths on the command line only label the row of an extracted run.
