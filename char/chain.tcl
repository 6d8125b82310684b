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

    # A 10 ps step moved no stage delay by more than 0.6 ps from the 5 ps step of the Liberty runs (tl_inv_1,
    # tl_nand2_1 and tl_xor2_1 chains at tt) and takes about two thirds of the time
    variable maxStep 10e-12

    # Runs of each edge: from the DC state, and 2 ns and 10 ns after the opposite edge of the chain input
    variable runs {dc 0 2ns 2e-9 10ns 10e-9}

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

# Input pin and side state of the loads of a stage: those of the next stage, or the stage's own at the end
proc chain::loadInput {chain position} {
    set pins [dict get $chain pins]
    set next [expr {min($position, [llength $pins] - 1)}]
    return [list [lindex $pins $next] [lindex [dict get $chain states] $next]]
}

# List the stages and loads of a chain as {instance pin state input output}, loads with no output net
proc chain::instances {chain} {
    set fanouts [dict get $chain fanouts]
    set count [llength $fanouts]
    set instances {}
    for {set position 1} {$position <= $count} {incr position} {
        set from [net [expr {$position - 1}] $count]
        set to [net $position $count]
        set index [expr {$position - 1}]
        lappend instances [list s$position [lindex [dict get $chain pins] $index] \
            [lindex [dict get $chain states] $index] $from $to]
        for {set load 1} {$load <= [dummies $fanouts $position]} {incr load} {
            lappend instances [list l${position}_$load {*}[loadInput $chain $position] $to ""]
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

# Write the stages and loads as SPICE instances, each load's output on a net of its own
proc chain::spiceInstances {chain} {
    set cell [dict get $chain cell]
    set text ""
    foreach instance [instances $chain] {
        lassign $instance name pin state from to
        if {$to eq ""} {
            set to $name
        }
        append text "x$name [join [dict values [stageNets $cell $pin $state $from $to]]] $cell\n"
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
    set cell [dict get $chain cell]
    set count [llength [dict get $chain fanouts]]
    set text "// Chain $name, written by char/chain.tcl\n"
    append text "module [module $name] (in, out);\n  input in;\n  output out;\n"
    for {set position 1} {$position < $count} {incr position} {
        append text "  wire n$position;\n"
    }
    foreach instance [instances $chain] {
        lassign $instance name pin state from to
        append text "  $cell $name ([connections $cell $pin $state $from $to]);\n"
    }
    append text "endmodule\n"
    return $text
}

# Input wave of one run: the measured edge from the DC state, or the opposite edge first and the measured
# edge a gap later; return the pwl points and the end of the measured edge
proc chain::inputWave {pin edge gap} {
    variable inputSlew
    if {$gap == 0} {
        return [char::ramp $inputSlew $edge $pin]
    }

    # Join the opposite edge up to its end and the measured edge from its start
    set first [lindex [char::ramp $inputSlew [flip $edge] $pin] 0]
    lassign [char::ramp $inputSlew $edge $pin [expr {$char::edgeStart + $gap}]] second end
    return [list [concat [lrange $first 0 5] [lrange $second 2 end]] $end]
}

# Give the run time of each stage of a cell's chains
proc chain::stageTail {cell} {
    variable tailPerStage
    if {[dict exists $tailPerStage $cell]} {
        return [dict get $tailPerStage $cell]
    }
    return [dict get $tailPerStage default]
}

# Write one chain's deck: each input edge from the DC state and after the opposite edge. A stage after the
# opposite edge is timed only if its output crossed the output threshold on that edge first: when the measured
# edge catches a slow opposite edge before it reaches a stage, the stage and every later one never make the
# opposite edge, and the deck records them as swallowed (passed=0) rather than timing nothing.
proc chain::deck {corner name chain netlist {waves 0}} {
    variable maxStep
    variable runs
    variable tailFixed
    set count [llength [dict get $chain fanouts]]
    set senses [dict get $chain senses]
    set pin [lindex [dict get $chain pins] 0]
    set input [char::inputThreshold $pin]
    set output [char::outputThreshold $corner]

    set text "* chain $name at $corner, written by char/chain.tcl\n"
    append text [char::header $corner]
    append text ".include $netlist\n"
    append text "vphi phi 0 1.8\nvphib phib 0 0\nvvgnd vgnd 0 0\n"
    set low [lindex [char::levels $pin] 0]
    append text "vin in 0 pwl(0 $low 1 $low)\n"
    append text [lowSources $chain]
    append text [spiceInstances $chain]
    append text ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09\n"
    append text ".control\nset num_threads=1\n"
    set stages 0
    set paths 0
    foreach edge {rise fall} {
        foreach {run gap} $runs {
            lassign [inputWave $pin $edge $gap] pwl end
            set stop [expr {$end + $tailFixed + $count * [stageTail [dict get $chain cell]]}]
            append text "alter @vin\[pwl\] = \[ $pwl \]\n"
            append text "tran [format %g $maxStep] [format %.6e $stop] 0 [format %g $maxStep]\n"

            set nodes {}
            for {set position 0} {$position <= $count} {incr position} {
                lappend nodes [net $position $count]
            }
            append text [runMeasures $edge $run $gap $senses $nodes $input $output $stop "" stages paths]
            if {$waves} {
                append text "set wr_singlescale\n"
                append text "wrdata wave_${edge}_$run.txt v(in) v([net 1 $count])\n"
            }
            append text "destroy all\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return [list $text $stages $paths]
}

# Write the measurements and records of one run along the nodes of a path, the input first. Each node crosses
# once in each sense in a run, so the first crossing in the measured sense is that of the measured edge; a
# delay (td) can hold every trigger and target past an earlier edge. In a run after the opposite edge, a stage
# is timed only if its output and every earlier one crossed on the opposite edge.
proc chain::runMeasures {edge run gap senses nodes input output stop td stagesVar pathsVar} {
    upvar 1 $stagesVar stages $pathsVar paths
    set count [expr {[llength $nodes] - 1}]
    set hold [expr {$td eq "" ? "" : " td=$td"}]
    set text ""
    set passed {}
    for {set position 1} {$position <= $count} {incr position} {
        set sense [stageEdge $edge $position $senses]
        set from [lindex $nodes [expr {$position - 1}]]
        set to [lindex $nodes $position]
        set trigger [expr {$position == 1 ? $input : $output}]
        set after [stageEdge $edge [expr {$position + 1}] $senses]
        set measure "meas tran d$position trig v($from) val=$trigger $sense=1$hold targ v($to) val=$output $after=1$hold"
        set record "== stage [incr stages] run=$run edge=$sense position=$position"
        if {$gap == 0} {
            append text "$measure\necho \"$record passed=1 delay=\$&d$position\"\n"
            continue
        }

        # Read the output's extreme over the run to see whether it crossed on the opposite edge
        set extreme [expr {$after eq "fall" ? "max" : "min"}]
        set compare [expr {$after eq "fall" ? ">" : "<"}]
        append text "meas tran x$position $extreme v($to) from=0 to=[format %.6e $stop]\n"
        lappend passed "x$position $compare $output"
        append text "if [join $passed { and }]\n$measure\necho \"$record passed=1 delay=\$&d$position\"\n"
        append text "else\necho \"$record passed=0 delay=0\"\nend\n"
    }
    set last [stageEdge $edge [expr {$count + 1}] $senses]
    set measure "meas tran path trig v([lindex $nodes 0]) val=$input $edge=1$hold\
        targ v([lindex $nodes end]) val=$output $last=1$hold"
    set record "== path [incr paths] run=$run edge=$edge"
    if {$gap == 0} {
        append text "$measure\necho \"$record passed=1 delay=\$&path\"\n"
    } else {
        append text "if [join $passed { and }]\n$measure\necho \"$record passed=1 delay=\$&path\"\n"
        append text "else\necho \"$record passed=0 delay=0\"\nend\n"
    }
    return $text
}

# Give a deck's run folder
proc chain::folder {corner name} {
    variable build
    return [file join $build $corner $name]
}

# Write every deck and the makefile that runs them
proc chain::writeDecks {} {
    variable root
    variable build
    set decks {}
    foreach corner [dict keys $char::corners] {
        dict for {name chain} [chains] {
            set cell [dict get $chain cell]
            set netlist [file join $root build extracted $cell.spice]
            char::readText $netlist "extracted netlist of $cell"
            set folder [folder $corner $name]
            lassign [deck $corner $name $chain $netlist] text
            char::writeText [file join $folder deck.sp] $text
            lappend decks $folder "tclsh [file join $root char chain.tcl] progress $corner $name"
        }
    }
    set count [char::writeMakefile [file join $build decks.mk] "Chain decks, written by char/chain.tcl" $decks]
    puts "chain: $count decks in $build"
}

# Read a deck's stage and path delays in ns, keyed by the chain's input edge and the run, and the runs whose
# measured edge swallowed the opposite edge: {stages {EDGE {RUN {POSITION DELAY ...}}} paths {EDGE {RUN DELAY}}
# swallowed {EDGE {RUN FIRST_POSITION}}}. A swallowed stage or path is left out of stages and paths.
proc chain::spiceDelays {log count {senses {}}} {
    variable runs
    set names [dict keys $runs]
    set runCount [llength $names]
    set stages {}
    set swallowed {}
    set lost {}
    foreach record [char::records $log stage [expr {2 * $runCount * $count}]] {
        set index [expr {[dict get $record index] - 1}]
        set first [expr {$index < $runCount * $count ? "rise" : "fall"}]
        set run [lindex $names [expr {($index / $count) % $runCount}]]
        set position [dict get $record position]
        if {$position != $index % $count + 1} {
            error "$log: stage [dict get $record index] sits at position $position, expected [expr {$index % $count + 1}]"
        }
        if {[dict get $record run] ne $run} {
            error "$log: stage [dict get $record index] belongs to run [dict get $record run], expected $run"
        }
        set expected [stageEdge $first $position $senses]
        if {[dict get $record edge] ne $expected} {
            error "$log: stage [dict get $record index] has input edge [dict get $record edge], expected $expected"
        }
        set passed [passed $log stage $record]
        if {!$passed && $run eq [lindex $names 0]} {
            error "$log: stage [dict get $record index] swallowed a run from the DC state"
        }
        set earlier [dict exists $swallowed $first $run]
        if {$earlier && $passed} {
            error "$log: stage [dict get $record index] passed the opposite edge that stage\
                [dict get $lost $first $run] swallowed"
        }
        if {$passed} {
            dict set stages $first $run $position [expr {[dict get $record delay] * 1e9}]
        } elseif {!$earlier} {
            dict set swallowed $first $run $position
            dict set lost $first $run [dict get $record index]
        }
    }
    set paths {}
    set expected {}
    foreach edge {rise fall} {
        foreach run $names {
            lappend expected [list $edge $run]
        }
    }
    foreach record [char::records $log path [llength $expected]] pair $expected {
        lassign $pair edge run
        if {[dict get $record edge] ne $edge || [dict get $record run] ne $run} {
            error "$log: path [dict get $record index] is run [dict get $record run] on [dict get $record edge],\
                expected $run on $edge"
        }
        set passed [passed $log path $record]
        if {$passed == [dict exists $swallowed $edge $run]} {
            error "$log: path [dict get $record index] says passed=$passed against its stages"
        }
        if {$passed} {
            dict set paths $edge $run [expr {[dict get $record delay] * 1e9}]
        }
    }
    return [dict create stages $stages paths $paths swallowed $swallowed]
}

# Read a record's passed field, 1 or 0
proc chain::passed {log kind record} {
    if {![dict exists $record passed] || [dict get $record passed] ni {0 1}} {
        error "$log: $kind [dict get $record index] says neither passed=1 nor passed=0"
    }
    return [dict get $record passed]
}

# Describe swallowed runs, EDGE -> RUN -> first swallowed position, each edge after a label, or give an empty
# string
proc chain::swallowedText {swallowed {label "input "}} {
    set parts {}
    dict for {edge runs} $swallowed {
        dict for {run position} $runs {
            lappend parts "$label$edge $run swallowed from stage $position"
        }
    }
    return [join $parts {, }]
}

# Check one deck's output and print its path delays
proc chain::progress {corner name} {
    set chain [dict get [chains] $name]
    set fanouts [dict get $chain fanouts]
    set delays [spiceDelays [file join [folder $corner $name] ngspice.log] [llength $fanouts] \
        [dict get $chain senses]]
    set figures {}
    dict for {edge runs} [dict get $delays paths] {
        dict for {run delay} $runs {
            lappend figures "input $edge $run [format %.4f $delay] ns"
        }
    }
    set lost [swallowedText [dict get $delays swallowed]]
    puts "chain $corner $name: [llength $fanouts] stages, [join $figures {, }][expr {$lost eq "" ? "" : ", $lost"}]"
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
# min early) and the input edge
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
            if {[regexp "^s(\[0-9\]+)/$output\$" $pin -> position]} {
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
            set spice [spiceDelays [file join $folder ngspice.log] $count $senses]
            set output [lindex [ports [dict get $chain cell]] 2]
            set sta [parseReport [sta $folder $liberty $name $chain] $count $output $senses]
            foreach first {rise fall} {
                dict for {run delays} [dict get $spice stages $first] {
                    foreach position [dict keys $delays] {
                        lappend stages [dict create corner $corner cell [dict get $chain cell] chain $name \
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

# Find the swallowed runs of every chain at every corner: cell -> lines naming them
proc chain::swallowedRuns {} {
    set found {}
    foreach corner [dict keys $char::corners] {
        dict for {name chain} [chains] {
            set delays [spiceDelays [file join [folder $corner $name] ngspice.log] \
                [llength [dict get $chain fanouts]] [dict get $chain senses]]
            set lost [swallowedText [dict get $delays swallowed]]
            if {$lost ne ""} {
                dict lappend found [dict get $chain cell] "$corner $name: $lost"
            }
        }
    }
    return $found
}

# A cell's chain whose measured edge swallows a run's opposite edge has no delay to bound there, so it passes
# only under its pending row brief:swallow:CELL; fail on a cell that swallows without one and on a row
# whose cell swallows nothing
proc chain::swallowCheck {found rows} {
    set unlisted {}
    dict for {cell lines} $found {
        foreach line $lines {
            puts "chain: swallowed $cell $line"
        }
        if {"brief:swallow:$cell" ni $rows} {
            lappend unlisted $cell
        } else {
            puts "chain: listed miss brief:swallow:$cell, on signoff/pending"
        }
    }
    if {[llength $unlisted]} {
        error "chains of [join $unlisted {, }] swallow an opposite edge and are not on signoff/pending\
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
            set spice [spiceDelays [file join $folder ngspice.log] $count $senses]
            set output [lindex [ports [dict get $chain cell]] 2]
            set sta [parseReport [sta $folder $liberty $name $chain $sdc] $count $output $senses]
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
            progress {chain::progress {*}[lrange $argv 1 end]}
            fit {chain::writeDerates [lindex $argv 1]}
            check {chain::check [lindex $argv 1]}
            default {error "usage: chain.tcl decks | progress CORNER CHAIN | fit LIBERTY_FOLDER | check LIBERTY_FOLDER"}
        }
    } message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
