# tl_inv_1 sizing

tl_inv_1 is drawn with the widths below. They were chosen on the 6.3 delay fixture and the 7.1 swing bench at
fx = 100 MHz, first on the schematic and then on the netlist that `signoff extract` writes from the layout.
Every figure in this report comes from commit 47ba54d and the commands listed under Runs.

| device | net (drain, gate, source) | width (um) | drawn as |
|---|---|---|---|
| pull-up, pfet_01v8 | Y, A, PHI | 0.92 | one finger |
| pull-down, nfet_01v8 | Y, A, X | 1.74 | one finger |
| D1, nfet_01v8 | Y, Y, PHI | 0.42 | one finger |
| D2, nfet_01v8 | X, X, PHIB | 3.48 | two fingers of 1.74 sharing the PHIB contact |

All lengths are 0.15 um. The cell is six sites wide (2.76 by 4.08 um).

## Probe

The deck is tests/cases/tl_inv_1_probe.sp, and tests/cases/tl_inv_1_probe.tcl runs it at one corner in a run
folder of its own under build/probe/. It holds four circuits, all on the cell under test, and runs one
transient of 40 ns with a 5 ps maximum step.

- The 6.3 fixture. An ideal 0 to 1.8 V ramp of 50 ps drives a tl_inv_1, which drives the cell, which drives
  the inputs of four tl_inv_1. PHI is 1.8 V and PHIB and VGND are 0 V. The delay runs from the cell's own input
  crossing 0.9 V to its output crossing 0.9 V. The first rise starts from the DC operating point, as 6.2 does
  for Liberty, and a second rise follows the fall by 10 ns.
- The same cell driven from an ideal 50 ps input, for comparison with Liberty's input waveform.
- The worst input levels of 6.1: 0.72 V and 1.62 V, each held 10 ns and read at its end, with four tl_inv_1
  loads.
- The 7.1 bench at fx = 100 MHz in both clock sets: the clocks of section 4 at fc = 400 MHz, a 0 to 1.8 V square
  wave on A with 0.1 ns edges, and 10 fF on Y. Y is sampled at the last PHI crest of input levels 4 to 7, the
  third and fourth input periods.

The schematic run uses tests/cases/tl_inv_1_probe_schematic.spice, in which each device has the drain and
source areas of an unshared contacted diffusion 0.29 um long. The extracted run uses the layout's own netlist
with its wiring capacitance.

## Result

| figure | schematic tt | schematic ss | extracted tt | extracted ss |
|---|---|---|---|---|
| rise from the settled low (ps) | 281.7 | 274.3 | 334.7 | 317.2 |
| fall (ps) | 254.5 | 312.4 | 334.6 | 405.0 |
| imbalance, settled start (%) | 10.7 | 13.9 | 0.02 | 27.7 |
| rise 10 ns after the fall (ps) | 202.6 | 205.8 | 237.6 | 237.7 |
| imbalance, 10 ns start (%) | 25.6 | 51.8 | 40.9 | 70.4 |
| driver low 0.5 ns after its fall (V) | 0.620 | 0.610 | 0.633 | 0.624 |
| rise from an ideal 0 V input (ps) | 82.2 | 88.4 | 94.6 | 100.3 |
| fall from an ideal 1.8 V input (ps) | 223.6 | 273.6 | 293.7 | 356.3 |
| output 1, input at 0.72 V (V) | 1.800 | 1.800 | 1.800 | 1.800 |
| output 0, input at 1.62 V (V) | 0.485 | 0.448 | 0.500 | 0.465 |
| 7.1 symmetric high (V) | 1.793 | 1.791 | 1.793 | 1.790 |
| 7.1 symmetric low (V) | 0.621 | 0.608 | 0.631 | 0.618 |
| 7.1 unsymmetrical high (V) | 1.747 | 1.746 | 1.746 | 1.746 |
| 7.1 unsymmetrical low (V) | 0.646 | 0.642 | 0.659 | 0.654 |

On the extracted netlist the cell meets 6.3 at tt from the settled start (0.02% against 10%) and every 7.1
bound at 100 MHz at both corners. The tightest margin is the unsymmetrical low, 0.061 V under 0.72 V at tt.
The worst-level reads of 6.1 hold by 0.18 V or more. These are probe figures; the static and swing benches
that judge the rows are later steps.

On the schematic alone the drawn widths read 10.7% at tt, just past the bound. The schematic has no wiring,
and the rows of the specification judge the extracted netlist. Extraction slowed the fall more than the rise,
so the pull-up that balanced the schematic (about 1.05 um) left the extracted fall too slow. The pull-up was
then narrowed on the extracted fixture until the two crossed, at 0.92 um.

## Why these widths

D2 sets the low level. Each 0.5 um of D2 lowers the 7.1 unsymmetrical low by about 12 mV, while the pull-down
and the pull-up barely move it. The n-diffusion can be 1.745 um tall at most on the template, because the gate
end caps must stay 0.105 um from the row edge, so D2 is two fingers of that height. The pull-down shares its X
diffusion with a D2 finger, and a drain must reach 0.25 um past each gate, so the pull-down takes the same
height. The pull-up then balances the rise against the fall.

A wider pull-down slows the rise in the 6.3 fixture, because the driver's low of about 0.63 V keeps it partly
on. The same cell rises 3.5 times faster from an ideal 0 V input, which is the case that the second review
raised against Liberty (doc/design_review.rst, Q1).

