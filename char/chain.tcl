# Chain derates of the logic cells

set here [file dirname [file normalize [info script]]]
foreach part {setup decks read liberty} {
    source [file join $here $part.tcl]
}

namespace eval chain {
    variable root $::char::root
    variable build [file join $root build derate]

    # Schematics of cells that are not under cells/, by cell
    variable schematics {}

    # Fanout of each stage: the stage drives the next one and the rest as open inputs of the same cell
    # and pin. The alternating chains hold a fanout-4 stage driven by a fanout-1 stage, whose fast edge
    # in the tables leaves the next rise far more optimistic than in the uniform chains.
    variable fitting {
        fanout1 {1 1 1 1 1 1}
        fanout4 {4 4 4 4 4 4}
        fanout14 {1 4 1 4 1 4}
        fanout41 {4 1 4 1 4 1}
    }
    variable unfitted {
        single {1}
        fanout1_5 {1 1 1 1 1}
        fanout1_3_load4 {1 1 4}
        chain63 {4 4 4 4 4}
    }

    # Unfitted chains of a cell with more than one input, whose stages take the inputs in turn. A cell whose
    # output follows an input for some side states has one such chain of each sense.
    variable mixed {
        fanout1_mixed {1 1 1 1 1 1}
    }

    variable inputSlew 0.04

    # Fitted chains that repeat a cycle of stages twice, CELL standing for the chain's own cell and input, each
    # stage driving the next and one more copy of its input: kind -> cycle. A rise from rest into tl_xor2_1
    # inputs is slower than their Liberty capacitance gives, which chains loaded by the cell's own inputs never
    # show. It was slowest behind a tl_inv_1 at tt and behind the chain input at ss, so both lead a cycle, and
    # tl_xor2_1 loads with B high slowed it a little more than with B low.
    variable cycles {
        xor2 {{tl_inv_1 A {}} CELL {tl_xor2_1 A {B 1}}}
        xor2_input {CELL {tl_xor2_1 A {B 1}} {tl_inv_1 A {}}}
    }

    # Trains of specification 6.2: five edges from the DC state, 10 ns apart and at each candidate dense spacing.
    # Every chain runs them all, and each corner's fit takes the 10 ns trains and those of the densest candidate
    # that every stage passes.
    variable trainEdges 5
    variable sparse 10e-9
    variable candidates {1e-9 2e-9 4e-9}

    # Solver settings of the chain decks: trapezoidal integration with the step left to the truncation-error
    # control, and the loads of each stage merged into one copy. The step proof measures them against the decks
    # as they ran before (Gear, 10 ps cap), and the load proof against one resistive copy for each load. A cap
    # only around edges needs breakpoints, and ngspice restarts its integration at every breakpoint: on a
    # tl_inv_1 chain they took four times the points of a plain 10 ps cap. Trapezoidal integration at trtol 0.1,
    # or Gear with a 100 ps cap, moved tl_xor2_1 stage delays by up to 0.68 and 1.49 ps against the proof decks.
    variable settings {
        step 1e-9
        options {noinit klu method=trap reltol=1e-3 chgtol=1e-16 trtol=0.05 abstol=1.8e-09}
        merged 1
    }
    variable proofs {
        step {step 10e-12 options {noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09}}
        loads {merged 0}
    }

    # Limits of the proofs: no stage delay may move by more than 0.6 ps against the capped step, or by more than
    # 1% against resistive loads
    variable proofLimits {step {absolute 0.6e-3} loads {relative 0.01}}

    # First step of every transient
    variable timeStep 10e-12

    # Cells whose chain loads take the capacitance-only copy, which is allowed only where the load proof holds for
    # every chain of the cell at both corners. It holds for none today: capacitance-only loads moved stage delays
    # of tl_inv_1 by up to 1.8%, tl_nand2_1 by 2.5% and tl_xor2_1 by 1.7%, so every load keeps its resistance.
    variable lightLoads {}

    # Run 1 ns past the input edge plus a time for each stage above the slowest stage seen: 1 ns for the
    # one-stage cells (0.85 ns, ss fall at fanout 4), 2 ns for tl_xor2_1, whose two stages rise at fanout 4 in
    # up to 1.5 ns
    variable tailFixed 1e-9
    variable tailPerStage {default 1e-9 tl_xor2_1 2e-9}

    # OpenSTA warns above a derate of 2.0 (warning 469), and specification 6.2 keeps every late derate below it
    variable derateLimit 2.0
}

# Describe a chain: its cell, and the input pin, side state, sense and fanout of each stage. The side states
# are one for each stage, or one for all; without them each stage holds its pin's only sense.
proc chain::make {cell pins fanouts {states {}}} {
    set count [llength $fanouts]
    if {[llength $pins] == 1} {
        set pins [lrepeat $count $pins]
    }
    if {[llength $pins] != $count} {
        error "chain of $cell: [llength $pins] pins for $count stages"
    }
    if {![llength $states]} {
        set states [lmap pin $pins {sides $cell $pin}]
    } elseif {[llength $states] == 1} {
        set states [lrepeat $count [lindex $states 0]]
    }
    if {[llength $states] != $count} {
        error "chain of $cell: [llength $states] side states for $count stages"
    }
    set senses [lmap pin $pins state $states {sense $cell $pin $state}]
    return [dict create cell $cell pins $pins fanouts $fanouts states $states senses $senses]
}

# Describe a chain whose stages are cells of their own, each given as {cell pin side-state}; the chain belongs
# to the cell given, or else to its first cell
proc chain::mixed {stages fanouts {cell ""}} {
    if {[llength $stages] != [llength $fanouts]} {
        error "chain of [llength $stages] stages has [llength $fanouts] fanouts"
    }
    if {$cell eq ""} {
        set cell [lindex $stages 0 0]
    }
    set chain [dict create cell $cell cells {} pins {} fanouts $fanouts states {} senses {}]
    foreach stage $stages {
        lassign $stage cell pin state
        dict lappend chain cells $cell
        dict lappend chain pins $pin
        dict lappend chain states $state
        dict lappend chain senses [sense $cell $pin $state]
    }
    return $chain
}

# Give the cell of a stage, counted from 0
proc chain::stageCell {chain index} {
    if {[dict exists $chain cells]} {
        return [lindex [dict get $chain cells] $index]
    }
    return [dict get $chain cell]
}

# List the output pin of each stage
proc chain::outputs {chain} {
    return [lmap cell [stageCells $chain] {lindex [ports $cell] 2}]
}

# List the cells of a chain, once each
proc chain::chainCells {chain} {
    if {[dict exists $chain cells]} {
        return [lsort -unique [dict get $chain cells]]
    }
    return [list [dict get $chain cell]]
}

# Ports of a cell from its schematic, and its output
proc chain::ports {cell} {
    variable root
    variable schematics
    set schematic [file join $root cells $cell $cell.spice]
    if {[dict exists $schematics $cell]} {
        set schematic [dict get $schematics $cell]
    }
    set ports [string toupper [char::ports $schematic $cell]]
    set outputs [dict keys [dict get $char::cells $cell]]
    if {[llength $outputs] != 1} {
        error "$cell has [llength $outputs] outputs; chains take cells of one"
    }
    set inputs [lsearch -all -inline -not -regexp $ports "^([join [concat $outputs PHI PHIB VGND] |])\$"]
    return [list $ports $inputs [lindex $outputs 0]]
}

# Side states under which one input moves the output, each with the sense of the stage: {state sense ...}
proc chain::pinStates {cell pin} {
    lassign [ports $cell] ports inputs output
    set pairs {}
    foreach arc [char::arcs $inputs $output [dict get $char::cells $cell $output]] {
        if {[dict get $arc related] ne $pin || [dict get $arc edge] ne "rise"} {
            continue
        }
        foreach state [dict get $arc states] {
            lappend pairs $state [dict get $arc sense]
        }
    }
    if {![llength $pairs]} {
        error "$cell: input $pin moves no output"
    }
    return $pairs
}

# Give the senses of an input's stages, once each
proc chain::pinSenses {cell pin} {
    return [lsort -unique [dict values [pinStates $cell $pin]]]
}

# Levels of the other inputs while one input switches a stage of one sense: the first side state of its arc
proc chain::sides {cell pin} {
    if {[llength [pinSenses $cell $pin]] > 1} {
        error "$cell: input $pin moves the output both ways, so each stage needs its side state"
    }
    return [lindex [pinStates $cell $pin] 0]
}

