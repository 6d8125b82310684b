# Chain derates of the logic cells

set here [file dirname [file normalize [info script]]]
foreach part {setup decks read liberty} {
    source [file join $here $part.tcl]
}

namespace eval chain {
    variable root $::char::root
    variable build [file join $root build derate]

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

    # Unfitted chains of a cell with more than one input, whose stages take the inputs in turn
    variable mixed {
        fanout1_mixed {1 1 1 1 1 1}
    }

    variable inputSlew 0.04
    variable maxStep 5e-12

    # Runs of each edge: from the DC state, and 2 ns and 10 ns after the opposite edge of the chain input
    variable runs {dc 0 2ns 2e-9 10ns 10e-9}

    # Run 1 ns past the input edge plus 1 ns a stage, above the slowest stage seen (0.85 ns, ss fall at fanout 4)
    variable tailFixed 1e-9
    variable tailPerStage 1e-9

    # OpenSTA warns above a derate of 2.0 (warning 469), and specification 6.2 keeps every late derate below it
    variable derateLimit 2.0
}

# Describe a chain: its cell, the input pin of each stage, and the fanout of each stage
proc chain::make {cell pins fanouts} {
    if {[llength $pins] == 1} {
        set pins [lrepeat [llength $fanouts] $pins]
    }
    if {[llength $pins] != [llength $fanouts]} {
        error "chain of $cell: [llength $pins] pins for [llength $fanouts] stages"
    }
    return [dict create cell $cell pins $pins fanouts $fanouts]
}

# Ports of a cell from its schematic, and its output
proc chain::ports {cell} {
    variable root
    set ports [string toupper [char::ports [file join $root cells $cell $cell.spice] $cell]]
    set outputs [dict keys [dict get $char::cells $cell]]
    if {[llength $outputs] != 1} {
        error "$cell has [llength $outputs] outputs; chains take cells of one"
    }
    set inputs [lsearch -all -inline -not -regexp $ports "^([join [concat $outputs PHI PHIB VGND] |])\$"]
    return [list $ports $inputs [lindex $outputs 0]]
}

# Levels of the other inputs while one input switches an inverting stage: the first side state of its arc
proc chain::sides {cell pin} {
    lassign [ports $cell] ports inputs output
    foreach arc [char::arcs $inputs $output [dict get $char::cells $cell $output]] {
        if {[dict get $arc related] ne $pin} {
            continue
        }
        if {[dict get $arc sense] ne "negative_unate"} {
            error "$cell: the arc from $pin does not invert, and chains of such stages are not written yet"
        }
        return [lindex [dict get $arc states] 0]
    }
    error "$cell: input $pin moves no output"
}

