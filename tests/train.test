# Edge-train runs against hand-written decks and the built chains

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char chain.tcl]
set cases [file join $root tests cases train]
set scratch [makeDirectory train-scratch]
set netlist [char::extracted tl_inv_1]

# Run one deck in its own folder and return the path of its output
proc runDeck {folder text} {
    char::writeText [file join $folder deck.sp] $text
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp >$log 2>@1}
    cd $here
    return $log
}

# Read the figures that the hand deck echoes, in ns
proc handFigures {log} {
    set figures {}
    foreach line [split [char::readText $log "ngspice output" lf] \n] {
        set line [lindex [split $line \r] end]
        if {[regexp {^(hand|lone) (.*)$} $line -> - pairs]} {
            foreach pair $pairs {
                if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || ![string is double -strict $value]} {
                    error "$log: unparsed '$line'"
                }
                dict set figures $name [expr {$value * 1e9}]
            }
        }
    }
    foreach name {fifth second rise fall_rise} {
        if {![dict exists $figures $name]} {
            error "$log: no $name figure"
        }
    }
    return $figures
}

# Write a cell's load copies under the scratch folder. A derate run may be reading the copies of the chain decks
# under build/derate, so no test rewrites them.
proc scratchLoads {cell} {
    set built $chain::build
    set chain::build [file join $::scratch derate]
    try {
        return [chain::loadNetlist $cell]
    } finally {
        set chain::build $built
    }
}

# The hand deck: three tl_inv_1 at fanout 1 on the built netlist, a 2 ns train and two lone runs
puts "train: the hand-written deck"
set text [string map [list @COMBINED@ $::env(PDK_ROOT)/sky130A/libs.tech/combined @NETLIST@ $netlist] \
    [char::readText [file join $cases hand.sp] "hand deck"]]
set hand [handFigures [runDeck [file join $scratch hand] $text]]
puts "train: hand deck stage 3 fifth edge [format %.2f [expr {[dict get $hand fifth] * 1e3}]] ps,\
    second edge [format %.2f [expr {[dict get $hand second] * 1e3}]] ps, lone rise\
    [format %.2f [expr {[dict get $hand rise] * 1e3}]] ps, rise after a fall\
    [format %.2f [expr {[dict get $hand fall_rise] * 1e3}]] ps"

# The characteriser's chain of the same three stages with the 2 ns train alone, as it runs its chains and with
# the solver and loads of the hand deck
set chain [chain::make tl_inv_1 A {1 1 1}]
set trains {2ns 2e-9}
lassign [chain::deck tt hand $chain $netlist [scratchLoads tl_inv_1] $trains] text
set used [chain::spiceDelays [runDeck [file join $scratch used] $text] 3 [dict get $chain senses] $trains]
lassign [chain::deck tt hand $chain $netlist "" $trains [dict get $chain::proofs step]] text
set like [chain::spiceDelays [runDeck [file join $scratch like] $text] 3 [dict get $chain senses] $trains]

test train-hand-fifth {the characteriser's fifth edge of a 2 ns train at stage 3 is the hand deck's within 2%} -body {
    set ours [dict get $used stages rise 2ns/5 3]
    set theirs [dict get $hand fifth]
    puts "train: fifth edge, characteriser [format %.2f [expr {$ours * 1e3}]] ps, hand [format %.2f [expr {$theirs * 1e3}]] ps"
    expr {abs($ours - $theirs) < 0.02 * $theirs}
} -result 1

test train-hand-edges-apart {the fifth edge and the second edge of the hand deck lie more than 2% apart, so a swapped edge shows} -body {
    set fifth [dict get $hand fifth]
    set second [dict get $hand second]
    expr {abs($fifth - $second) > 0.02 * min($fifth, $second)}
} -result 1

test train-hand-second {the characteriser's second edge of a 2 ns train at stage 3 is the hand deck's within 2%} -body {
    set ours [dict get $used stages fall 2ns/2 3]
    set theirs [dict get $hand second]
    expr {abs($ours - $theirs) < 0.02 * $theirs}
} -result 1

# Nested runs: with the hand deck's solver and loads, the first two edges of a train time what a lone edge from
# the DC state and a lone pair of edges 2 ns apart time, within the 0.6 ps of a step change
test train-nested-first {the first edge of a train is the lone edge from the DC state within 0.6 ps} -body {
    set ours [dict get $like stages rise 2ns/1 3]
    set theirs [dict get $hand rise]
    puts "train: first edge, nested [format %.3f [expr {$ours * 1e3}]] ps, lone [format %.3f [expr {$theirs * 1e3}]] ps"
    expr {abs($ours - $theirs) <= 0.6e-3}
} -result 1

test train-nested-second {the second edge of a train that falls first is the lone rise 2 ns after a fall within 0.6 ps} -body {
    set ours [dict get $like stages rise 2ns/2 3]
    set theirs [dict get $hand fall_rise]
    puts "train: second edge, nested [format %.3f [expr {$ours * 1e3}]] ps, lone [format %.3f [expr {$theirs * 1e3}]] ps"
    expr {abs($ours - $theirs) <= 0.6e-3}
} -result 1

