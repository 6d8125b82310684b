# Derate bound bench

# Load the chain writer unless the bench writer has
if {![namespace exists ::chain]} {
    source [file join [file dirname [file normalize [info script]]] .. char chain.tcl]
}

namespace eval bound {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Chains whose every stage must stay within its late-derated OpenSTA delay: name -> {stages fanouts trains},
    # each stage as {cell pin side-state}. The fanout-1 chains run their 1 ns trains, which every stage passes.
    # The mixed path loads tl_nand2_1 with tl_xor2_1 inputs, whose Liberty capacitance a slow rise exceeds.
    variable cases {
        inv_1_fanout1 {
            {{tl_inv_1 A {}} {tl_inv_1 A {}} {tl_inv_1 A {}} {tl_inv_1 A {}} {tl_inv_1 A {}} {tl_inv_1 A {}}}
            {1 1 1 1 1 1} {1ns 1e-9}
        }
        nand2_1_fanout1 {
            {{tl_nand2_1 A {B 1}} {tl_nand2_1 A {B 1}} {tl_nand2_1 A {B 1}} {tl_nand2_1 A {B 1}}
                {tl_nand2_1 A {B 1}} {tl_nand2_1 A {B 1}}}
            {1 1 1 1 1 1} {1ns 1e-9}
        }
        nand2_1_xor {
            {{tl_inv_1 A {}} {tl_nand2_1 A {B 1}} {tl_xor2_1 A {B 0}} {tl_inv_1 A {}} {tl_xor2_1 B {A 1}}
                {tl_nand2_1 B {A 1}}}
            {2 2 2 2 2 2} {10ns 10e-9}
        }
        nand2_1_xor_b1 {
            {{tl_inv_1 A {}} {tl_nand2_1 A {B 1}} {tl_xor2_1 A {B 1}} {tl_inv_1 A {}} {tl_xor2_1 B {A 1}}
                {tl_nand2_1 B {A 1}}}
            {2 2 2 2 2 2} {10ns 10e-9}
        }
    }
}

# Give a case's chain and trains
proc bound::chain {name} {
    variable cases
    if {![dict exists $cases $name]} {
        error "no case $name"
    }
    lassign [dict get $cases $name] stages fanouts trains
    return [list [chain::mixed $stages $fanouts] $trains]
}

