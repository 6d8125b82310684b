# tl_xor2_1 sizing

tl_xor2_1 gives X = A ^ B in two 2PASCL stages. A NOR2 stage drives the inner net N = !(A | B), and an AOI21
stage gives X = !((A & B) | N). Each stage has its own D1, its own D2 and its own inner node, X1 for the NOR2 and
X2 for the AOI21. The cell is sized by the method of the tl_nand2_1 sizing report, on chains of five copies of
itself at fanout 4, then held against 7.1 at 100 MHz and ss, the static rows of 6.1 and its area. It is drawn with
these widths:

| stage | device | net (drain, gate, source) | width (um) | drawn as |
|---|---|---|---|---|
| NOR2 | pull-up A (xpa1), pfet_01v8 | P1, A, PHI | 0.84 | one finger |
| NOR2 | pull-up B (xpb1), pfet_01v8 | N, B, P1 | 0.84 | one finger, sharing the uncontacted P1 with pull-up A |
| NOR2 | pull-down A (xna1), nfet_01v8 | N, A, X1 | 0.42 | one finger |
| NOR2 | pull-down B (xnb1), nfet_01v8 | N, B, X1 | 0.42 | one finger, sharing the X1 contact with pull-down A |
| NOR2 | D1 (xd11), nfet_01v8 | N, N, PHI | 0.42 | one finger, sharing an N contact with pull-down A |
| NOR2 | D2 (xd21), nfet_01v8 | X1, X1, PHIB | 8.70 | five fingers of 1.74 at the left edge |
| AOI21 | pull-up A (xpa2), pfet_01v8 | P2, A, PHI | 1.26 | one finger |
| AOI21 | pull-up B (xpb2), pfet_01v8 | P2, B, PHI | 1.26 | one finger, sharing the PHI contact with pull-up A |
| AOI21 | pull-up N (xpn2), pfet_01v8 | X, N, P2 | 1.26 | one finger, sharing a P2 contact with pull-up B |
| AOI21 | pull-down A (xna2), nfet_01v8 | X, A, N2 | 0.74 | one finger |
| AOI21 | pull-down B (xnb2), nfet_01v8 | N2, B, X2 | 0.74 | one finger, sharing the uncontacted N2 with pull-down A |
| AOI21 | pull-down N (xnn2), nfet_01v8 | X, N, X2 | 0.74 | one finger, sharing the X2 contact with pull-down B |
| AOI21 | D1 (xd12), nfet_01v8 | X, X, PHI | 0.42 | one finger, sharing an X contact with pull-down A |
| AOI21 | D2 (xd22), nfet_01v8 | X2, X2, PHIB | 19.14 | eleven fingers of 1.74 at the right edge |

All lengths are 0.15 um. The cell is 27 sites wide (12.42 by 4.08 um, 50.67 um2), against 7 sites of the kit's
own, shorter template for sky130_fd_sc_hd__xor2_1 (3.22 by 2.72 um, 8.76 um2), 5.8 times its area. Every figure in this report comes from the working tree on top of commit 54c461f and the
commands listed under Runs.

## Layout

The two D2 arrays take the ends of the cell and the logic sits between them, the NOR2 beside its own array and the
AOI21 beside its own. The pull-downs and both D1 stand along the top of the n row, and the contacts of X1 and X2
reach their arrays through li1 below them. Each input joins its two gate lines in poly under the n row, A on the
outer pair and B on the inner pair, and N reaches the gate line of the AOI21 through a poly jog under the n row.
No met1 is drawn besides the rails. The joins and the jog need the room below the AOI21 pull-downs, which holds
them to about 0.75 um.

| pin | layer | centre x (um) | free met1 tracks |
|---|---|---|---|
| A | li1 | 5.75 | 2, 3 |
| B | li1 | 4.83 | 1, 2 |
| X | li1 | 4.83 | 4, 5, 7 to 10 |

## Bench

tests/cases/sizing/xor_chain.tcl writes and runs the decks of each point, one ngspice process on one thread per
deck, side by side from a makefile under the job count that you give it (`-jobs`). `-decks` picks some of the deck
groups below, and `-read` reads the run folders of an earlier run. The chain decks and their reader are those of
the derate chains in char/chain.tcl, and the netlists of the points, the energy deck, the stage 3 reader and the
makefile run come from the tl_inv_1 and tl_nand2_1 runner, tests/cases/sizing/sizing.tcl.