# Sense of a stage whose input switches with the other inputs in one side state
proc chain::sense {cell pin state} {
    foreach {known sense} [pinStates $cell $pin] {
        if {$known eq $state} {
            return $sense
        }
    }
    error "$cell: input $pin moves no output in side state [char::stateName $state]"
}

# List every chain of every logic cell: {fitting unfitted} each as name -> chain. An input that moves the
# output both ways has a chain of each shape in each side state, named by that state.
proc chain::plan {} {
    variable fitting
    variable unfitted
    variable mixed
    variable cycles
    set plan [dict create fitting {} unfitted {}]
    foreach cell [dict keys $char::cells] {
        lassign [ports $cell] ports inputs
        set split 0
        foreach pin $inputs {
            set variants {}
            if {[llength [pinSenses $cell $pin]] == 1} {
                lappend variants $cell/$pin [sides $cell $pin]
            } else {
                set split 1
                foreach {state sense} [pinStates $cell $pin] {
                    lappend variants $cell/$pin/[char::stateName $state] $state
                }
            }
            foreach {prefix state} $variants {
                dict for {kind fanouts} $fitting {
                    dict set plan fitting $prefix/$kind [make $cell $pin $fanouts [list $state]]
                }
                dict for {kind fanouts} $unfitted {
                    dict set plan unfitted $prefix/$kind [make $cell $pin $fanouts [list $state]]
                }
                dict for {kind cycle} $cycles {
                    # Skip the cell whose own chains already carry the loads of the stage after it
                    set at [lsearch -exact $cycle CELL]
                    set next [lindex $cycle [expr {($at + 1) % [llength $cycle]}]]
                    if {[lindex $next 0] eq $cell} {
                        continue
                    }
                    set own [list $cell $pin $state]
                    set cycle [lmap stage $cycle {expr {$stage eq "CELL" ? $own : $stage}}]
                    set stages [concat $cycle $cycle]
                    dict set plan fitting $prefix/$kind [mixed $stages [lrepeat [llength $stages] 2] $cell]
                }
            }
        }
        if {[llength $inputs] > 1} {
            dict for {kind fanouts} $mixed {
                set pins {}
                foreach fanout $fanouts {
                    lappend pins [lindex $inputs [expr {[llength $pins] % [llength $inputs]}]]
                }
                if {!$split} {
                    dict set plan unfitted $cell/[join $inputs ""]/$kind [make $cell $pins $fanouts]
                    continue
                }
                foreach sense {positive_unate negative_unate} {
                    set states [lmap pin $pins {stateOfSense $cell $pin $sense}]
                    dict set plan unfitted $cell/[join $inputs ""]/[lindex [split $sense _] 0]/$kind \
                        [make $cell $pins $fanouts $states]
                }
            }
        }
    }
    return $plan
}

# First side state in which an input's stage has a given sense, or its first state if it never has
proc chain::stateOfSense {cell pin sense} {
    set pairs [pinStates $cell $pin]
    foreach {state known} $pairs {
        if {$known eq $sense} {
            return $state
        }
    }
    return [lindex $pairs 0]
}

# List every chain
proc chain::chains {} {
    set plan [plan]
    return [dict merge [dict get $plan fitting] [dict get $plan unfitted]]
}