# List every chain of every logic cell: {fitting unfitted} each as name -> chain
proc chain::plan {} {
    variable fitting
    variable unfitted
    variable mixed
    set plan [dict create fitting {} unfitted {}]
    foreach cell [dict keys $char::cells] {
        lassign [ports $cell] ports inputs
        foreach pin $inputs {
            dict for {kind fanouts} $fitting {
                dict set plan fitting $cell/$pin/$kind [make $cell $pin $fanouts]
            }
            dict for {kind fanouts} $unfitted {
                dict set plan unfitted $cell/$pin/$kind [make $cell $pin $fanouts]
            }
        }
        if {[llength $inputs] > 1} {
            dict for {kind fanouts} $mixed {
                set pins {}
                foreach fanout $fanouts {
                    lappend pins [lindex $inputs [expr {[llength $pins] % [llength $inputs]}]]
                }
                dict set plan unfitted $cell/[join $inputs ""]/$kind [make $cell $pins $fanouts]
            }
        }
    }
    return $plan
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

# Give a stage's input edge from the chain's
proc chain::stageEdge {edge position} {
    return [expr {$position % 2 ? $edge : [flip $edge]}]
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

# Nets of one stage or load in port order: its input, the side inputs tied to PHI or VGND, its output
proc chain::stageNets {cell pin from to {verilog 0}} {
    lassign [ports $cell] ports inputs output
    set sides [sides $cell $pin]
    set nets {}
    foreach port $ports {
        if {$port eq $pin} {
            set net $from
        } elseif {$port eq $output} {
            set net $to
        } elseif {[dict exists $sides $port]} {
            if {$verilog} {
                set net [expr {[dict get $sides $port] ? "1'b1" : "1'b0"}]
            } else {
                set net [expr {[dict get $sides $port] ? "phi" : "vgnd"}]
            }
        } else {
            set net [string tolower $port]
        }
        lappend nets $port $net
    }
    return $nets
}

# Input pin of the loads of a stage: that of the next stage, or the stage's own at the end
proc chain::loadPin {chain position} {
    set pins [dict get $chain pins]
    set next [expr {min($position, [llength $pins] - 1)}]
    return [lindex $pins $next]
}

# List the stages and loads of a chain as {instance pin input output}, loads with no output net
proc chain::instances {chain} {
    set fanouts [dict get $chain fanouts]
    set count [llength $fanouts]
    set instances {}
    for {set position 1} {$position <= $count} {incr position} {
        set from [net [expr {$position - 1}] $count]
        set to [net $position $count]
        lappend instances [list s$position [lindex [dict get $chain pins] [expr {$position - 1}]] $from $to]
        for {set load 1} {$load <= [dummies $fanouts $position]} {incr load} {
            lappend instances [list l${position}_$load [loadPin $chain $position] $to ""]
        }
    }
    return $instances
}

# Write the stages and loads as SPICE instances, each load's output on a net of its own
proc chain::spiceInstances {chain} {
    set cell [dict get $chain cell]
    set text ""
    foreach instance [instances $chain] {
        lassign $instance name pin from to
        if {$to eq ""} {
            set to $name
        }
        append text "x$name [join [dict values [stageNets $cell $pin $from $to]]] $cell\n"
    }
    return $text
}

# Name a chain's Verilog module
proc chain::module {name} {
    return [string map {/ _} $name]
}

# Named Verilog connections of one stage or load, without the supplies
proc chain::connections {cell pin from to} {
    set connections {}
    dict for {port net} [stageNets $cell $pin $from $to 1] {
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
        lassign $instance name pin from to
        append text "  $cell $name ([connections $cell $pin $from $to]);\n"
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

# Write one chain's deck: each input edge from the DC state and after the opposite edge
proc chain::deck {corner name chain netlist {waves 0}} {
    variable maxStep
    variable runs
    variable tailFixed
    variable tailPerStage
    set count [llength [dict get $chain fanouts]]
    set pin [lindex [dict get $chain pins] 0]
    set input [char::inputThreshold $pin]
    set output [char::outputThreshold $corner]

    set text "* chain $name at $corner, written by char/chain.tcl\n"
    append text [char::header $corner]
    append text ".include $netlist\n"
    append text "vphi phi 0 1.8\nvphib phib 0 0\nvvgnd vgnd 0 0\n"
    set low [lindex [char::levels $pin] 0]
    append text "vin in 0 pwl(0 $low 1 $low)\n"
    append text [spiceInstances $chain]
    append text ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09\n"
    append text ".control\nset num_threads=1\n"
    set stages 0
    set paths 0
    foreach edge {rise fall} {
        foreach {run gap} $runs {
            lassign [inputWave $pin $edge $gap] pwl end
            set stop [expr {$end + $tailFixed + $count * $tailPerStage}]
            append text "alter @vin\[pwl\] = \[ $pwl \]\n"
            append text "tran [format %g $maxStep] [format %.6e $stop] 0 [format %g $maxStep]\n"

            # Each node crosses once in each sense in a run, so the first crossing in the measured sense is
            # that of the measured edge
            for {set position 1} {$position <= $count} {incr position} {
                set sense [stageEdge $edge $position]
                set from [net [expr {$position - 1}] $count]
                set to [net $position $count]
                set trigger [expr {$position == 1 ? $input : $output}]
                append text "meas tran d$position trig v($from) val=$trigger $sense=1\
                    targ v($to) val=$output [flip $sense]=1\n"
            }
            set last [flip [stageEdge $edge $count]]
            append text "meas tran path trig v(in) val=$input $edge=1 targ v(out) val=$output $last=1\n"
            for {set position 1} {$position <= $count} {incr position} {
                append text "echo \"== stage [incr stages] run=$run edge=[stageEdge $edge $position]\
                    position=$position delay=\$&d$position\"\n"
            }
            append text "echo \"== path [incr paths] run=$run edge=$edge delay=\$&path\"\n"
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

# Read a deck's stage and path delays in ns, keyed by the chain's input edge and the run
proc chain::spiceDelays {log count} {
    variable runs
    set names [dict keys $runs]
    set runCount [llength $names]
    set stages {}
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
        if {[dict get $record edge] ne [stageEdge $first $position]} {
            error "$log: stage [dict get $record index] has input edge [dict get $record edge],\
                expected [stageEdge $first $position]"
        }
        dict set stages $first $run $position [expr {[dict get $record delay] * 1e9}]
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
        dict set paths $edge $run [expr {[dict get $record delay] * 1e9}]
    }
    return [dict create stages $stages paths $paths]
}

# Check one deck's output and print its path delays
proc chain::progress {corner name} {
    set fanouts [dict get [chains] $name fanouts]
    set delays [spiceDelays [file join [folder $corner $name] ngspice.log] [llength $fanouts]]
    set figures {}
    dict for {edge runs} [dict get $delays paths] {
        dict for {run delay} $runs {
            lappend figures "input $edge $run [format %.4f $delay] ns"
        }
    }
    puts "chain $corner $name: [llength $fanouts] stages, [join $figures {, }]"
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
proc chain::parseReport {text count {output Y}} {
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
                set expected [flip [stageEdge $edge $position]]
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
            set spice [spiceDelays [file join $folder ngspice.log] $count]
            set output [lindex [ports [dict get $chain cell]] 2]
            set sta [parseReport [sta $folder $liberty $name $chain] $count $output]
            foreach first {rise fall} {
                dict for {run delays} [dict get $spice stages $first] {
                    for {set position 1} {$position <= $count} {incr position} {
                        set input [stageEdge $first $position]
                        lappend stages [dict create corner $corner cell [dict get $chain cell] chain $name \
                            first $first run $run position $position \
                            input $input output [flip $input] \
                            spice [dict get $delays $position] \
                            sta [dict get $sta max $first stages $position]]
                    }
                }
            }
        }
    }
    return $stages
}

# Write a corner's derate file from each cell's fit
proc chain::derateText {corner fits libertyFolder} {
    set library [dict get $char::corners $corner library]
    set text "# Generated by char/chain.tcl from ngspice and OpenSTA runs on chains of the extracted\
        [join [dict keys $fits] {, }] at $corner, timed with $libertyFolder/$library.lib\n"
    append text "\n# OpenSTA's -rise and -fall name the arc's input edge, so the rising output of an inverting cell takes -fall\n"
    dict for {cell fit} $fits {
        foreach flag {rise fall} {
            set output [flip $flag]
            append text "set_timing_derate -late -cell_delay -$flag [dict get $fit $corner $output derate]\
                \[get_lib_cells */$cell\]\n"
        }
        foreach flag {rise fall} {
            set output [flip $flag]
            append text "set_timing_derate -early -cell_delay -$flag\
                [format %.2f [dict get $fit $corner $output early]] \[get_lib_cells */$cell\]\n"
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
            } elseif {![string match */s* $name] && $bound eq "late"} {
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
        if {[string match brief:derate:* $key]} {
            lappend rows $key
        }
    }
    return $rows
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
        if {$key ni $missed} {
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
            set spice [spiceDelays [file join $folder ngspice.log] $count]
            set output [lindex [ports [dict get $chain cell]] 2]
            set sta [parseReport [sta $folder $liberty $name $chain $sdc] $count $output]
            foreach edge {rise fall} {
                dict for {run delay} [dict get $spice paths $edge] {
                    foreach {bound type} {late max early min} {
                        lappend paths [dict create corner $corner name $name edge $edge run $run bound $bound \
                            spice $delay sta [dict get $sta $type $edge arrival]]
                        for {set position 1} {$position <= $count} {incr position} {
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
    lassign [settle $paths [pendingRows [file join $root signoff pending]]] listed unlisted stale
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
