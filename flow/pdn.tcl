# Power grid: PHI and PHIB, then VGND

# Draw PHI and PHIB as the domain's supplies: followpins on the row rails and met4 straps
set_voltage_domain -name CORE -power PHI -ground PHIB
define_pdn_grid -name clocks -voltage_domains CORE -pins met4
add_pdn_stripe -grid clocks -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid clocks -layer met4 -width 1.60 -spacing 1.60 -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid clocks -layers {met1 met4}
pdngen

# Draw VGND in a second pass, because pdngen gives a domain's secondary net no shapes.
# N and FS rows put the VGND track 2.21 and 5.95 um above their pair's lower edge, so two stripe sets at the
# pair pitch cover every row. -skip_trim keeps the stripes over the whole row, not only between the straps.
pdngen -reset
set_voltage_domain -name CORE -power PHI -ground VGND
define_pdn_grid -name substrate -voltage_domains CORE -pins met4
add_pdn_stripe -grid substrate -layer met1 -width 0.26 -pitch [expr {2 * $row_height}] -offset 2.21 -nets VGND
add_pdn_stripe -grid substrate -layer met1 -width 0.26 -pitch [expr {2 * $row_height}] -offset 5.95 -nets VGND
add_pdn_stripe -grid substrate -layer met4 -width 1.60 -pitch $strap_pitch -offset [expr {$strap_offset + $strap_pitch / 2}] -nets VGND
add_pdn_connect -grid substrate -layers {met1 met4}
pdngen -skip_trim
puts "pdn: the VGND pass draws nothing for PHI, its domain's power net, so the PDN-0213 warning above for PHI is expected"
