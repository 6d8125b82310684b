# Chain block

set design tl_chain
set netlist tl_chain.v
set constraints constraints.sdc

# Floorplan, in um; the core's lower edge lies on two rows (8.16 um), and ten rows hold the cells at about half
# the core's area
set die_area {0 0 47.84 57.12}
set core_area {5.52 8.16 42.32 48.96}

# Power straps on met4 (pitch and offsets from the core's left edge)
set strap_pitch 18.40
set strap_offset 4.60
