# Timing views of a corner

# Read the corner's Liberty, the block's constraints and the corner's late derates
proc read_timing {root corner} {
    set libraries [glob -nocomplain $root/lib/tolas__${corner}_*.lib]
    if {[llength $libraries] != 1} {
        error "[llength $libraries] Liberty files for corner $corner in $root/lib"
    }
    read_liberty [lindex $libraries 0]
}

# Read the constraints and derates after the design is linked
proc read_constraints {root block corner constraints} {
    foreach sdc [list $root/flow/$block/$constraints $root/lib/tolas_derate_$corner.sdc] {
        if {![file readable $sdc]} {
            error "no constraints file $sdc"
        }
        read_sdc $sdc
    }

    # Use arnoldi: the effective-capacitance calculators diverge when the lower slew threshold equals the
    # output delay threshold (tests/flow.test plants it) and a net has resistance
    set_delay_calculator arnoldi
}

# Report the worst path and stop on a figure that shows a diverged delay calculation
proc report_timing {} {
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
    report_worst_slack -max -digits 3
    set slack [sta::worst_slack_cmd max]
    if {![string is double -strict $slack] || abs($slack) > 1e-6} {
        error "worst slack $slack s is no sane figure, so the delay calculation diverged"
    }
}

# Rules of OpenRCX for the kit's metal stack, from OpenROAD-flow-scripts
proc rcx_rules {} {
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set rules $flow_home/platforms/sky130hd/rcx_patterns.rules
    if {![file readable $rules]} {
        error "no extraction rules file $rules"
    }
    return $rules
}

# Extract the routed wires with OpenRCX and write them as SPEF
proc extract_wires {spef} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [rcx_rules]
    write_spef $spef
}

# Read a SPEF and stop on any driver whose net it leaves without wires, in whole or in part
proc read_wires {spef} {
    if {![file readable $spef] || [file size $spef] == 0} {
        error "no SPEF $spef"
    }
    read_spef $spef
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set report [sta::redirect_string_end]
    foreach kind {unannotated "partially unannotated"} {
        if {![regexp "Found (\\d+) $kind drivers\\." $report -> count]} {
            error "no count of $kind drivers in the annotation report of $spef"
        }
        if {$count > 0} {
            set drivers [lsearch -all -inline -regexp [split $report \n] {^\s+\S+$}]
            set named [lmap driver [lrange $drivers 0 4] {string trim $driver}]
            error "$count $kind drivers after reading $spef, such as [join $named {, }]"
        }
    }
    puts "wires: every driver annotated from [file tail $spef]"
}