# Give the other edge
proc chain::flip {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Give a stage's input edge from the chain's, or the last stage's output edge at one past the last; every
# stage inverts unless its sense says otherwise
proc chain::stageEdge {edge position {senses {}}} {
    for {set stage 0} {$stage < $position - 1} {incr stage} {
        if {[lindex $senses $stage] ne "positive_unate"} {
            set edge [flip $edge]
        }
    }
    return $edge
}

# Name the output net of a stage, or the chain input at 0
proc chain::net {position count} {
    if {$position == 0} {
        return in
    }
    if {$position == $count} {
        return out
    }
    return n$position
}

# Count the open loads of a stage
proc chain::dummies {fanouts position} {
    set fanout [lindex $fanouts [expr {$position - 1}]]
    return [expr {$position == [llength $fanouts] ? $fanout : $fanout - 1}]
}

# Nets of one stage or load in port order: its input, the side inputs tied to PHI or held low, its output
proc chain::stageNets {cell pin state from to {verilog 0}} {
    lassign [ports $cell] ports inputs output
    set nets {}
    foreach port $ports {
        if {$port eq $pin} {
            set net $from
        } elseif {$port eq $output} {
            set net $to
        } elseif {[dict exists $state $port]} {
            if {$verilog} {
                set net [expr {[dict get $state $port] ? "1'b1" : "1'b0"}]
            } else {
                set net [expr {[dict get $state $port] ? "phi" : [lowNet $port]}]
            }
        } else {
            set net [string tolower $port]
        }
        lappend nets $port $net
    }
    return $nets
}

# Name the net that holds a side input at its low level
proc chain::lowNet {pin} {
    return low_[string tolower $pin]
}

# Input pin, side state and cell of the loads of a stage: those of the next stage, or the stage's own at the end
proc chain::loadInput {chain position} {
    set pins [dict get $chain pins]
    set next [expr {min($position, [llength $pins] - 1)}]
    return [list [lindex $pins $next] [lindex [dict get $chain states] $next] [stageCell $chain $next]]
}

# List the stages and loads of a chain as {instance pin state input output cell}, loads with no output net.
# A prefix goes before every instance and chain net, so that several chains can share a deck.
proc chain::instances {chain {prefix ""}} {
    set fanouts [dict get $chain fanouts]
    set count [llength $fanouts]
    set instances {}
    for {set position 1} {$position <= $count} {incr position} {
        set from $prefix[net [expr {$position - 1}] $count]
        set to $prefix[net $position $count]
        set index [expr {$position - 1}]
        lappend instances [list ${prefix}s$position [lindex [dict get $chain pins] $index] \
            [lindex [dict get $chain states] $index] $from $to [stageCell $chain $index]]
        for {set load 1} {$load <= [dummies $fanouts $position]} {incr load} {
            lassign [loadInput $chain $position] pin state cell
            lappend instances [list ${prefix}l${position}_$load $pin $state $to "" $cell]
        }
    }
    return $instances
}

# Sources that hold side inputs at their low levels, one for each such pin of the chain
proc chain::lowSources {chain} {
    set pins {}
    foreach instance [instances $chain] {
        dict for {pin value} [lindex $instance 2] {
            if {!$value && $pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    set text ""
    foreach pin $pins {
        append text "v[lowNet $pin] [lowNet $pin] 0 [lindex [char::levels $pin] 0]\n"
    }
    return $text
}

# Write the stages and loads as SPICE instances, each load's output on a net of its own. Merged, the loads of a
# stage are one instance of a copy multiplied by their count: identical copies on one input net, each with an
# open output, move together, so one copy with every device and capacitor multiplied and every resistor divided
# by the count stands for them exactly.
proc chain::spiceInstances {chain {merged 0} {prefix ""}} {
    set text ""
    set grouped {}
    foreach instance [instances $chain $prefix] {
        lassign $instance name pin state from to cell
        if {$to ne ""} {
            append text "x$name [join [dict values [stageNets $cell $pin $state $from $to]]] $cell\n"
        } elseif {!$merged} {
            append text "x$name [join [dict values [stageNets $cell $pin $state $from $name]]] $cell\n"
        } else {
            regexp {^(.*l\d+)_\d+$} $name -> group
            if {![dict exists $grouped $group]} {
                dict set grouped $group [list $pin $state $from 0 $cell]
            }
            dict set grouped $group [lreplace [dict get $grouped $group] 3 3 \
                [expr {[lindex [dict get $grouped $group] 3] + 1}]]
        }
    }
    dict for {group load} $grouped {
        lassign $load pin state from copies cell
        append text "x$group [join [dict values [stageNets $cell $pin $state $from $group]]] [loadCell $cell $copies]\n"
    }
    return $text
}

# Name a chain's Verilog module
proc chain::module {name} {
    return [string map {/ _} $name]
}

# Named Verilog connections of one stage or load, without the supplies
proc chain::connections {cell pin state from to} {
    set connections {}
    dict for {port net} [stageNets $cell $pin $state $from $to 1] {
        if {$port ni {PHI PHIB VGND}} {
            lappend connections .$port\($net\)
        }
    }
    return [join $connections {, }]
}

# Write the chain as a Verilog module
proc chain::verilog {name chain} {
    set count [llength [dict get $chain fanouts]]
    set text "// Chain $name, written by char/chain.tcl\n"
    append text "module [module $name] (in, out);\n  input in;\n  output out;\n"
    for {set position 1} {$position < $count} {incr position} {
        append text "  wire n$position;\n"
    }
    foreach instance [instances $chain] {
        lassign $instance name pin state from to cell
        append text "  $cell $name ([connections $cell $pin $state $from $to]);\n"
    }
    append text "endmodule\n"
    return $text
}

# Spacings of every chain's trains, sparse first, as {LABEL SECONDS ...}
proc chain::trains {} {
    variable sparse
    variable candidates
    set trains {}
    foreach spacing [list $sparse {*}$candidates] {
        dict set trains [label $spacing] $spacing
    }
    return $trains
}

# Name a spacing in whole nanoseconds, as 10ns
proc chain::label {spacing} {
    return [format %gns [expr {round($spacing * 1e10) / 10.0}]]
}

# Give the label of the densest candidate spacing whose trains every stage passed in a reading of the trains,
# or nothing where every candidate swallowed
proc chain::dense {delays trains} {
    variable candidates
    if {[catch {dict exists $delays swallowed} known] || !$known} {
        error "a reading of the trains holds no swallowed trains"
    }
    foreach spacing $candidates {
        set label [label $spacing]
        if {![dict exists $trains $label]} {
            error "no $label train was run"
        }
    }
    foreach spacing $candidates {
        set label [label $spacing]
        if {[dict exists $delays skipped $label]} {
            set where [expr {[dict exists $delays log] ? "[dict get $delays log]: " : ""}]
            error "${where}the $label train did not run, and no denser one passed"
        }
        if {![dict exists $delays swallowed $label]} {
            return $label
        }
    }
    return ""
}

# Keep a reading's runs of the sparse trains and of its dense spacing, and name the dense spacing
proc chain::fitted {delays trains} {
    variable sparse
    set dense [dense $delays $trains]
    set kept [list [label $sparse]]
    if {$dense ne ""} {
        lappend kept $dense
    }
    set result [dict create dense $dense swallowed [dict get $delays swallowed] stages {} paths {}]
    foreach kind {stages paths} {
        dict for {edge runs} [dict get $delays $kind] {
            dict for {run value} $runs {
                if {[lindex [split $run /] 0] in $kept} {
                    dict set result $kind $edge $run $value
                }
            }
        }
    }
    return $result
}

# Input wave of a train: edges from the DC state at a spacing, the first in a given sense; return the pwl
# points and the end of the last edge
proc chain::trainWave {pin first spacing} {
    variable inputSlew
    variable trainEdges
    set edge $first
    set points {}
    for {set index 0} {$index < $trainEdges} {incr index} {
        lassign [char::ramp $inputSlew $edge $pin [expr {$char::edgeStart + $index * $spacing}]] ramp end
        set ramp [lrange $ramp 2 5]
        if {![llength $points]} {
            set points [list 0 [lindex $ramp 1]]
        }
        lappend points {*}$ramp
        set edge [flip $edge]
    }
    lappend points 1 [lindex $points end]
    return [list $points $end]
}

# Give the run time of each stage of a cell's chains
proc chain::stageTail {cell} {
    variable tailPerStage
    if {[dict exists $tailPerStage $cell]} {
        return [dict get $tailPerStage $cell]
    }
    return [dict get $tailPerStage default]
}

# Give the run time past the last input edge of a path of stages: the fixed time and each stage's own
proc chain::tail {cells} {
    variable tailFixed
    set tail $tailFixed
    foreach cell $cells {
        set tail [expr {$tail + [stageTail $cell]}]
    }
    return $tail
}

# List the cell of each stage
proc chain::stageCells {chain} {
    set cells {}
    for {set index 0} {$index < [llength [dict get $chain fanouts]]} {incr index} {
        lappend cells [stageCell $chain $index]
    }
    return $cells
}

# Write one chain's deck: a transient for each train and first edge. The loads of each stage are one merged
# copy where netlists of the copies are given and the settings merge loads. Overrides replace the settings,
# and waves 1 among them writes every node's wave.
proc chain::deck {corner name chain netlist {loads ""} {trains ""} {overrides {}}} {
    variable settings
    set used [dict merge $settings $overrides]
    if {![dict get $used merged]} {
        set loads ""
    }
    set count [llength [dict get $chain fanouts]]
    set senses [dict get $chain senses]
    set pin [lindex [dict get $chain pins] 0]
    set input [char::inputThreshold $pin]
    set output [char::outputThreshold $corner]
    if {$trains eq ""} {
        set trains [trains]
    }

    set text "* chain $name at $corner, written by char/chain.tcl\n"
    append text [char::header $corner]
    foreach path [concat $netlist $loads] {
        append text ".include $path\n"
    }
    append text "vphi phi 0 1.8\nvphib phib 0 0\nvvgnd vgnd 0 0\n"
    set low [lindex [char::levels $pin] 0]
    append text "vin in 0 pwl(0 $low 1 $low)\n"
    append text [lowSources $chain]
    append text [spiceInstances $chain [expr {$loads ne ""}]]
    append text ".option [dict get $used options]\n"
    append text ".control\nset num_threads=1\n"
    set nodes {}
    for {set position 0} {$position <= $count} {incr position} {
        lappend nodes [net $position $count]
    }
    set tail [tail [stageCells $chain]]
    set waves [expr {[dict exists $used waves] && [dict get $used waves]}]
    lassign [transients vin $pin $trains $senses $nodes $input $output $tail [dict get $used step] $waves] \
        body records
    append text $body
    append text "quit\n.endc\n.end\n"
    return [list $text [dict get $records stage] [dict get $records path]]
}

# Write the transients of a deck's trains in their order, both first edges of a spacing together, and give
# {text records}. A train that is not the sparse one runs only while no earlier spacing has passed every edge
# of both its trains, so that the candidates, densest first, stop at the dense spacing; a train that does not
# run echoes its records as not run. Tail is the time that each transient runs past its last input edge.
proc chain::transients {source pin trains senses nodes input output tail step {waves 0}} {
    variable timeStep
    variable sparse
    set records [dict create count 0 stage 0 path 0]
    set text "let dense = 0\nlet passed_rise = 0\nlet passed_fall = 0\n"
    set started 0
    dict for {label spacing} $trains {
        set run ""
        set skipped ""
        set candidate [expr {$label ne [label $sparse]}]
        foreach first {rise fall} {
            lassign [trainWave $pin $first $spacing] pwl end
            append run "alter @$source\[pwl\] = \[ $pwl \]\n"
            append run "tran [format %g $timeStep] [format %.6e [expr {$end + $tail}]] 0 [format %g $step]\n"
            set before $records
            append run [trainMeasures $first $label $senses $nodes $input $output records \
                [expr {$candidate ? "passed_$first" : ""}]]
            if {$waves} {
                append run "set wr_singlescale\n"
                append run "wrdata wave_${first}_$label.txt [join [lmap node $nodes {string cat v($node)}]]\n"
            }
            append run "destroy all\n"
            set after $records
            set records $before
            append skipped [trainSkipped $first $label $senses [llength $nodes] records]
            if {$records ne $after} {
                error "the records of the $label train from $first differ between its run and its skip"
            }
        }
        if {!$candidate} {
            append text $run
            continue
        }

        # Mark the spacing dense once both trains pass
        append run "if passed_rise and passed_fall\nlet dense = 1\nend\n"
        if {!$started} {
            append text $run
        } else {
            append text "if dense = 0\n${run}else\n${skipped}end\n"
        }
        set started 1
    }
    return [list $text $records]
}

# Echo the records of a train that does not run, numbered as its run would number them
proc chain::trainSkipped {first label senses nodeCount recordsVar} {
    variable trainEdges
    upvar 1 $recordsVar records
    set count [expr {$nodeCount - 1}]
    set text ""
    for {set position 0} {$position <= $count} {incr position} {
        append text "echo \"== count [nextRecord records count] train=$label first=$first node=$position\
            crossings=0 ran=0\"\n"
    }
    set edge $first
    for {set index 1} {$index <= $trainEdges} {incr index} {
        for {set position 1} {$position <= $count} {incr position} {
            append text "echo \"== stage [nextRecord records stage] run=$label/$index\
                edge=[stageEdge $edge $position $senses] position=$position passed=0 delay=0 ran=0\"\n"
        }
        append text "echo \"== path [nextRecord records path] run=$label/$index edge=$edge passed=0 delay=0 ran=0\"\n"
        set edge [flip $edge]
    }
    return $text
}

# Parasitics of a cell's load copies: capacitance only for the cells of the light-load list
proc chain::loadKind {cell} {
    variable lightLoads
    return [expr {$cell in $lightLoads ? "c" : "rc"}]
}

# Name the subcircuit of a cell's copy that stands for a number of loads
proc chain::loadCell {cell copies} {
    return ${cell}_[loadKind $cell]$copies
}

# Write the measurements and records of one train along the nodes of a path, the input first, and set the
# vector named by passed where one is given. Each node's
# crossings of its threshold are counted first. A node that passes every edge crosses once an edge, so edge k
# is its k-th crossing, the ceil(k/2)-th in its own sense. A stage is timed only where it and every node
# before it crossed on every edge of the train; otherwise an edge of the train was swallowed on the way, and
# the crossings no longer belong to the edges that their count says.
proc chain::trainMeasures {first label senses nodes input output recordsVar {passed ""}} {
    variable trainEdges
    upvar 1 $recordsVar records
    set count [expr {[llength $nodes] - 1}]
    set text "let points = length(v([lindex $nodes 0]))\n"
    set guards {}
    set tests {}
    for {set position 0} {$position <= $count} {incr position} {
        set node [lindex $nodes $position]
        set level [expr {$position == 0 ? $input : $output}]
        append text "let above = v($node) gt $level\n"
        append text "let c$position = mean(abs(above\[1,points-1\] - above\[0,points-2\])) * (points - 1)\n"
        append text "echo \"== count [nextRecord records count] train=$label first=$first node=$position\
            crossings=\$&c$position\"\n"
        lappend guards "c$position > [expr {$trainEdges - 0.5}]"
        lappend tests "(c$position gt [expr {$trainEdges - 0.5}])"
    }

    # Keep whether every node passed every edge, in a vector that outlives the transient
    if {$passed ne ""} {
        append text "let $passed = [join $tests { and }]\n"
    }
    set edge $first
    for {set index 1} {$index <= $trainEdges} {incr index} {
        set crossing [expr {($index + 1) / 2}]
        set run $label/$index
        for {set position 1} {$position <= $count} {incr position} {
            set from [lindex $nodes [expr {$position - 1}]]
            set to [lindex $nodes $position]
            set sense [stageEdge $edge $position $senses]
            set after [stageEdge $edge [expr {$position + 1}] $senses]
            set trigger [expr {$position == 1 ? $input : $output}]
            set record "== stage [nextRecord records stage] run=$run edge=$sense position=$position"
            append text "if [join [lrange $guards 0 $position] { and }]\n"
            append text "meas tran d$position trig v($from) val=$trigger $sense=$crossing\
                targ v($to) val=$output $after=$crossing\n"
            append text "echo \"$record passed=1 delay=\$&d$position\"\n"
            append text "else\necho \"$record passed=0 delay=0\"\nend\n"
        }
        set last [stageEdge $edge [expr {$count + 1}] $senses]
        set record "== path [nextRecord records path] run=$run edge=$edge"
        append text "if [join $guards { and }]\n"
        append text "meas tran path trig v([lindex $nodes 0]) val=$input $edge=$crossing\
            targ v([lindex $nodes end]) val=$output $last=$crossing\n"
        append text "echo \"$record passed=1 delay=\$&path\"\n"
        append text "else\necho \"$record passed=0 delay=0\"\nend\n"
        set edge [flip $edge]
    }
    return $text
}

# Count one more record of a kind and give its number
proc chain::nextRecord {recordsVar kind} {
    upvar 1 $recordsVar records
    dict incr records $kind
    return [dict get $records $kind]
}

# Give a deck's run folder
proc chain::folder {corner name} {
    variable build
    return [file join $build $corner $name]
}

# Write a cell's load copies for one to four loads, from its capacitance-only netlist where its loads are light
# and from its resistive netlist otherwise, each transistor given the count as m, each capacitor multiplied and
# each resistor divided by it
proc chain::loadNetlist {cell} {
    variable build
    set kind [loadKind $cell]
    set path [char::extracted $cell [expr {$kind eq "c" ? "c" : ""}]]
    set body {}
    set found 0
    set number 0
    foreach line [split [char::readText $path "$kind netlist of $cell"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[regexp -nocase "^\\.subckt\\s+${cell}(\\s.*)?\$" $line -> ports]} {
            set found 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            continue
        }
        if {!$found} {
            error "$path line $number: '$line' outside the subcircuit $cell"
        }
        switch -regexp -- $line {
            {^[Xx]} {lappend body [list x $line]}
            {^[CcRr]} {
                if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
                    error "$path line $number: unparsed element '$line'"
                }
                lappend body [list [string tolower [string index $line 0]] $line]
            }
            default {error "$path line $number: '$line' is no transistor, capacitor or resistor"}
        }
    }
    if {!$found} {
        error "$path holds no subcircuit $cell"
    }
    set text "* Copies of $cell for one to four loads, written by char/chain.tcl from $path\n"
    for {set copies 1} {$copies <= 4} {incr copies} {
        append text ".subckt [loadCell $cell $copies]$ports\n"
        foreach element $body {
            lassign $element kind line
            switch -- $kind {
                x {append text "$line m=$copies\n"}
                c {append text "[lrange $line 0 2] [format %.6g [expr {[lindex $line 3] * $copies}]]\n"}
                r {append text "[lrange $line 0 2] [format %.6g [expr {[lindex $line 3] / double($copies)}]]\n"}
            }
        }
        append text ".ends [loadCell $cell $copies]\n"
    }
    set out [file join $build loads $cell.spice]
    char::writeText $out $text
    return $out
}

# Extracted netlists and load copies of a chain's cells: {NETLISTS LOADS}
proc chain::netlists {chain loads} {
    set netlists {}
    set copies {}
    foreach cell [chainCells $chain] {
        lappend netlists [char::extracted $cell]
        lappend copies [dict get $loads $cell]
    }
    return [list $netlists $copies]
}

# Write every deck and the makefile that runs them
proc chain::writeDecks {} {
    variable root
    variable build
    set decks {}
    set loads {}
    foreach cell [dict keys $char::cells] {
        dict set loads $cell [loadNetlist $cell]
    }
    foreach corner [dict keys $char::corners] {
        dict for {name chain} [chains] {
            set folder [folder $corner $name]
            lassign [deck $corner $name $chain {*}[netlists $chain $loads]] text
            char::writeText [file join $folder deck.sp] $text
            lappend decks $folder "tclsh [file join $root char chain.tcl] progress $corner $name"
        }
    }
    set count [char::writeMakefile [file join $build decks.mk] "Chain decks, written by char/chain.tcl" $decks]
    puts "chain: $count decks in $build"
}

# Write the proof decks of one kind for the chains whose names match a pattern, and the makefile that runs them
proc chain::writeProofs {kind pattern} {
    variable root
    variable proofs
    if {![dict exists $proofs $kind]} {
        error "no proof $kind: [join [dict keys $proofs] {, }]"
    }
    set build [file join $root build proof $kind]
    set decks {}
    foreach corner [dict keys $char::corners] {
        dict for {name chain} [chains] {
            if {![string match $pattern $name]} {
                continue
            }
            set loads {}
            foreach cell [chainCells $chain] {
                dict set loads $cell [loadNetlist $cell]
            }
            set folder [file join $build $corner $name]
            lassign [deck $corner $name $chain {*}[netlists $chain $loads] "" [dict get $proofs $kind]] text
            char::writeText [file join $folder deck.sp] $text
            lappend decks $folder true
        }
    }
    if {![llength $decks]} {
        error "no chain matches $pattern"
    }
    set count [char::writeMakefile [file join $build decks.mk] "Proof decks ($kind), written by char/chain.tcl" $decks]
    puts "chain: $count $kind proof decks in $build"
}

# Compare the stage and path delays of two readings of one chain, run by run: {largest absolute difference in
# ns, largest relative difference, where each lies}; a run that one reading has and the other lacks fails.
# Kinds narrows the comparison to stages or paths.
proc chain::compareDelays {reference other {kinds {stages paths}}} {
    set absolute 0.0
    set relative 0.0
    set whereAbsolute ""
    set whereRelative ""
    foreach kind {stages paths} {
        foreach a [list $reference $other] b [list $other $reference] {
            dict for {edge runs} [dict get $a $kind] {
                dict for {run value} $runs {
                    if {![dict exists $b $kind $edge $run]} {
                        error "$kind of run $run on $edge are in one reading only"
                    }
                    if {$kind eq "stages"} {
                        dict for {position -} $value {
                            if {![dict exists $b $kind $edge $run $position]} {
                                error "stage $position of run $run on $edge is in one reading only"
                            }
                        }
                    }
                }
            }
        }
        if {$kind ni $kinds} {
            continue
        }
        dict for {edge runs} [dict get $reference $kind] {
            dict for {run value} $runs {
                set pairs [expr {$kind eq "stages" ? [dict keys $value] : [list path]}]
                foreach position $pairs {
                    if {$kind eq "stages"} {
                        set one [dict get $value $position]
                        set two [dict get $other $kind $edge $run $position]
                        set where "input $edge $run stage $position"
                    } else {
                        set one $value
                        set two [dict get $other $kind $edge $run]
                        set where "input $edge $run path"
                    }
                    set difference [expr {abs($two - $one)}]
                    if {$difference > $absolute} {
                        set absolute $difference
                        set whereAbsolute $where
                    }
                    if {$one > 0 && $difference / $one > $relative} {
                        set relative [expr {$difference / $one}]
                        set whereRelative $where
                    }
                }
            }
        }
    }
    return [list $absolute $relative $whereAbsolute $whereRelative]
}

# Check every proof deck of a kind against the chain deck of the same chain and corner, stage by stage
proc chain::checkProofs {kind pattern} {
    variable root
    variable proofLimits
    set build [file join $root build proof $kind]
    lassign [dict get $proofLimits $kind] measure limit
    set rows {}
    set misses {}
    set count 0
    foreach corner [dict keys $char::corners] {
        dict for {name chain} [chains] {
            if {![string match $pattern $name]} {
                continue
            }
            set fanouts [llength [dict get $chain fanouts]]
            set senses [dict get $chain senses]
            set trains [trains]
            set proof [spiceDelays [file join $build $corner $name ngspice.log] $fanouts $senses $trains]
            set used [spiceDelays [file join [folder $corner $name] ngspice.log] $fanouts $senses $trains]
            if {[dict get $proof swallowed] ne [dict get $used swallowed]} {
                set lost [lmap reading [list $used $proof] {
                    expr {[dict size [dict get $reading swallowed]] ? [swallowedText [dict get $reading swallowed]] : "nothing"}
                }]
                error "$corner $name: in the chain deck [lindex $lost 0], in the $kind proof [lindex $lost 1]"
            }
            lassign [compareDelays $proof $used stages] absolute relative whereAbsolute whereRelative
            lassign [compareDelays $proof $used paths] pathAbsolute pathRelative
            incr count
            set line [format "%s %s: largest stage difference %.3f ps (%s), %.3f%% (%s); paths %.3f ps, %.3f%%" \
                $corner $name [expr {$absolute * 1e3}] $whereAbsolute [expr {$relative * 100}] $whereRelative \
                [expr {$pathAbsolute * 1e3}] [expr {$pathRelative * 100}]]
            lappend rows [format "| %s | %s | %.3f | %s | %.3f | %s | %.3f | %.3f |" $corner $name \
                [expr {$absolute * 1e3}] $whereAbsolute [expr {$relative * 100}] $whereRelative \
                [expr {$pathAbsolute * 1e3}] [expr {$pathRelative * 100}]]
            set value [expr {$measure eq "absolute" ? $absolute : $relative}]
            if {$value > $limit} {
                lappend misses $line
                puts "chain: proof $kind MISS $line"
            } else {
                puts "chain: proof $kind $line"
            }
        }
    }
    if {!$count} {
        error "no chain matches $pattern"
    }
    set table "| corner | chain | largest stage difference (ps) | where | largest stage difference (%) | where\
        | largest path difference (ps) | largest path difference (%) |\n"
    append table "|---|---|---|---|---|---|---|---|\n[join $rows \n]\n"
    char::writeText [file join $build report.md] $table
    puts "chain: wrote [file join $build report.md]"
    if {[llength $misses]} {
        set bound [expr {$measure eq "absolute" ? "[expr {$limit * 1e3}] ps" : "[expr {$limit * 100}]%"}]
        error "[llength $misses] of $count chains move a stage delay by more than $bound in the $kind proof"
    }
    puts "chain: proof $kind holds on $count chains"
}

# Read a deck's crossing counts, stage and path delays in ns: {stages {EDGE {RUN {POSITION DELAY ...}}}
# paths {EDGE {RUN DELAY}} swallowed {TRAIN {FIRST POSITION}} skipped {TRAIN {FIRST 1}}}, keyed by the chain
# input's edge and the run (TRAIN/INDEX, the edge's place in its train). A node that crossed fewer times than
# the train has edges swallowed an edge, and the train's stages from that node on and its path are left out.
# A train that did not run has every record marked ran=0.
proc chain::spiceDelays {log count senses trains} {
    variable trainEdges
    set labels [dict keys $trains]
    set nodes [expr {$count + 1}]
    set order {}
    foreach label $labels {
        foreach first {rise fall} {
            lappend order $first $label
        }
    }
    set trainCount [expr {[llength $order] / 2}]

    # Crossings of each node: the first node short of every edge swallows
    set swallowed {}
    set skipped {}
    set counts [char::records $log count [expr {$trainCount * $nodes}]]
    foreach record $counts {
        set index [expr {[dict get $record index] - 1}]
        lassign [lrange $order [expr {2 * ($index / $nodes)}] end] first label
        set position [expr {$index % $nodes}]
        foreach {key expected} [list train $label first $first node $position] {
            if {![dict exists $record $key] || [dict get $record $key] ne $expected} {
                error "$log: count [dict get $record index] is not of $key $expected"
            }
        }
        set ran [ran $log count $record]
        if {![dict exists $record crossings]} {
            error "$log: count [dict get $record index] gives no crossings"
        }
        if {$position == 0} {
            if {!$ran && $label eq [label $chain::sparse]} {
                error "$log: the $label train from $first did not run"
            }
            if {!$ran} {
                dict set skipped $label $first 1
            }
        } elseif {$ran == [dict exists $skipped $label $first]} {
            error "$log: count [dict get $record index] says ran=$ran against the input's count of its train"
        }
        if {!$ran} {
            if {[dict get $record crossings] ne "0"} {
                error "$log: count [dict get $record index] did not run but gives [dict get $record crossings] crossings"
            }
            continue
        }
        set value [dict get $record crossings]
        set crossings [expr {round($value)}]
        if {abs($value - $crossings) > 1e-3} {
            error "$log: count [dict get $record index] gives $value crossings, which is no whole number"
        }
        if {$crossings > $trainEdges || $crossings % 2 != $trainEdges % 2} {
            error "$log: node $position crossed $crossings times in the $label train from $first, which\
                neither passes nor swallows its $trainEdges edges (a run too short, or a glitch)"
        }
        if {$crossings < $trainEdges} {
            if {$position == 0} {
                error "$log: the chain input crossed $crossings times in the $label train from $first"
            }
            if {![dict exists $swallowed $label $first]} {
                dict set swallowed $label $first $position
            }
        }
    }

    # Skip both first edges of a spacing or neither
    dict for {label firsts} $skipped {
        if {[dict size $firsts] != 2} {
            error "$log: the $label train ran from one first edge only"
        }
    }

    # Stages of each edge of each train, timed only before the first node that swallowed
    set stages {}
    set records [char::records $log stage [expr {$trainCount * $trainEdges * $count}]]
    foreach record $records {
        set index [expr {[dict get $record index] - 1}]
        set train [expr {$index / ($trainEdges * $count)}]
        lassign [lrange $order [expr {2 * $train}] end] first label
        set edgeIndex [expr {($index / $count) % $trainEdges + 1}]
        set position [expr {$index % $count + 1}]
        set run $label/$edgeIndex
        set edge [expr {$edgeIndex % 2 ? $first : [flip $first]}]
        if {[dict get $record run] ne $run} {
            error "$log: stage [dict get $record index] belongs to run [dict get $record run], expected $run"
        }
        if {[dict get $record position] != $position} {
            error "$log: stage [dict get $record index] sits at position [dict get $record position], expected $position"
        }
        set expected [stageEdge $edge $position $senses]
        if {[dict get $record edge] ne $expected} {
            error "$log: stage [dict get $record index] has input edge [dict get $record edge], expected $expected"
        }
        if {[skippedRecord $log stage $record $skipped $label $first]} {
            continue
        }
        set passed [passed $log stage $record]
        set lost [expr {[dict exists $swallowed $label $first]
            && $position >= [dict get $swallowed $label $first]}]
        if {$passed == $lost} {
            error "$log: stage [dict get $record index] says passed=$passed against the crossings of its train"
        }
        if {$passed} {
            dict set stages $edge $run $position [expr {[dict get $record delay] * 1e9}]
        }
    }

    # Paths, timed only where every node passed every edge
    set paths {}
    set records [char::records $log path [expr {$trainCount * $trainEdges}]]
    foreach record $records {
        set index [expr {[dict get $record index] - 1}]
        lassign [lrange $order [expr {2 * ($index / $trainEdges)}] end] first label
        set edgeIndex [expr {$index % $trainEdges + 1}]
        set run $label/$edgeIndex
        set edge [expr {$edgeIndex % 2 ? $first : [flip $first]}]
        if {[dict get $record edge] ne $edge || [dict get $record run] ne $run} {
            error "$log: path [dict get $record index] is run [dict get $record run] on [dict get $record edge],\
                expected $run on $edge"
        }
        if {[skippedRecord $log path $record $skipped $label $first]} {
            continue
        }
        set passed [passed $log path $record]
        if {$passed == [dict exists $swallowed $label $first]} {
            error "$log: path [dict get $record index] says passed=$passed against the crossings of its train"
        }
        if {$passed} {
            dict set paths $edge $run [expr {[dict get $record delay] * 1e9}]
        }
    }
    return [dict create stages $stages paths $paths swallowed $swallowed skipped $skipped log $log]
}

# Read a record's ran field: 1 where it has none, 0 for a train that did not run
proc chain::ran {log kind record} {
    if {![dict exists $record ran]} {
        return 1
    }
    if {[dict get $record ran] ni {0 1}} {
        error "$log: $kind [dict get $record index] says neither ran=1 nor ran=0"
    }
    return [dict get $record ran]
}

# Tell whether a stage or path record belongs to a train that did not run, which must hold for every record of
# that train and none other, and then must not have passed
proc chain::skippedRecord {log kind record skipped label first} {
    set ran [ran $log $kind $record]
    if {$ran == [dict exists $skipped $label $first]} {
        error "$log: $kind [dict get $record index] says ran=$ran against the counts of its train"
    }
    if {!$ran && [passed $log $kind $record]} {
        error "$log: $kind [dict get $record index] did not run but says passed=1"
    }
    return [expr {!$ran}]
}

# Read a record's passed field, 1 or 0
proc chain::passed {log kind record} {
    if {![dict exists $record passed] || [dict get $record passed] ni {0 1}} {
        error "$log: $kind [dict get $record index] says neither passed=1 nor passed=0"
    }
    return [dict get $record passed]
}

# Describe swallowed trains, TRAIN -> FIRST -> first swallowing node, or give an empty string
proc chain::swallowedText {swallowed} {
    set parts {}
    dict for {label firsts} $swallowed {
        dict for {first position} $firsts {
            lappend parts "the $label train from $first swallowed at stage $position"
        }
    }
    return [join $parts {, }]
}

# Check one deck's output and print its dense spacing and path delays
proc chain::progress {corner name} {
    variable build
    set chain [dict get [chains] $name]
    set fanouts [dict get $chain fanouts]
    set delays [fitted [spiceDelays [file join [folder $corner $name] ngspice.log] [llength $fanouts] \
        [dict get $chain senses] [trains]] [trains]]
    set figures {}
    dict for {edge runs} [dict get $delays paths] {
        dict for {run delay} $runs {
            lappend figures "$edge $run [format %.4f $delay]"
        }
    }
    set dense [dict get $delays dense]
    set spacing [expr {$dense eq "" ? "no dense spacing" : "dense spacing $dense"}]
    set lost [swallowedText [dict get $delays swallowed]]
    puts "chain $corner $name: [llength $fanouts] stages, $spacing, paths (ns) [join $figures {, }][expr {$lost eq "" ? "" : ", $lost"}]"
}

# Write the OpenSTA script that reports in to out on both input edges, late and early
proc chain::staScript {liberty verilog name sdc} {
    variable inputSlew
    set text "read_liberty $liberty\n"
    append text "read_verilog $verilog\n"
    append text "link_design $name\n"
    append text "set_input_transition $inputSlew \[get_ports in\]\n"
    if {$sdc ne ""} {
        append text "source $sdc\n"
    }
    foreach type {max min} {
        foreach edge {rise fall} {
            append text "report_checks -unconstrained -path_delay $type -${edge}_from \[get_ports in\]\
                -to \[get_ports out\] -digits 5 -fields {input_pins}\n"
        }
    }
    return $text
}

# Time one chain in OpenSTA in its own folder and return the report
proc chain::sta {folder liberty name chain {sdc ""}} {
    char::readText $liberty Liberty
    if {$sdc ne ""} {
        char::readText $sdc "derate file"
    }
    set verilog [file join $folder [module $name].v]
    char::writeText $verilog [verilog $name $chain]
    set script [file join $folder sta.tcl]
    char::writeText $script [staScript [file normalize $liberty] $verilog [module $name] \
        [expr {$sdc eq "" ? "" : [file normalize $sdc]}]]
    set log [file join $folder sta.log]
    if {[catch {exec sta -no_init -no_splash -exit $script >$log 2>@1} message]} {
        error "OpenSTA on $name failed: $message"
    }
    return [char::readText $log "OpenSTA report"]
}

# Read each stage's delay and the arrival at out from the report, keyed by the path type (max is late,
# min early) and the input edge. Output is the output pin of every stage, or a list of one for each.
proc chain::parseReport {text count {output Y} {senses {}}} {
    set number {(-?[0-9]+\.[0-9]+)}
    set paths {}
    set type ""
    set edge ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*$} $line]
                || [regexp {^-+$} $line]
                || [regexp {^\s*Delay\s+Time\s+Description$} $line]
                || $line in {"Startpoint: in (input port)" "Endpoint: out (output port)"
                    "Path Group: unconstrained" "(Path is unconstrained)"}} {
            continue
        }
        if {[regexp {^Path Type: (max|min)$} $line -> type]} {
            set edge ""
            continue
        }
        if {$type eq ""} {
            error "OpenSTA report line $lineNumber: '$line' before any path"
        }
        if {[regexp "^\\s*$number\\s+$number\\s+(\[v^\])\\s+input external delay$" $line -> delay time sign]} {
            set edge [expr {$sign eq "^" ? "rise" : "fall"}]
            if {[dict exists $paths $type $edge]} {
                error "OpenSTA report line $lineNumber: a second $type path from in on $edge"
            }
            dict set paths $type $edge stages {}
            continue
        }
        if {$edge eq ""} {
            error "OpenSTA report line $lineNumber: '$line' before the path's input"
        }
        if {[regexp "^\\s*$number\\s+$number\\s+(\[v^\])\\s+(\\S+) \\((\\S+)\\)$" $line -> delay time sign pin kind]} {
            if {[regexp {^s([0-9]+)/([A-Za-z0-9_]+)$} $pin -> position port]
                    && $port eq [lindex $output [expr {[llength $output] == 1 ? 0 : $position - 1}]]} {
                if {[dict exists $paths $type $edge stages $position]} {
                    error "OpenSTA report line $lineNumber: stage $position twice on the $type $edge path"
                }
                set expected [stageEdge $edge [expr {$position + 1}] $senses]
                if {($sign eq "^") != ($expected eq "rise")} {
                    error "OpenSTA report line $lineNumber: stage $position output does not $expected"
                }
                dict set paths $type $edge stages $position $delay
            }
            continue
        }
        if {[regexp "^\\s*$number\\s+data arrival time$" $line -> time]} {
            dict set paths $type $edge arrival $time
            continue
        }
        error "OpenSTA report line $lineNumber: unparsed '$line'"
    }
    foreach type {max min} {
        foreach edge {rise fall} {
            if {![dict exists $paths $type $edge]} {
                error "OpenSTA report: no $type path from in on $edge"
            }
            for {set position 1} {$position <= $count} {incr position} {
                if {![dict exists $paths $type $edge stages $position]} {
                    error "OpenSTA report: no stage $position on the $type $edge path"
                }
            }
            if {[dict size [dict get $paths $type $edge stages]] != $count} {
                error "OpenSTA report: [dict size [dict get $paths $type $edge stages]] stages on the $type $edge\
                    path, expected $count"
            }
            if {![dict exists $paths $type $edge arrival]} {
                error "OpenSTA report: no arrival time on the $type $edge path"
            }
        }
    }
    return $paths
}