The schematic sweep below (settled start, 6.3 at tt, lows of 7.1 at 100 MHz) shows the trade.

| wp | wn | wd | tt: rise / fall (ps) | tt: imbalance (%) | unsym low tt / ss (V) | sym low tt / ss (V) |
|---|---|---|---|---|---|---|
| 0.84 | 1.5 | 3 | 275.3 / 267.4 | 3.0 | 0.660 / 0.655 | 0.629 / 0.616 |
| 0.92 | 1.5 | 3 | 261.8 / 274.1 | 4.7 | 0.660 / 0.656 | 0.630 / 0.616 |
| 1 | 1.5 | 3 | 251.1 / 281.2 | 12.0 | 0.661 / 0.656 | 0.630 / 0.617 |
| 1.1 | 1.5 | 3 | 240.4 / 288.6 | 20.1 | 0.661 / 0.657 | 0.631 / 0.618 |
| 0.84 | 1.5 | 3.48 | 271.9 / 245.9 | 10.6 | 0.648 / 0.645 | 0.620 / 0.608 |
| 0.92 | 1.5 | 3.48 | 258.6 / 251.8 | 2.7 | 0.648 / 0.645 | 0.621 / 0.609 |
| 1 | 1.5 | 3.48 | 248.0 / 258.1 | 4.1 | 0.649 / 0.646 | 0.621 / 0.609 |
| 1.1 | 1.5 | 3.48 | 237.4 / 264.6 | 11.5 | 0.649 / 0.647 | 0.622 / 0.610 |
| 0.84 | 1.74 | 3 | 301.2 / 271.5 | 11.0 | 0.657 / 0.651 | 0.629 / 0.615 |
| 0.92 | 1.74 | 3 | 285.5 / 277.0 | 3.1 | 0.658 / 0.652 | 0.630 / 0.616 |
| 1 | 1.74 | 3 | 273.1 / 282.9 | 3.6 | 0.658 / 0.653 | 0.630 / 0.617 |
| 1.1 | 1.74 | 3 | 260.7 / 289.0 | 10.9 | 0.658 / 0.653 | 0.631 / 0.617 |
| 0.84 | 1.74 | 3.48 | 297.3 / 249.9 | 19.0 | 0.646 / 0.641 | 0.620 / 0.608 |
| 0.92 | 1.74 | 3.48 | 281.7 / 254.5 | 10.7 | 0.646 / 0.642 | 0.621 / 0.608 |
| 1 | 1.74 | 3.48 | 269.6 / 259.7 | 3.8 | 0.647 / 0.643 | 0.621 / 0.609 |
| 1.1 | 1.74 | 3.48 | 257.2 / 265.0 | 3.0 | 0.647 / 0.643 | 0.622 / 0.610 |

## Open points

- Section 6.3 does not say what state the rise starts from. From the settled low the extracted cell balances;
  a rise 10 ns after the fall is 29% shorter, and the imbalance is then 41%, a miss. No single pull-up meets
  both, because the two rises differ by more than 10%. The static bench must name its start. The case is on the
  pending list (brief:spec:6.3_start_state).
- At ss the extracted imbalance is 28%. Section 6.3 binds at tt only.
- A 100 ps maximum step reads the extracted fixture at tt as 321.8 ps rise and 334.2 ps fall, 3.9% imbalance,
  against 0.02% at 5 ps. The static bench must measure delays at 5 ps (pending row brief:bench:static_step).
- The probe covers 7.1 at 100 MHz only. The 10 MHz rows, mismatch and the other corners come with the swing
  benches.

## Runs

All at commit 47ba54d, on one ngspice thread per run:

    signoff extract signoff/tolas.toml tl_inv_1
    tclsh tests/cases/tl_inv_1_probe.tcl schematic tt
    tclsh tests/cases/tl_inv_1_probe.tcl schematic ss
    tclsh tests/cases/tl_inv_1_probe.tcl extracted tt
    tclsh tests/cases/tl_inv_1_probe.tcl extracted ss
    tclsh tests/cases/tl_inv_1_probe.tcl extracted tt 0.92 1.74 3.48 100p
    tclsh tests/cases/tl_inv_1_probe.tcl schematic tt "0.84 0.92 1.0 1.1" "1.5 1.74" "3.0 3.48"
    tclsh tests/cases/tl_inv_1_probe.tcl schematic ss "0.84 0.92 1.0 1.1" "1.5 1.74" "3.0 3.48"

tests/probe.test checks the deck's delays against crossings read from its own waveform, and its high levels
against the PHI crest, at one point.

## Since then

The runner is now tests/cases/probe.tcl, which takes the cell first, so the runs above read
`tclsh tests/cases/probe.tcl tl_inv_1 schematic tt` and so on.

The static bench, benches/static.sp, now judges 6.1 and 6.3 under signoff (see the tl_nand2_1 sizing report
for its commit). It starts the fall from the settled state as well, whereas this probe's fall follows the
rise by 10 ns, when the driver's low has not settled. At tt the bench reads a rise of 334.7 ps (the probe's
figure), a fall of 355.8 ps against the probe's 334.6 ps, and 6.3% imbalance, inside the 10% bound. Its
worst-level reads are 0.499 V and 1.799 V, the probe's within 1 mV. The 5 ps step and the settled start of
the two open points above are both in the bench, and their pending rows are gone.
