# Path log of four trains, made from the path log of two
#
# two_trains.log is the tt ngspice log of the chain block's path from `make -j2 path` in the working tree on
# commit 1cd2ea8, whose deck ran trains of 10 ns and 4 ns only, every train from a rise before those from a fall.
# `tclsh tests/cases/path/trains.tcl` writes ngspice.log from it in the order of chain::transients, spacing by
# spacing with the train from a rise first: the 10 ns transients keep their text, then come a 1 ns and a 2 ns
# transient made from the records of the 4 ns transient of the same first edge, then the 4 ns transients. A
# made-up train swallows from a given stage on, as ngspice records it: the nodes from that stage's output cross
# three times, and those stages and the train's paths say passed=0. A candidate after one whose trains from both
# edges passed does not run, and its records are those that the deck echoes in its place: crossings=0 on every
# count and passed=0 delay=0 on every stage and path, each with ran=0. Every record is then renumbered in file order.

namespace eval pathlog {
    variable folder [file dirname [file normalize [info script]]]

    # Stage whose output swallows each made-up train in the committed log: stage 8, the tl_xor2_1
    variable lost {1ns 8 2ns 8}
}

# Split a log into its lines before the first transient, its transients and its last line
proc pathlog::transients {text} {
    set lines [split [string trimright $text \n] \n]
    set starts [lsearch -all -regexp $lines {^Doing analysis }]
    if {[llength $starts] != 4} {
        error "[llength $starts] transients, expected 4"
    }
    set transients {}
    foreach start $starts next [concat [lrange $starts 1 end] [expr {[llength $lines] - 1}]] {
        lappend transients [join [lrange $lines $start [expr {$next - 1}]] \n]
    }
    set header [join [lrange $lines 0 [expr {[lindex $starts 0] - 1}]] \n]
    return [list $header $transients [lindex $lines end]]
}

# Give the train and first edge of a transient, from its first count record
proc pathlog::train {transient} {
    if {![regexp -line {^== count \d+ train=(\S+) first=(\S+) } $transient -> label first]} {
        error "a transient without count records"
    }
    return [list $first $label]
}

# Make a transient of another train from the records of one, swallowed from a stage on (0 passes)
proc pathlog::madeUp {transient label stage} {
    set records {}
    foreach line [split $transient \n] {
        if {![string match "== *" $line]} {
            continue
        }
        regsub { train=\S+ } $line " train=$label " line
        regsub { run=[^/]+/} $line " run=$label/" line
        if {$stage > 0} {
            if {[regexp {^== count .* node=(\d+) } $line -> node] && $node >= $stage} {
                regsub {crossings=\S+$} $line crossings=3 line
            }
            if {([regexp {^== stage .* position=(\d+) } $line -> position] && $position >= $stage)
                    || [string match "== path *" $line]} {
                regsub {passed=1 delay=\S+$} $line "passed=0 delay=0" line
            }
        }
        lappend records $line
    }
    return [join $records \n]
}

# Tell whether every node of a transient crossed on every edge of its train
proc pathlog::passes {transient} {
    foreach line [split $transient \n] {
        if {[regexp {^== count .* crossings=(\S+)$} $line -> crossings] && $crossings != $chain::trainEdges} {
            return 0
        }
    }
    return 1
}

# Give the records that the deck echoes for a transient that does not run
proc pathlog::skipped {transient} {
    set records {}
    foreach line [split $transient \n] {
        if {![string match "== *" $line]} {
            continue
        }
        regsub {crossings=\S+$} $line "crossings=0 ran=0" line
        regsub {passed=\S+ delay=\S+$} $line "passed=0 delay=0 ran=0" line
        lappend records $line
    }
    return [join $records \n]
}

# Number every record of each kind in file order
proc pathlog::renumber {text} {
    set counters {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^== (count|stage|path) \d+ (.*)$} $line -> kind rest]} {
            dict incr counters $kind
            set line "== $kind [dict get $counters $kind] $rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Write the log of four trains from the log of two; lost gives the stage that swallows each made-up train
proc pathlog::make {source lost} {
    lassign [transients [char::readText $source "two-train log" lf]] header transients last
    set found {}
    foreach transient $transients {
        dict set found {*}[train $transient] $transient
    }
    foreach first {rise fall} {
        foreach label {10ns 4ns} {
            if {![dict exists $found $first $label]} {
                error "$source: no $label transient from $first"
            }
        }
    }
    set parts [list "* Made by tests/cases/path/trains.tcl from [file tail $source]" $header]
    lappend parts [dict get $found rise 10ns] [dict get $found fall 10ns]

    # Run the candidates densest first until one passes from both edges, and skip the rest
    set dense 0
    foreach label [concat [dict keys $lost] 4ns] {
        set pair {}
        foreach first {rise fall} {
            set transient [dict get $found $first 4ns]
            if {$label ne "4ns"} {
                set transient [madeUp $transient $label [dict get $lost $label]]
            }
            lappend pair $transient
        }
        if {$dense} {
            set pair [lmap transient $pair {skipped $transient}]
        } else {
            set dense [expr {[passes [lindex $pair 0]] && [passes [lindex $pair 1]]}]
        }
        lappend parts {*}$pair
    }
    lappend parts $last
    return [renumber [join $parts \n]]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $pathlog::folder .. .. .. char chain.tcl]
    set target [file join $pathlog::folder ngspice.log]
    char::writeText $target [pathlog::make [file join $pathlog::folder two_trains.log] $pathlog::lost]
    puts "pathlog: wrote $target"
}