# Write the deck of every case: the chains side by side, each with its own source, and one transient for each
# train and first edge, in which only the cases of that train move. A section record before each case's
# measurements tells the reader whose records follow.
proc bound::deck {} {
    variable cases
    set netlist ""
    set lows {}
    set sources ""
    set runs {}
    foreach name [dict keys $cases] {
        lassign [chain $name] chain trains
        append netlist "\n* $name\n"
        append netlist [chain::spiceInstances $chain 0 ${name}_]
        foreach line [split [string trim [chain::lowSources $chain]] \n] {
            if {$line ne "" && $line ni $lows} {
                lappend lows $line
            }
        }
        set pin [lindex [dict get $chain pins] 0]
        set low [lindex [char::levels $pin] 0]
        append sources "v${name}_in ${name}_in 0 pwl(0 $low 1 $low)\n"
        dict for {label spacing} $trains {
            dict lappend runs $label $name
        }
    }

    set text "* Derate bound bench, written by benches/gen.tcl: edit the writer, not this deck\n"
    append text "\n* static mode: PHI at 1.8 V, PHIB and VGND at 0 V\n"
    append text "vphi phi 0 1.8\nvphib phib 0 0\nvgnd vgnd 0 0\n"
    append text [join $lows \n]\n
    append text $sources
    append text $netlist
    append text "\n.option [dict get $chain::settings options]\n"
    append text ".control\nset num_threads=1\n"
    set records {}
    foreach first {rise fall} {
        dict for {label names} $runs {
            set stop 0
            set measures ""
            foreach name $names {
                lassign [chain $name] chain trains
                set pin [lindex [dict get $chain pins] 0]
                set spacing [dict get $trains $label]
                lassign [chain::trainWave $pin $first $spacing] pwl end
                set stop [expr {max($stop, $end + [chain::tail [chain::stageCells $chain]])}]
                append text "alter @v${name}_in\[pwl\] = \[ $pwl \]\n"
                set count [llength [dict get $chain fanouts]]
                set nodes {}
                for {set position 0} {$position <= $count} {incr position} {
                    lappend nodes ${name}_[chain::net $position $count]
                }
                if {![dict exists $records $name]} {
                    dict set records $name [dict create count 0 stage 0 path 0]
                }
                set caseRecords [dict get $records $name]
                append measures "echo \"== section 1 case=$name\"\n"
                # Both corners run PHI at 1.8 V, so one output threshold serves them
                append measures [chain::trainMeasures $first $label [dict get $chain senses] $nodes \
                    [char::inputThreshold $pin] [char::outputThreshold tt] caseRecords]
                dict set records $name $caseRecords
            }
            append text "tran [format %g $chain::timeStep] [format %.6e $stop] 0\
                [format %g [dict get $chain::settings step]]\n"
            append text $measures
            append text "destroy all\n"

            # Bring every source of this train back to its low level
            foreach name $names {
                lassign [chain $name] chain
                set low [lindex [char::levels [lindex [dict get $chain pins] 0]] 0]
                append text "alter @v${name}_in\[pwl\] = \[ 0 $low 1 $low \]\n"
            }
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Split a bench log into the lines of each case, by its section records: name -> text. An ngspice failure
# anywhere in the log fails the whole bench, since the lines of a transient can't be told apart by case.
proc bound::sections {log} {
    variable cases
    set text [char::readText $log "bench output" lf]
    set parts {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach pattern $char::failures {
            if {[regexp -nocase $pattern $line]} {
                error "ngspice: $log line $number: [string trim [string map {\r " "} $line]]"
            }
        }
        set last [lindex [split $line \r] end]
        if {[regexp {^\s*== section 1 case=(\S+)\s*$} $last -> name]} {
            if {![dict exists $cases $name]} {
                error "$log: section of unknown case $name"
            }
            set current $name
            continue
        }
        if {$current ne ""} {
            dict append parts $current "$line\n"
        }
    }
    foreach name [dict keys $cases] {
        if {![dict exists $parts $name]} {
            error "$log: no section of case $name"
        }
    }
    return $parts
}

# Time every case in OpenSTA with the shipped Liberty and derates of a corner, and print each stage's ratio of
# ngspice's delay to the late-derated delay as a figure CASE_late
proc bound::judge {folder corner} {
    variable root
    variable cases
    if {![dict exists $char::corners $corner]} {
        error "unknown corner $corner, not one of [join [dict keys $char::corners] {, }]"
    }
    set liberty [chain::libertyPath [file join $root lib] $corner]
    set sdc [file join $root lib [chain::derateName $corner]]
    set parts [sections [file join $folder run.log]]
    foreach name [dict keys $cases] {
        lassign [chain $name] chain trains
        set count [llength [dict get $chain fanouts]]
        set senses [dict get $chain senses]
        set caseFolder [file join $folder bound $name]
        set log [file join $caseFolder ngspice.log]
        char::writeText $log [dict get $parts $name]
        set spice [chain::spiceDelays $log $count $senses $trains]
        set lost [chain::swallowedText [dict get $spice swallowed]]
        if {$lost ne ""} {
            error "$corner $name: $lost, so its stages have no delay to bound"
        }
        set sta [chain::parseReport [chain::sta $caseFolder $liberty $name $chain $sdc] $count \
            [chain::outputs $chain] $senses]
        foreach edge {rise fall} {
            dict for {run delays} [dict get $spice stages $edge] {
                dict for {position delay} $delays {
                    set late [dict get $sta max $edge stages $position]
                    set ratio [expr {$delay / $late}]
                    puts [format "bound: %s %s input %s run %s stage %d (%s): ngspice %.1f ps, late-derated %.1f ps" \
                        $corner $name $edge $run $position [chain::stageCell $chain [expr {$position - 1}]] \
                        [expr {$delay * 1e3}] [expr {$late * 1e3}]]
                    puts [format "%s_late = %.4f" $name $ratio]
                }
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach variable {SIGNOFF_DIR SIGNOFF_CORNER} {
            if {![info exists env($variable)]} {
                error "$variable is not set: signoff runs this script after the bound bench"
            }
        }
        bound::judge $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER)
    } message]} {
        puts stderr "bound: $message"
        exit 1
    }
}
