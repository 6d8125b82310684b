# Tolas

Tolas is an open-source standard-cell library for the SkyWater SKY130 process in two-phase clocked adiabatic
static CMOS logic (2PASCL). Each cell is a static CMOS stage whose rails are replaced by the power clocks PHI and
PHIB, with two diode-connected nfets that recover charge. The n-well follows PHI and the substrate VGND sits at 0 V.
Cells are drawn by hand in Magic on a 12-track template 4.08 um high, with a site of 0.46 um.

The specification is doc/specification.md. Its limits are signoff/tolas.limits.toml, and both files are locked.

## Cells

| cell | function | width (sites) | state |
|---|---|---|---|
| tl_inv_1 | Y = !A | 6 | drawn, through the drawn checks |
| tl_tap_1 | n-well to PHI, substrate to VGND | 1 | drawn, through the drawn checks |
| tl_fill_1 | rails, VGND track and n-well | 1 | drawn, through the drawn checks |

The other cells of the specification are on the pending list, signoff/pending.

## Building and testing

You need the SKY130A PDK in `$PDK_ROOT` (default /opt/pdk), Magic, Netgen, ngspice, KLayout, tclsh with tcllib,
and the sign-off command `signoff`, which the project needs and does not ship. Then:

    make          # build every view from the layouts: GDS, LEF and CDL in build/
    make test     # template check, tests, signoff run signoff/tolas.toml, and the pending list

`make -j$(nproc)` runs the Magic view scripts side by side, each cell in its own run folder under build/run/.
The committed LEF in lef/ is compared with the rebuilt LEF by sign-off. After a layout change, run
`make lef-update` and commit the new LEF.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. While cells and benches are still missing,
the verdict is `SIGNOFF OPEN`: every failing item then has a row in signoff/pending, which `make test` prints.

## Layout

| path | contents |
|---|---|
| cells/NAME/ | the layout (NAME.mag), the schematic (NAME.spice) and the Verilog model (NAME.v) |
| magic/ | Magic batch scripts, one per view |
| lef/ | the site (tolas_site.lef) and one LEF per cell |
| check/template.tcl | the template check of the cell layouts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files and all.tcl, with written inputs in cases/ |
| reports/ | short reports, each naming the command and commit that made it, such as the tl_inv_1 sizing |
| doc/ | the specification and the design review table (design_review.rst) |