| group | decks |
|---|---|
| chain | One deck for each case below. Five copies in a row, each driving the next and three more copies on the same pin, stage 5 driving four, so every stage has a fanout of 4. A held 0 sits on one source at 0.6 V and a held 1 on PHI. The chain input is a straight 0.6 to 1.8 V ramp of 40 ps (50 to 80%), and every node is timed at 1.2 V. Each edge runs from the DC state and 2 ns and 10 ns after the opposite edge of the chain input, each run lasting 1 ns past the measured input edge and 2 ns more for each stage. All five stages are timed, and stage 3's worst fall and worst rise over the three runs are taken. |
| energy | The inputs of section 4 at fx = 10 MHz (A of period Ts, B of 2 Ts, 0 to 1.8 V, 0.1 ns edges) and 10 fF on X, in both clock sets. The energy is the work of the PHI and PHIB sources from 200 to 400 ns, per period of A. |
| swing | 7.1 at 100 MHz with 10 fF, in both clock sets. X is sampled at the last PHI crest of input levels 4 to 7. The high is the least sample while X is 1 and the low the greatest sample while X is 0. |
| static | 6.1 at 0.72 and 1.62 V. Every input vector is entered from every other one at 1 ns with 0.1 ns edges and read 10 ns later, with four extracted tl_inv_1 loads on X. These are the level runs that benches/gen.tcl writes into the static bench, and the deck echoes their greatest low and least high. |

| case | switching pin | held pin | stage |
|---|---|---|---|
| a_b0 | A | B at 0.6 V | passes A, so every stage moves with the chain input |
| a_b1 | A | B at 1.8 V | inverts |
| b_a0 | B | A at 0.6 V | passes B |
| b_a1 | B | A at 1.8 V | inverts |

A run after the opposite edge times a stage only if its output and the output of every earlier stage crossed 1.2 V
on that opposite edge first. When the fast second edge catches a slow first edge before it reaches a stage, that
stage and every later one never make the first edge, and the run is recorded as swallowed from that stage rather
than timed. A run swallowed from stage 3 or earlier gives no stage 3 figure, so the worst figures come from the runs
that reached stage 3. The tables name every swallowed run with the stage it was lost at, stage 4 or 5 included, and
name it by the edge of stage 3's output in that run.

A point is the schematic with given widths (each device with an unshared contacted diffusion 0.29 um long, a
width written NxW being N fingers), the extracted layout (`signoff extract`), or the kit twin
sky130_fd_sc_hd__xor2_1 with VPWR and VPB on PHI and VGND and VNB on VGND. The twin sits in the same chains, held
inputs included, and its energy is that of a static 1.8 V supply.

## Points tried

Chain delays and energy are at tt and the 7.1 margins at ss. The worst sum adds the worst fall and the worst rise
over the four cases. The 7.1 margin is the least high less 1.62 V and 0.72 V less the greatest low, over both
clock sets. The schematic rows come from the runner as it was before its chain decks moved onto char/chain.tcl.
Those decks timed stages 1 to 3 only, in runs 4 ns shorter, so the schematic rows name no run lost after stage 3.
The extracted and kit rows come from the runner as it is now.

