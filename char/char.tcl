# Tolas static characteriser

set here [file dirname [file normalize [info script]]]
foreach part {setup decks read liberty specify} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable build [file join $root build char]
}

# Inputs, outputs and functions of a logic cell
proc char::cellPins {cell ports} {
    variable cells
    set functions [dict get $cells $cell]
    set outputs [dict keys $functions]
    set inputs {}
    foreach port $ports {
        set port [string toupper $port]
        if {$port ni $outputs && $port ni {PHI PHIB VGND}} {
            lappend inputs $port
        }
    }
    return [list $inputs $outputs $functions]
}

# Every deck of every corner and cell: {corner cell name kind count folder arc}
proc char::plan {} {
    variable cells
    variable corners
    variable build
    variable root
    set plan {}
    foreach corner [dict keys $corners] {
        foreach cell [dict keys $cells] {
            set netlist [extracted $cell]
            set ports [ports $netlist $cell]
            lassign [cellPins $cell $ports] inputs outputs functions
            foreach output $outputs {
                foreach arc [arcs $inputs $output [dict get $functions $output]] {
                    set count [expr {[llength [dict get $arc states]] * [llength $::char::slews] \
                        * [llength $::char::loads]}]
                    lappend plan [dict create corner $corner cell $cell name [dict get $arc name] \
                        kind point counts [list point $count] folder [file join $build $corner $cell [dict get $arc name]] \
                        arc $arc]
                }
            }
            set counts [list state [expr {1 << [llength $inputs]}] charge [expr {2 * [llength $inputs]}]]
            lappend plan [dict create corner $corner cell $cell name pins kind pins counts $counts \
                folder [file join $build $corner $cell pins] arc {}]
        }
    }
    return $plan
}

# Write every deck and the makefile that runs them
proc char::writeDecks {} {
    variable build
    variable root
    set plan [plan]
    set decks {}
    foreach deck $plan {
        set cell [dict get $deck cell]
        set corner [dict get $deck corner]
        set netlist [extracted $cell]
        set ports [ports $netlist $cell]
        lassign [cellPins $cell $ports] inputs outputs functions
        if {[dict get $deck kind] eq "pins"} {
            lassign [pinsDeck $cell $corner $netlist $ports $inputs $outputs $functions] text count
        } else {
            lassign [arcDeck $cell $corner $netlist $ports $inputs [dict get $deck arc]] text count
        }
        set planned [tcl::mathop::+ {*}[dict values [dict get $deck counts]]]
        if {$count != $planned} {
            error "deck [dict get $deck name] of $cell at $corner holds $count records, planned $planned"
        }
        set folder [dict get $deck folder]
        writeText [file join $folder deck.sp] $text
        lappend decks $folder "tclsh [file join $root char char.tcl] progress $corner $cell\
            [dict get $deck name] '[dict get $deck counts]' [file join $folder ngspice.log]"
    }
    set count [writeMakefile [file join $build decks.mk] "Characterisation decks, written by char/char.tcl" $decks]
    puts "char: $count decks in $build"
}

# Check one deck's output and print what it holds
proc char::progress {corner cell name counts log} {
    set parts {}
    dict for {kind count} $counts {
        set records [records $log $kind $count]
        lappend parts "[llength $records] ${kind}s"
    }
    puts "char $corner $cell $name: [join $parts {, }]"
}

# One cell's Liberty dictionary at one corner, from its decks' outputs
proc char::cellData {corner cell} {
    variable root
    variable slews
    variable loads
    set plan {}
    foreach deck [plan] {
        if {[dict get $deck corner] eq $corner && [dict get $deck cell] eq $cell} {
            lappend plan $deck
        }
    }
    set netlist [extracted $cell]
    set ports [ports $netlist $cell]
    lassign [cellPins $cell $ports] inputs outputs functions

    # Leakage of every input state and each pin's charge over its swing
    set arcDecks {}
    foreach deck $plan {
        if {[dict get $deck kind] eq "pins"} {
            set pinsDeck $deck
        } else {
            lappend arcDecks $deck
        }
    }
    set log [file join [dict get $pinsDeck folder] ngspice.log]
    set leakage {}
    set power {}
    foreach record [records $log state [expr {1 << [llength $inputs]}]] {
        set vector [lindex [vectors $inputs] [expr {[dict get $record index] - 1}]]
        if {[stateName $vector] ne [dict get $record vector]} {
            error "$log: state [dict get $record index] is [dict get $record vector], expected [stateName $vector]"
        }
        if {[dict get $record power] <= 0} {
            error "$log: leakage of [dict get $record vector] is [dict get $record power] W"
        }
        dict set power [stateName $vector] [dict get $record power]
        lappend leakage [dict create when [when $vector] value [expr {[dict get $record power] * 1e9}]]
    }
    set caps {}
    foreach record [records $log charge [expr {2 * [llength $inputs]}]] {
        set farads [capacitance [dict get $record pin] [dict get $record edge] [dict get $record charge]]
        if {$farads <= 0} {
            error "$log: [dict get $record pin] draws [dict get $record charge] C on its [dict get $record edge]"
        }
        dict set caps [dict get $record pin] [dict get $record edge] [expr {$farads * 1e12}]
    }
    set inputData {}
    foreach pin $inputs {
        set rise [dict get $caps $pin rise]
        set fall [dict get $caps $pin fall]
        lappend inputData [dict create pin $pin capacitance [expr {($rise + $fall) / 2}] \
            rise_capacitance $rise fall_capacitance $fall]
    }

    # Tables of each arc, from the slowest side state at each point
    set outputData {}
    foreach output $outputs {
        set entries {}
        foreach deck $arcDecks {
            set arc [dict get $deck arc]
            if {[dict get $arc output] ne $output} {
                continue
            }
            set log [file join [dict get $deck folder] ngspice.log]
            set records [records $log point [dict get $deck counts point]]
            lappend entries $arc [arcTables $arc $records $power]
        }
        lappend outputData [dict create pin $output function [dict get $functions $output] \
            arcs [timingGroups $entries]]
    }
    return [dict create name $cell area [area [file join $root lef $cell.lef]] \
        inputs $inputData outputs $outputData leakage $leakage]
}