# Give a corner's Liberty in a folder
proc chain::libertyPath {folder corner} {
    return [file join $folder [dict get $char::corners $corner library].lib]
}

# Name a corner's derate file
proc chain::derateName {corner} {
    return tolas_derate_$corner.sdc
}

# Round a ratio up to the next 0.01. The small offset keeps float error (1.1 * 100 = 110.00000000000001)
# from adding a hundredth to an exact value.
proc chain::roundUp {ratio} {
    return [format %.2f [expr {ceil($ratio * 100 - 1e-6) / 100.0}]]
}

# Round a ratio down to the next 0.01, with the same allowance for float error
proc chain::roundDown {ratio} {
    return [format %.2f [expr {floor($ratio * 100 + 1e-6) / 100.0}]]
}

# Find the largest ratio and its late derate, and the least ratio and its early derate (at most 1),
# for each corner and output edge
proc chain::fit {stages} {
    set worst {}
    foreach stage $stages {
        set corner [dict get $stage corner]
        set edge [dict get $stage output]
        set ratio [expr {[dict get $stage spice] / [dict get $stage sta]}]
        if {![dict exists $worst $corner $edge] || $ratio > [dict get $worst $corner $edge ratio]} {
            dict set worst $corner $edge ratio $ratio
            dict set worst $corner $edge derate [roundUp $ratio]
            dict set worst $corner $edge stage $stage
        }
        if {![dict exists $worst $corner $edge least] || $ratio < [dict get $worst $corner $edge least]} {
            dict set worst $corner $edge least $ratio
            dict set worst $corner $edge early [expr {min(1.0, [roundDown $ratio])}]
            dict set worst $corner $edge fastest $stage
        }
    }
    return $worst
}