# A deck of every train on three tl_inv_1 at fanout 1, whose 1 ns trains pass: it runs the 10 ns and 1 ns trains
# and echoes the records of the 2 ns and 4 ns trains as not run
puts "train: a deck that skips the sparser candidates"
set skipChain [chain::make tl_inv_1 A {1 1 1}]
lassign [chain::deck tt skip $skipChain $netlist [scratchLoads tl_inv_1]] text
set skipLog [runDeck [file join $scratch skip] $text]

test train-skip-sparser {ngspice runs four transients of three tl_inv_1 at fanout 1, skips the 2 ns and 4 ns trains once the 1 ns trains pass, and the reader gives them as skipped and trains at 1 ns} -body {
    set delays [chain::spiceDelays $skipLog 3 [dict get $skipChain senses] [chain::trains]]
    set fitted [chain::fitted $delays [chain::trains]]
    set lines [split [char::readText $skipLog "ngspice output" lf] \n]
    set kept [lsort -unique [lmap run [dict keys [dict get $fitted paths rise]] {lindex [split $run /] 0}]]
    puts "train: skipping deck, [llength [lsearch -all -regexp $lines {^Doing analysis }]] transients, dense spacing\
        [dict get $fitted dense], path 1ns/5 from a rise [format %.1f [expr {[dict get $fitted paths rise 1ns/5] * 1e3}]] ps"
    list [llength [lsearch -all -regexp $lines {^Doing analysis }]] [llength [lsearch -all -regexp $lines { ran=0$}]] \
        [dict get $delays skipped] [dict get $delays swallowed] [dict get $fitted dense] $kept
} -result {4 96 {2ns {rise 1 fall 1} 4ns {rise 1 fall 1}} {} 1ns {10ns 1ns}}

# The built tl_inv_1 fanout-4 chain: stage 3 falls on a rising chain input
puts "train: the built tl_inv_1 chain"
set log [file join $root build derate tt tl_inv_1 A fanout4 ngspice.log]

test train-inv-fifth-slower {in the built tl_inv_1 fanout-4 chain at tt, stage 3 falls slower as the fifth edge of the train at the chain's dense spacing than after a rise from rest at either spacing} -body {
    set chain [dict get [chain::chains] tl_inv_1/A/fanout4]
    set trains [chain::trains]
    set delays [chain::spiceDelays $log 6 [dict get $chain senses] $trains]
    set dense [chain::dense $delays $trains]
    if {$dense eq ""} {
        error "$log: the chain swallows every candidate train, so it has no dense spacing"
    }
    set fifth [dict get $delays stages rise $dense/5 3]
    set after [list [dict get $delays stages rise 10ns/2 3] [dict get $delays stages rise $dense/2 3]]
    puts "train: stage 3 fall, fifth edge of the $dense train [format %.1f [expr {$fifth * 1e3}]] ps, after a\
        rise from rest [join [lmap value $after {format %.1f [expr {$value * 1e3}]}] { and }] ps"
    expr {$fifth > [tcl::mathfunc::max {*}$after]}
} -result 1

# Proofs of the chain decks on one chain each, against the built chain decks: the step and integration against
# the 10 ps cap with Gear integration, and the capacitance-only loads against resistive loads. make proof runs
# them on every chain.
puts "train: proofs on the built chains"

# Run one proof deck of a chain at a corner and compare it with the built deck: {stage difference in ns, in
# share of the proof's delay}
proc proof {kind corner name} {
    set chain [dict get [chain::chains] $name]
    set trains [chain::trains]
    set count [llength [dict get $chain fanouts]]
    set loads {}
    foreach cell [chain::chainCells $chain] {
        dict set loads $cell [scratchLoads $cell]
    }
    lassign [chain::deck $corner $name $chain {*}[chain::netlists $chain $loads] $trains \
        [dict get $chain::proofs $kind]] text
    set folder [file join $::scratch proof_$kind [string map {/ _} $name]_$corner]
    set proof [chain::spiceDelays [runDeck $folder $text] $count [dict get $chain senses] $trains]
    set built [chain::spiceDelays [file join [chain::folder $corner $name] ngspice.log] $count \
        [dict get $chain senses] $trains]
    lassign [chain::compareDelays $proof $built stages] absolute relative where
    puts "train: $kind proof $corner $name: [format %.3f [expr {$absolute * 1e3}]] ps,\
        [format %.3f [expr {$relative * 100}]]% ($where)"
    return [list $absolute $relative]
}

test train-proof-step {every stage delay of the built tl_inv_1 fanout-1 chain at tt lies within 0.6 ps of the same chain at a 10 ps cap with Gear integration} -body {
    expr {[lindex [proof step tt tl_inv_1/A/fanout1] 0] <= 0.6e-3}
} -result 1

test train-proof-loads {every stage delay of the built tl_inv_1 fanout-4 chain at tt lies within 1% of the same chain with resistive loads} -body {
    expr {[lindex [proof loads tt tl_inv_1/A/fanout4] 1] <= 0.01}
} -result 1

cleanupTests
