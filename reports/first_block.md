# First routed block

The first block, tl_chain, holds four chains of eight tl_inv_1 between the inputs a[3:0] and the outputs y[3:0]
(flow/chain/). It is placed and routed by flow/flow.tcl on eight rows of 80 tolas sites (core 36.80 by 32.64 um,
lower edge at 8.16 um) and merged into GDS by magic/merge.tcl. Every figure below comes from commit 9b6cc94 and
these commands, run in a clean clone on two cores (`taskset -c 0,1`):

    HOME=$(mktemp -d) CI=true bash .ci/run        # make -j2 (views and block), then make test
    signoff run signoff/tolas.toml --only routed,faults -v

## Instances

| master | instances | area (um2) |
|---|---|---|
| tl_inv_1 | 32 | 360.35 |
| tl_tap_1 | 26 (16 end caps, 10 taps) | 48.80 |
| tl_fill_1 | 422 | 792.01 |
| all | 480 | 1201.15 |

Logic fills 30% of the core (IFP-0104), and fill takes the rest.

## Taps

check/tapgap.tcl read build/block/chain/chain.def and passed. Every row starts with a tl_tap_1 at its origin.

| row | y (um) | taps | largest gap (um) |
|---|---|---|---|
| ROW_0 | 8.16 | 4 | 12.88 |
| ROW_1 | 12.24 | 3 | 25.76 |
| ROW_2 | 16.32 | 3 | 23.46 |
| ROW_3 | 20.40 | 3 | 25.76 |
| ROW_4 | 24.48 | 3 | 23.46 |
| ROW_5 | 28.56 | 3 | 25.76 |
| ROW_6 | 32.64 | 3 | 23.46 |
| ROW_7 | 36.72 | 4 | 12.88 |

## Power grid

PHI and PHIB have met1 followpins and met4 straps 1.60 um wide at an 18.40 um pitch. VGND has met1 stripes
0.26 um wide on the rows' VGND tracks at 2.21 and 5.95 um above each pair of rows, over the full row length, and
a met4 strap between the clock straps. After fill, global_connect ran again and all 1440 supply pins were on their
nets. check_power_grid reported all shapes connected on PHI, PHIB and VGND (PSM-0040).

## Routing

The detailed router finished its first iteration with no violation, so no further iteration ran.

| iteration | violations |
|---|---|
| 0 | 0 |

## Sign-off

signoff's routed check passed 6 of 6 items:

| item | result |
|---|---|
| uses/tl_fill_1, uses/tl_inv_1, uses/tl_tap_1 | as now drawn |
| lvs | 128 devices match |
| drc/Magic | no violation |
| drc/KLayout | no violation |

signoff notes that the block's timing, antennas and density are not checked by this item. The faults check caught
tl_inv_1_d2_cut in logic:tl_inv_1/tt/verilog/Y (12 of 24 steps differ, Y at 2.063 V where the model says 0).

## Times

| stage | time on two cores |
|---|---|
| flow.tcl, all steps (route 1.4 s of it) | 1.5 s |
| make of the DEF, with the tap-gap check | 1.9 s |
| magic/merge.tcl | 0.9 s |
| signoff run --only routed | 8.2 s |
| .ci/run in all | 77 s (set-up 5 s, views and block 5 s, tests and sign-off 67 s) |

## Since then

At commit 82c0642 stages 3 and 6 of each chain are tl_nand2_1 gates that also take the neighbouring chain's
net (8 NAND gates and 24 inverters, 405.39 um2 of logic, 34% of the core). The same flow routed it, and
`signoff run signoff/tolas.toml` in the working tree at that commit passed the routed check with 7 of 7 items:
uses of tl_fill_1, tl_inv_1, tl_nand2_1 and tl_tap_1 as now drawn, LVS with 144 devices matching, and no
violation in Magic or KLayout (456 routed instances). The worst slack at tt with the derates is 7.08 ns
(flow.log).