# Fit each cell's stages apart: cell -> fit
proc chain::fitCells {stages} {
    set groups {}
    foreach stage $stages {
        dict lappend groups [dict get $stage cell] $stage
    }
    set fits {}
    dict for {cell own} $groups {
        dict set fits $cell [fit $own]
    }
    return $fits
}

# Time every stage of the fitting chains at every corner in ngspice and OpenSTA
proc chain::stages {libertyFolder} {
    set stages {}
    foreach corner [dict keys $char::corners] {
        set liberty [libertyPath $libertyFolder $corner]
        dict for {name chain} [dict get [plan] fitting] {
            set count [llength [dict get $chain fanouts]]
            set folder [folder $corner $name]
            set senses [dict get $chain senses]
            set spice [fitted [spiceDelays [file join $folder ngspice.log] $count $senses [trains]] [trains]]
            set sta [parseReport [sta $folder $liberty $name $chain] $count [outputs $chain] $senses]
            foreach first {rise fall} {
                dict for {run delays} [dict get $spice stages $first] {
                    foreach position [dict keys $delays] {
                        set cell [stageCell $chain [expr {$position - 1}]]
                        lappend stages [dict create corner $corner cell $cell chain $name \
                            first $first run $run position $position \
                            input [stageEdge $first $position $senses] \
                            output [stageEdge $first [expr {$position + 1}] $senses] \
                            spice [dict get $delays $position] \
                            sta [dict get $sta max $first stages $position]]
                    }
                }
            }
        }
    }
    return $stages
}

