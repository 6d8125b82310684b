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

    # Use arnoldi: the effective-capacitance calculators diverge when the lower slew threshold
    # equals the delay threshold (both 50% in Tolas Liberty) and a net has resistance
    set_delay_calculator arnoldi
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    source $flow_home/platforms/sky130hd/setRC.tcl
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