| NOR2 wp / wn / D2 (um) | AOI21 wp / wpN / wn / wnN / D2 (um) | netlist | sites | a_b0 fall / rise (ps) | a_b1 fall / rise (ps) | b_a0 fall / rise (ps) | b_a1 fall / rise (ps) | worst sum (ps) | 7.1 margin high / low (V) | energy sym / unsym (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.92 / 0.65 / 4x1.74 | 0.92 / 0.92 / 0.65 / 0.65 / 6x1.74 | schematic | | 776 / 1379, fall 2 ns swallowed | 634 / 1106 | 732 / 1251, fall 2 ns swallowed | 649 / 999 | 2155 | 0.074 / -0.006 | 15.57 / 17.63 |
| 0.65 / 0.42 / 5x1.74 | 1.26 / 2x0.87 / 0.65 / 0.65 / 10x1.74 | schematic | | 836 / 930 | 440 / 911 | 798 / 843 | 454 / 857 | 1766 | 0.112 / 0.021 | 15.62 / 18.05 |
| 0.84 / 0.42 / 5x1.74 | 1.26 / 1.26 / 0.65 / 0.65 / 9x1.74 | schematic | | 707 / 1071 | 461 / 952 | 662 / 955 | 472 / 872 | 1778 | 0.107 / 0.026 | 15.42 / 17.54 |
| 0.84 / 0.42 / 3x1.74 | 1.26 / 1.26 / 0.65 / 0.65 / 11x1.74 | schematic | | 659 / 1229, fall 2 ns swallowed | 391 / 920 | 615 / 1112, fall 2 ns swallowed | 397 / 855 | 1888 | 0.103 / 0.048 | 15.89 / 17.78 |
| 0.84 / 0.42 / 5x1.74 | 1.26 / 1.26 / 0.65 / 0.65 / 11x1.74 | schematic | | 662 / 1077 | 394 / 917 | 618 / 960 | 400 / 851 | 1738 | 0.107 / 0.049 | 15.41 / 17.43 |
| 0.84 / 0.42 / 5x1.74 | 1.26 / 1.26 / 0.65 / 0.65 / 13x1.74 | schematic | | 623 / 1081 | 343 / 866 | 580 / 964 | 342 / 810 | 1704 | 0.107 / 0.066 | 15.40 / 17.38 |
| 0.65 / 0.42 / 5x1.74 | 1.5 / 1.5 / 0.74 / 0.42 / 11x1.74 | schematic | | 888 / 919 | 378 / 847 | 867 / 824 | 393 / 807 | 1807 | 0.114 / 0.063 | 15.15 / 17.30 |
| 0.84 / 0.42 / 5x1.74 | 1.26 / 1.26 / 0.74 / 0.74 / 11x1.74 | schematic | | 654 / 1123 | 378 / 910 | 611 / 1001 | 388 / 847 | 1777 | 0.106 / 0.069 | 15.74 / 17.76 |
| 0.84 / 0.42 / 8.70, drawn | 1.26 / 1.26 / 0.74 / 0.74 / 19.14, drawn | extracted | 27 | 906 / 1532, fall 2 ns swallowed from stage 3 | 628 / 1198, fall 2 ns swallowed from stage 5, rise 2 ns swallowed from stage 4 | 853 / 1387, fall 2 ns swallowed from stage 3 | 585 / 1057 | 2438 | 0.100 / 0.059 | 16.47 / 18.51 |
| sky130_fd_sc_hd__xor2_1 | | kit | 7 | 346 / 830, fall 2 ns swallowed from stage 4 | 48 / 575 | 271 / 843, fall 2 ns swallowed from stage 4 | 55 / 500 | 1189 | | 28.09 (static 1.8 V) |

The drawn cell at ss reads 896 / 1466, 719 / 1175, 865 / 1307 and 649 / 1034 ps in the four cases (2362 ps), and
17.96 / 20.40 fJ. The 2 ns runs are swallowed as at tt, and the 2 ns rise of b_a1 is also lost, from stage 5. The
kit twin at ss reads 381 / 812, 71 / 645, 289 / 825 and 87 / 555 ps (1205 ps) and 28.62 fJ, with the 2 ns fall of
a_b0 and b_a0 swallowed from stage 4 as at tt.

## Result

| figure | extracted tt | extracted ss |
|---|---|---|
| 6.1 output 0, inputs at 0.72 and 1.62 V (V) | 0.454 | 0.411 |
| 6.1 output 1 (V) | 1.800 | 1.799 |
| 7.1 symmetric high / low (V) | 1.731 / 0.604 | 1.729 / 0.588 |
| 7.1 unsymmetrical high / low (V) | 1.717 / 0.653 | 1.720 / 0.661 |
| chain worst fall / rise over the four cases (ps) | 906 / 1532 | 896 / 1466 |
| energy per period of A, sym / unsym (fJ) | 16.47 / 18.51 | 17.96 / 20.40 |

6.1 holds at both corners, and 7.1 holds at 100 MHz with the unsymmetrical low at ss as the tightest margin, 59 mV.
The high keeps 97 mV at tt and 100 mV at ss. The chain sum of 2438 ps at tt is 2.05 times the kit twin's 1189 ps
in the same chains, and the cell takes 59% of the kit XOR's energy with symmetric clocks and 66% with
unsymmetrical ones.

In the two cases that pass the switching pin (a_b0 and b_a0) the extracted cell never carries the 2 ns pulse of a
rise followed by a fall to the output of stage 3, at either corner. Each stage there rises about 1.5 ns after its
input and falls about 0.9 ns after it at tt, so the pulse narrows by some 0.6 ns a stage and is gone at stage 3.
The stage 3 fall of those cases therefore comes from the DC and 10 ns runs. In the inverting cases the slow rise
and the fast fall take turns from stage to stage, so a 2 ns pulse lasts longer: a_b1 loses its 2 ns runs at stage
4 or 5 at both corners, b_a1 its 2 ns rise at stage 5 at ss, and stage 3 is timed in every run of both. The kit
twin carries the same pulse of a_b0 and b_a0 through stage 3 and loses it at stage 4. The swallowed runs of the
drawn cell are a miss, which belongs on the pending list.

## Why these widths

The rise is the slow edge in every case. In the cases that pass the switching pin it runs through both stages: N
falls once the NOR2 pull-down beats the NOR2 pull-ups, and X then rises through two pull-ups in series whose gates
sit at the low of another Tolas output (0.6 V on the held pin, about 0.5 V on N). That rise fights pull-downs
whose gates sit at the same lows. The AOI21 pull-ups therefore take 1.26 um, pull-up N included, which fits the
p row in one finger. The first point, with 0.92 um pull-ups, loses the 2 ns run of those cases already in the
schematic. The point with 1.5 um AOI21 pull-ups, a 0.42 um pull-down N and 0.65 um NOR2 pull-ups balances the
passing cases (888 / 919 ps), but its sum is no faster (1807 ps).

The NOR2 drives only the AOI21's two N gates, so its pull-downs stay at 0.42 um to keep the inputs light, and its
pull-ups at 0.84 um. Its D2 sets how low N falls, and with three fingers the passing cases rise 150 ps slower
(1229 against 1077 ps) and lose the 2 ns run. Five fingers are drawn.

7.1 binds the AOI21 pull-downs and D2. The low of AB = 11 comes through pull-downs A and B in series into X2, and
its unsymmetrical figure at ss is the tightest of all. With 0.65 um pull-downs the margin is 26 mV with nine D2
fingers, 49 mV with eleven and 66 mV with thirteen. Pull-downs of 0.74 um with eleven fingers give 69 mV for 39 ps
more chain sum than 0.65 um, and keep the cell at 27 sites, where thirteen fingers would take two sites more for
a chain 4% faster. Extraction takes 10 mV of that margin and adds 37% to the chain sum (1777 to 2438 ps).

## Runs

The extraction and the sign-off run need tl_xor2_1 among the cells of signoff/tolas.toml. All ran at the working
tree on top of commit 54c461f, from the project's root. The two schematic commands ran on the runner before its
chain decks moved onto char/chain.tcl, and the extracted and kit command on the runner as it is now, in 629 s.
All chain decks then stepped at 5 ps at most. The chain decks of char/chain.tcl, which the runner writes, have
since moved to a 10 ps step, which moved no stage delay of the derate chains by more than 0.6 ps, so a rerun
today can differ from these tables by that much:

    tclsh tests/cases/sizing/xor_chain.tcl -jobs 3 -decks chain,energy \
        "schematic tt 0.92 0.65 4x1.74 0.92 0.92 0.65 0.65 6x1.74" \
        "schematic tt 0.65 0.42 5x1.74 1.26 2x0.87 0.65 0.65 10x1.74" \
        "schematic tt 0.84 0.42 5x1.74 1.26 1.26 0.65 0.65 9x1.74" \
        "schematic tt 0.84 0.42 3x1.74 1.26 1.26 0.65 0.65 11x1.74" \
        "schematic tt 0.84 0.42 5x1.74 1.26 1.26 0.65 0.65 11x1.74" \
        "schematic tt 0.84 0.42 5x1.74 1.26 1.26 0.65 0.65 13x1.74" \
        "schematic tt 0.65 0.42 5x1.74 1.5 1.5 0.74 0.42 11x1.74" \
        "schematic tt 0.84 0.42 5x1.74 1.26 1.26 0.74 0.74 11x1.74"
    tclsh tests/cases/sizing/xor_chain.tcl -jobs 3 -decks swing,static "schematic ss WIDTHS"   # the same eight points
    make build/extracted/tl_xor2_1.spice CELLS="tl_inv_1 tl_nand2_1 tl_xor2_1 tl_tap_1 tl_fill_1"
    tclsh tests/cases/sizing/xor_chain.tcl -jobs 2 "extracted tt" "extracted ss" "kit tt" "kit ss"
    make lef-update template CELLS="tl_inv_1 tl_nand2_1 tl_xor2_1 tl_tap_1 tl_fill_1"
    signoff run signoff/tolas.toml --only drc,abutment,lvs,pex,lef,original

The static decks later moved onto the static bench's level runs. The extracted points were then rerun with
`tclsh tests/cases/sizing/xor_chain.tcl -jobs 2 -decks static "extracted tt" "extracted ss"` (24 s) and read the
same levels as above.

The sign-off run passes drc, abutment, lvs (with the port order), pex, lef and original for tl_xor2_1.
tests/xor_sizing.test checks the runner, and one energy figure against a hand bound: over two periods of A the kit
XOR's output rises once, so the 10 fF load alone takes C Vdd^2 / 2 = 16.2 fJ a period of A, and the kit twin reads
28.09 fJ, between that and twice that.