# Output edges that each input edge of a cell's arcs gives: {rise OUTPUTS fall OUTPUTS}
proc chain::causes {cell} {
    lassign [ports $cell] ports inputs output
    set causes {}
    foreach arc [char::arcs $inputs $output [dict get $char::cells $cell $output]] {
        set outputs {}
        if {[dict exists $causes [dict get $arc input]]} {
            set outputs [dict get $causes [dict get $arc input]]
        }
        if {[dict get $arc edge] ni $outputs} {
            dict lappend causes [dict get $arc input] [dict get $arc edge]
        }
    }
    return $causes
}

# Write a corner's derate file from each cell's fit. OpenSTA derates an arc by its input edge, so an input edge
# that gives both output edges takes the larger late and the smaller early derate of the two.
proc chain::derateText {corner fits libertyFolder} {
    set library [dict get $char::corners $corner library]
    set text "# Generated by char/chain.tcl from ngspice and OpenSTA runs on chains of the extracted\
        [join [dict keys $fits] {, }] at $corner, timed with $libertyFolder/$library.lib\n"
    append text "\n# OpenSTA's -rise and -fall name the arc's input edge, so the rising output of an inverting cell takes -fall\n"
    set late {}
    set early {}
    set both {}
    dict for {cell fit} $fits {
        dict for {flag outputs} [causes $cell] {
            foreach output $outputs {
                set worst [dict get $fit $corner $output]
                if {![dict exists $late $cell $flag] || [dict get $worst derate] > [dict get $late $cell $flag]} {
                    dict set late $cell $flag [dict get $worst derate]
                }
                if {![dict exists $early $cell $flag] || [dict get $worst early] < [dict get $early $cell $flag]} {
                    dict set early $cell $flag [dict get $worst early]
                }
            }
            if {[llength $outputs] > 1} {
                lappend both $cell
            }
        }
    }
    if {[llength $both]} {
        append text "# An input edge of [join [lsort -unique $both] { or }] gives both output edges, so it takes the\
            worse derate of the two\n"
    }
    dict for {cell fit} $fits {
        foreach flag {rise fall} {
            append text "set_timing_derate -late -cell_delay -$flag [dict get $late $cell $flag]\
                \[get_lib_cells */$cell\]\n"
        }
        foreach flag {rise fall} {
            append text "set_timing_derate -early -cell_delay -$flag\
                [format %.2f [dict get $early $cell $flag]] \[get_lib_cells */$cell\]\n"
        }
    }
    return $text
}