# Join the rise and fall tables of each related pin and when into one timing group, in the order of the arcs
proc char::timingGroups {entries} {
    set groups {}
    foreach {arc tables} $entries {
        set key [list [dict get $arc related] [dict get $arc when]]
        if {![dict exists $groups $key]} {
            dict set groups $key related [dict get $arc related]
            dict set groups $key sense [dict get $arc sense]
            if {[dict get $arc when] ne ""} {
                dict set groups $key when [dict get $arc when]
                dict set groups $key sdf_cond [dict get $arc sdf_cond]
            }
        } elseif {[dict get $groups $key sense] ne [dict get $arc sense]} {
            error "arcs from [dict get $arc related] when '[dict get $arc when]' differ in sense"
        }
        dict for {name rows} $tables {
            dict set groups $key $name $rows
        }
    }
    return [dict values $groups]
}

# Capacitance of an input from the charge that its source delivers on one edge over the pin's swing
proc char::capacitance {pin edge charge} {
    lassign [levels $pin] low high
    set sign [expr {$edge eq "rise" ? -1 : 1}]
    return [expr {$sign * $charge / ($high - $low)}]
}

# Delay, transition and energy tables of one arc, in ns and pJ
proc char::arcTables {arc records power} {
    variable slews
    variable loads
    set edge [dict get $arc edge]
    set pin [dict get $arc related]
    set names [lmap state [arcStates $arc] {stateName $state}]
    set worst {}
    foreach record $records {
        if {[dict get $record state] ni $names} {
            error "arc [dict get $arc name]: point [dict get $record index] is in state [dict get $record state],\
                which is none of its side states"
        }
        set key [list [dict get $record slew] [dict get $record load]]
        if {![dict exists $worst $key] || [dict get $record delay] > [dict get $worst $key delay]} {
            dict set worst $key $record
        }
    }
    set delays {}
    set transitions {}
    set energies {}
    foreach slew $slews {
        set delayRow {}
        set transitionRow {}
        set energyRow {}
        foreach load $loads {
            set key [list $slew $load]
            if {![dict exists $worst $key]} {
                error "arc [dict get $arc name]: no point at slew $slew, load $load"
            }
            set record [dict get $worst $key]
            set state [dict get $record state]
            set before [stateName [startVector $arc $state 0]]
            set after [stateName [startVector $arc $state 1]]
            set middle [dict get $record middle]
            set stop [dict get $record stop]
            set leak [expr {[dict get $power $before] * $middle + [dict get $power $after] * ($stop - $middle)}]
            set energy [expr {-1.8 * [dict get $record qphi] - $leak}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * 1.8 * 1.8}]
            }
            lappend delayRow [expr {[dict get $record delay] * 1e9}]
            lappend transitionRow [expr {[dict get $record transition] * 1e9}]
            lappend energyRow [expr {$energy * 1e12}]
        }
        lappend delays $delayRow
        lappend transitions $transitionRow
        lappend energies $energyRow
    }
    if {$edge eq "rise"} {
        return [dict create cell_rise $delays rise_transition $transitions rise_power $energies]
    }
    return [dict create cell_fall $delays fall_transition $transitions fall_power $energies]
}

# Input vector of an arc's side state before (0) or after (1) its edge
proc char::startVector {arc state after} {
    set vector {}
    if {$state ne "none"} {
        foreach part [split $state _] {
            regexp {^(.*)([01])$} $part -> pin value
            dict set vector $pin $value
        }
    }
    set rising [expr {[dict get $arc input] eq "rise"}]
    dict set vector [dict get $arc related] [expr {$after ? $rising : !$rising}]
    set ordered {}
    foreach pin [lsort [dict keys $vector]] {
        dict set ordered $pin [dict get $vector $pin]
    }
    return $ordered
}

# Write each corner's Liberty
proc char::writeLiberty {folder} {
    variable cells
    variable corners
    variable slews
    variable loads
    variable low
    variable high
    variable inputThresholdPct
    variable outputThresholdPct
    variable slewLowerPct
    variable slewUpperPct
    foreach corner [dict keys $corners] {
        set cellList {}
        foreach cell [dict keys $cells] {
            lappend cellList [cellData $corner $cell]
        }
        set library [dict get $corners $corner library]
        set data [dict create name $library condition [dict get $corners $corner condition] \
            title "Tolas at $corner, [dict get $corners $corner temp] C, written by char/char.tcl from ngspice runs on the extracted cells" \
            temp [dict get $corners $corner temp] vdd [dict get $corners $corner vdd] \
            low $low high $high slews $slews loads $loads cells $cellList \
            thresholds [list $inputThresholdPct $outputThresholdPct $slewLowerPct $slewUpperPct]]
        set path [file join $folder $library.lib]
        writeText $path [liberty::library $data]
        puts "char: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            decks {char::writeDecks}
            progress {char::progress {*}[lrange $argv 1 end]}
            liberty {char::writeLiberty [lindex $argv 1]}
            specify {char::writeSpecify {*}[lrange $argv 1 end]}
            default {error "usage: char.tcl decks | progress ... | liberty FOLDER | specify LIBERTY VERILOG..."}
        }
    } message]} {
        puts stderr "char: $message"
        exit 1
    }
}
