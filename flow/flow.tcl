# Tolas block flow

set root $::env(TOLAS_ROOT)
set block $::env(TOLAS_BLOCK)
set out $::env(TOLAS_OUT)
set threads [expr {[info exists ::env(TOLAS_THREADS)] ? $::env(TOLAS_THREADS) : 2}]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set corner [expr {[info exists ::env(TOLAS_CORNER)] ? $::env(TOLAS_CORNER) : "tt"}]

set row_height 4.08
set tap_distance 13
set route_seed 17

set flow_start [clock milliseconds]
set step_start $flow_start

# Print the time of the step that just ended
proc step_done {name} {
    set now [clock milliseconds]
    puts [format "== flow %-12s %6.1f s (total %6.1f s)" $name \
        [expr {($now - $::step_start) / 1000.0}] [expr {($now - $::flow_start) / 1000.0}]]
    set ::step_start $now
}

# Stop on a failed step with a non-zero status, because openroad -exit would go on to the next line
proc flow_stop {message} {
    puts stderr "flow error: $message"
    exit 1
}

# Lengths on the manufacturing grid, in database units
proc dbu {um} {
    return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

# Require every supply pin on the net of its name.
# check_power_grid judges the shapes, and passed a probe whose fill had no supply nets at all.
proc check_supply_pins {} {
    set pins 0
    set wrong {}
    foreach inst [[ord::get_db_block] getInsts] {
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            if {$pin ni {PHI PHIB VGND}} {
                continue
            }
            incr pins
            set net [$iterm getNet]
            if {$net eq "NULL" || [$net getName] ne $pin} {
                lappend wrong "[$inst getName]/$pin"
            }
        }
    }
    if {[llength $wrong]} {
        flow_stop "[llength $wrong] of $pins supply pins are not on their nets, such as [lrange $wrong 0 4]"
    }
    puts "supply pins: $pins on their nets"
}

if {[catch {
    source $root/flow/$block/block.tcl
    source $root/flow/timing.tcl
    file mkdir $out
    set_thread_count $threads

    # Read the technology, the site and the cells
    read_lef $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef $root/lef/tolas_site.lef
    foreach lef [lsort [glob $root/lef/tl_*.lef]] {
        read_lef $lef
    }
    read_timing $root $corner
    read_verilog $root/flow/$block/$netlist
    link_design $design
    read_constraints $root $block $corner $constraints
    step_done read

    # Floorplan on the tolas site, with the core's lower edge on a pair of rows
    set core_bottom [lindex $core_area 1]
    set pair [expr {2 * $row_height}]
    if {abs($core_bottom / $pair - round($core_bottom / $pair)) > 1e-9} {
        flow_stop "core lower edge $core_bottom um is not a multiple of $pair um"
    }
    initialize_floorplan -site tolas -die_area $die_area -core_area $core_area
    set rows [[ord::get_db_block] getRows]
    set first_row [lindex $rows 0]
    if {[lindex [$first_row getOrigin] 1] != [dbu $core_bottom]} {
        flow_stop "the first row lies at [lindex [$first_row getOrigin] 1], not at the core's lower edge"
    }
    source $root/flow/tracks.tcl
    place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 2
    step_done floorplan

    # Taps at both row ends and every 13 um between them
    tapcell -distance $tap_distance -tapcell_master tl_tap_1 -endcap_master tl_tap_1
    step_done tapcell

    # Power clocks and substrate
    add_global_connection -net PHI -pin_pattern {^PHI$} -power
    add_global_connection -net PHIB -pin_pattern {^PHIB$} -ground
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    global_connect
    source $root/flow/pdn.tcl
    step_done pdn

    # Place and fill
    global_placement -density 0.6
    detailed_placement
    check_placement -verbose
    filler_placement tl_fill_1
    check_placement -verbose
    step_done place

    # Connect the supply pins again, since fill placed after global_connect has none
    global_connect
    check_supply_pins
    foreach net {PHI PHIB VGND} {
        check_power_grid -net $net -error_file $out/grid_$net.rpt
        puts "power grid $net: connected"
    }
    step_done grid

    # Route
    set_routing_layers -signal met1-met4
    global_route -congestion_iterations 30
    detailed_route -or_seed $route_seed -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 1
    if {[file size $out/route_drc.rpt] > 0} {
        flow_stop "the detailed router left violations, see $out/route_drc.rpt"
    }
    step_done route

    # Extract the routed wires and time the block on them with the derates of its corner
    extract_wires $out/$block.spef
    read_wires $out/$block.spef
    report_timing
    step_done timing

    # Write the results
    write_db $out/$block.odb
    write_def $out/$block.def
    write_verilog $out/$block.v
    write_verilog -include_pwr_gnd $out/${block}_pg.v
    report_design_area
    report_cell_usage -verbose
    step_done write
} message]} {
    flow_stop $message
}