# Tabulate the stages and their ratios
proc chain::stageTable {stages} {
    set text "| corner | chain | input edge | run | stage | output edge | ngspice (ns) | OpenSTA (ns) | ratio |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    foreach stage $stages {
        append text [format "| %s | %s | %s | %s | %d | %s | %.4f | %.4f | %.4f |\n" \
            [dict get $stage corner] [dict get $stage chain] [dict get $stage first] [dict get $stage run] \
            [dict get $stage position] [dict get $stage output] [dict get $stage spice] \
            [dict get $stage sta] [expr {[dict get $stage spice] / [dict get $stage sta]}]]
    }
    return $text
}

# Fit each cell's derates at each corner and write them with the table of stages
proc chain::writeDerates {libertyFolder} {
    variable build
    set stages [stages $libertyFolder]
    set fits [fitCells $stages]
    foreach corner [dict keys $char::corners] {
        dict for {cell fit} $fits {
            foreach edge {rise fall} {
                if {![dict exists $fit $corner $edge]} {
                    error "no $edge stage of $cell at $corner"
                }
                set worst [dict get $fit $corner $edge]
                set stage [dict get $worst stage]
                puts [format "chain %s %s: output %s derate %s, largest ratio %.4f at %s stage %d (input %s, run %s)" \
                    $corner $cell $edge [dict get $worst derate] [dict get $worst ratio] \
                    [dict get $stage chain] [dict get $stage position] [dict get $stage first] [dict get $stage run]]
                set fastest [dict get $worst fastest]
                puts [format "chain %s %s: output %s early derate %.2f, least ratio %.4f at %s stage %d (input %s, run %s)" \
                    $corner $cell $edge [dict get $worst early] [dict get $worst least] \
                    [dict get $fastest chain] [dict get $fastest position] [dict get $fastest first] \
                    [dict get $fastest run]]
            }
        }
    }
    char::writeText [file join $build stages.md] [stageTable $stages]
    puts "chain: wrote [file join $build stages.md]"
    limit $fits
    foreach corner [dict keys $char::corners] {
        set path [file join $build [derateName $corner]]
        char::writeText $path [derateText $corner $fits $libertyFolder]
        puts "chain: wrote $path"
    }
}

# Fail on any late derate that reaches the limit, naming each
proc chain::limit {fits} {
    variable derateLimit
    set over {}
    dict for {cell fit} $fits {
        dict for {corner edges} $fit {
            dict for {edge worst} $edges {
                if {[dict get $worst derate] >= $derateLimit} {
                    lappend over "$cell $corner output $edge [dict get $worst derate]"
                }
            }
        }
    }
    if {[llength $over]} {
        error "late derates reach $derateLimit: [join $over {, }]"
    }
}

# Margin of a derated delay on its safe side in percent: late above ngspice, early below it
proc chain::margin {path} {
    set ratio [expr {[dict get $path sta] / [dict get $path spice]}]
    return [expr {100.0 * ([dict get $path bound] eq "late" ? $ratio - 1 : 1 - $ratio)}]
}

# Judge each path's late and early derated OpenSTA delays against ngspice's and tabulate them: {table misses}
proc chain::judge {paths} {
    set rows {}
    set misses {}
    foreach path $paths {
        set margin [margin $path]
        dict with path {
            set line [format "%s %s input %s run %s: ngspice %.4f ns, %s-derated OpenSTA %.4f ns, margin %+.1f%%" \
                $corner $name $edge $run $spice $bound $sta $margin]
            if {$margin < 0} {
                lappend misses $line
                puts "chain: MISS $line"
            } elseif {![regexp {/s\d+$} $name] && $bound eq "late"} {
                puts "chain: $line"
            }
            lappend rows [format "| %s | %s | %s | %s | %s | %.4f | %.4f | %+.1f |" \
                $corner $name $edge $run $bound $spice $sta $margin]
        }
    }
    set table "| corner | path | input edge | run | derate | ngspice (ns) | derated OpenSTA (ns) | margin (%) |\n"
    append table "|---|---|---|---|---|---|---|---|\n"
    append table [join $rows \n]\n
    return [list $table $misses]
}

# Keys of the pending rows that list a path's miss
proc chain::pendingRows {path} {
    set rows {}
    foreach line [split [char::readText $path "pending list"] \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[string match brief:derate:* $key] || [string match brief:swallow:* $key]} {
            lappend rows $key
        }
    }
    return $rows
}

# Find the swallowed trains that count against a chain: those of the sparse trains, and every train of a chain
# with no dense spacing. Denser candidates that swallow only set the dense spacing. A mixed chain stands under
# the cell it belongs to. Gives cell -> {LABEL {LINE ...}}.
proc chain::swallowedRuns {} {
    set found {}
    foreach corner [dict keys $char::corners] {
        dict for {name chain} [chains] {
            set cell [dict get $chain cell]
            set delays [spiceDelays [file join [folder $corner $name] ngspice.log] \
                [llength [dict get $chain fanouts]] [dict get $chain senses] [trains]]
            set lost [dict get $delays swallowed]
            set dense [dense $delays [trains]]
            dict for {label firsts} $lost {
                if {$dense ne "" && $label ne [label $chain::sparse]} {
                    continue
                }
                dict for {first position} $firsts {
                    set lines {}
                    if {[dict exists $found $cell $label]} {
                        set lines [dict get $found $cell $label]
                    }
                    lappend lines "$corner $name: the $label train from $first swallowed at stage $position"
                    dict set found $cell $label $lines
                }
            }
        }
    }
    return $found
}

# A chain that swallows an edge of a train has no delay to bound there. A chain that swallows every candidate
# spacing stands under its cell's pending row brief:swallow:CELL, and its 10 ns trains then stand alone; a
# swallowed 10 ns train fails. A row whose cell swallows nothing fails too.
proc chain::swallowCheck {found rows} {
    variable sparse
    variable candidates
    set unlisted {}
    set wrong {}
    dict for {cell labels} $found {
        dict for {label lines} $labels {
            foreach line $lines {
                puts "chain: swallowed $cell $line"
            }
            if {$label eq [label $sparse]} {
                lappend wrong "$cell swallows an edge of its $label train"
            } elseif {[lsearch -exact [lmap spacing $candidates {label $spacing}] $label] < 0} {
                lappend wrong "$cell swallows an edge of a $label train, which is no spacing of the trains"
            }
        }
        if {"brief:swallow:$cell" ni $rows} {
            lappend unlisted $cell
        } else {
            puts "chain: listed miss brief:swallow:$cell, on signoff/pending"
        }
    }
    if {[llength $wrong]} {
        error [join $wrong {; }]
    }
    if {[llength $unlisted]} {
        error "chains of [join $unlisted {, }] swallow an edge of every dense train and are not on signoff/pending\
            (brief:swallow:CELL)"
    }
    set stale {}
    foreach key $rows {
        if {[string match brief:swallow:* $key] && ![dict exists $found [string range $key 14 end]]} {
            lappend stale $key
        }
    }
    if {[llength $stale]} {
        error "nothing is swallowed under the pending rows [join $stale {, }]: remove them"
    }
}

# Sort the misses into listed and unlisted, and find rows under which nothing misses: {listed unlisted stale}
proc chain::settle {paths rows} {
    set listed {}
    set unlisted {}
    set missed {}
    foreach path $paths {
        if {[margin $path] >= 0} {
            continue
        }
        dict with path {
            set key brief:derate:$corner/$name/$edge/$run/$bound
            lappend missed $key
            if {$key in $rows} {
                lappend listed $key
            } else {
                lappend unlisted $key
            }
        }
    }
    set stale {}
    foreach key $rows {
        if {[string match brief:derate:* $key] && $key ni $missed} {
            lappend stale $key
        }
    }
    return [list $listed $unlisted $stale]
}

# Check each unfitted path's late and early derated OpenSTA delays against ngspice's in every run
proc chain::check {libertyFolder} {
    variable build
    set paths {}
    foreach corner [dict keys $char::corners] {
        set liberty [libertyPath $libertyFolder $corner]
        set sdc [file join $build [derateName $corner]]
        dict for {name chain} [dict get [plan] unfitted] {
            set count [llength [dict get $chain fanouts]]
            set folder [folder $corner $name]
            set senses [dict get $chain senses]
            set spice [fitted [spiceDelays [file join $folder ngspice.log] $count $senses [trains]] [trains]]
            set sta [parseReport [sta $folder $liberty $name $chain $sdc] $count [outputs $chain] $senses]
            foreach edge {rise fall} {
                dict for {run delays} [dict get $spice stages $edge] {
                    foreach {bound type} {late max early min} {
                        if {[dict exists $spice paths $edge $run]} {
                            lappend paths [dict create corner $corner name $name edge $edge run $run bound $bound \
                                spice [dict get $spice paths $edge $run] sta [dict get $sta $type $edge arrival]]
                        }
                        foreach position [dict keys $delays] {
                            lappend paths [dict create corner $corner name $name/s$position edge $edge run $run \
                                bound $bound spice [dict get $spice stages $edge $run $position] \
                                sta [dict get $sta $type $edge stages $position]]
                        }
                    }
                }
            }
        }
    }
    lassign [judge $paths] table misses
    char::writeText [file join $build paths.md] $table
    puts "chain: wrote [file join $build paths.md]"
    variable root
    set rows [pendingRows [file join $root signoff pending]]
    swallowCheck [swallowedRuns] $rows
    lassign [settle $paths $rows] listed unlisted stale
    foreach key $listed {
        puts "chain: listed miss $key, on signoff/pending"
    }
    if {[llength $unlisted]} {
        error "[llength $unlisted] unfitted paths are not bounded by their derated OpenSTA delays and not on\
            signoff/pending ([join $unlisted {, }]):\n[join $misses \n]"
    }
    if {[llength $stale]} {
        error "nothing misses under the pending rows [join $stale {, }]: remove them"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        if {$command in {fit check} && [llength $argv] != 2} {
            error "usage: chain.tcl $command LIBERTY_FOLDER"
        }
        switch -- $command {
            decks {chain::writeDecks}
            proof {chain::writeProofs [lindex $argv 1] [expr {[llength $argv] > 2 ? [lindex $argv 2] : "*"}]}
            proofcheck {chain::checkProofs [lindex $argv 1] [expr {[llength $argv] > 2 ? [lindex $argv 2] : "*"}]}
            progress {chain::progress {*}[lrange $argv 1 end]}
            fit {chain::writeDerates [lindex $argv 1]}
            check {chain::check [lindex $argv 1]}
            default {error "usage: chain.tcl decks | progress CORNER CHAIN | fit LIBERTY_FOLDER | check LIBERTY_FOLDER\
                | proof KIND \[PATTERN\] | proofcheck KIND \[PATTERN\]"}
        }
    } message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
