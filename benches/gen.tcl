# Tolas bench writer

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Worst levels of another Tolas output (specification 6.1), and the time each vector is held
    variable low 0.72
    variable high 1.62
    variable hold 10e-9

    # Vectors change at 1 ns with the 0.1 ns input edges of specification 4
    variable edgeStart 1e-9
    variable edgeTime 0.1e-9

    # Cells timed in the 6.3 chain
    variable delayCells {tl_inv_1}

    # Trains of the 6.3 chain: 10 ns, and 2 ns, the densest spacing that every stage of a tl_inv_1 fanout-4 chain
    # passes (the derate chain tl_inv_1/A/fanout4 swallows its 1 ns trains)
    variable trains {10ns 10e-9 2ns 2e-9}

    # Step left free up to 1 ns: within 0.2 ps and 1 uV of a 5 ps cap at tt and ss, 9 minutes a corner against 40
    variable timeStep 5e-12
    variable maxStep 1e-9

    # Options of the chain decks. Under ngspice's defaults (trapezoidal, trtol=7) a free step moved delays by up
    # to 90 ps, and a 5 ps cap outlasts sign-off's 30-minute limit for ngspice.
    variable options {noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09}

    # Fanout of every level-run output (tl_inv_1 loads) and of every stage of the 6.3 chain
    variable fanout 4

    # 6.3 chain: stage 3 of five is timed at 1.2 V, after ideal 50 ps ramps in the edge trains of 6.2
    variable stages 5
    variable timedStage 3
    variable threshold 1.2
    variable rampTime 50e-12

    # Time left after the last source edge of a train. Stage 3 of the 10 ns chains crossed 1.1 ns after
    # their last source edge at tt and 1.3 ns at ss.
    variable tail 4e-9
}
source [file join $bench::root char chain.tcl]
source [file join $bench::root benches bound.tcl]

# Row name of a cell: tl_nand2_1 is nand2_1
proc bench::prefix {cell} {
    if {![regsub {^tl_} $cell {} name]} {
        error "cell $cell has no tl_ prefix"
    }
    return $name
}

# Figures that the limits file's rows read from one bench
proc bench::figures {limits bench} {
    set text [char::readText $limits "limits file"]
    set names {}
    foreach {- name} [regexp -all -inline -line "^\\s*figure\\s*=\\s*\"$bench\\.(\[A-Za-z0-9_\]+)\"" $text] {
        lappend names $name
    }
    if {![llength $names]} {
        error "no row of $limits reads the $bench bench"
    }
    return [lsort -unique $names]
}

# Fail on a figure that no row reads
proc bench::require {figures bench name} {
    if {$name ni $figures} {
        error "no row reads $bench.$name"
    }
    return $name
}

# Ports, inputs and outputs of a cell from its schematic, in port order
proc bench::pins {cell schematic functions} {
    if {![file exists $schematic]} {
        error "cell $cell has no schematic $schematic"
    }
    set outputs [dict keys $functions]
    set ports [string toupper [char::ports $schematic $cell]]
    set inputs {}
    foreach port $ports {
        if {$port ni $outputs && $port ni {PHI PHIB VGND}} {
            lappend inputs $port
        }
    }
    return [list $ports $inputs $outputs]
}

# Nets of an instance in its schematic's port order, from a map of signal ports to nets
proc bench::connect {ports nets} {
    set list {}
    foreach port $ports {
        if {[dict exists $nets $port]} {
            lappend list [dict get $nets $port]
        } elseif {$port in {PHI PHIB VGND}} {
            lappend list [string tolower $port]
        } else {
            error "no net for port $port"
        }
    }
    return [join $list]
}

# Ordered pairs of distinct vectors
proc bench::pairs {vectors} {
    set pairs {}
    foreach from $vectors {
        foreach to $vectors {
            if {$from ne $to} {
                lappend pairs [list $from $to]
            }
        }
    }
    return $pairs
}

# Bits of a vector in pin order, as in a net name
proc bench::key {vector} {
    return [join [dict values $vector] ""]
}

proc bench::seconds {value} {
    return [format %.4gn [expr {$value * 1e9}]]
}

# Source of one input: the level of the first vector, then the second from the edge on
proc bench::inputSource {name net from to} {
    variable low
    variable high
    variable edgeStart
    variable edgeTime
    set first [expr {$from ? $high : $low}]
    set second [expr {$to ? $high : $low}]
    return "$name $net 0 pwl(0 $first [seconds $edgeStart] $first\
        [seconds [expr {$edgeStart + $edgeTime}]] $second)\n"
}

# Four tl_inv_1 inputs on a net
proc bench::loads {instance net} {
    variable fanout
    set text ""
    for {set index 1} {$index <= $fanout} {incr index} {
        append text "x${instance}l$index $net ${net}_l$index phi phib vgnd tl_inv_1\n"
    }
    return $text
}

# Every vector entered from every other at the worst levels, read at the end of its hold;
# return the netlist lines and the control lines
proc bench::levelRuns {cell ports inputs outputs functions figures} {
    variable hold
    variable low
    variable high
    variable edgeStart
    variable edgeTime
    set name [prefix $cell]
    set lowFigure [require $figures static ${name}_low_V]
    set highFigure [require $figures static ${name}_high_V]
    set vectors [char::vectors $inputs]
    if {![llength $inputs] || ![llength $outputs]} {
        error "cell $cell has no input vectors"
    }
    set read [seconds [expr {$edgeStart + $edgeTime + $hold}]]

    set netlist "\n* $cell: every vector entered from every other at $low and $high V\n"
    set lows {}
    set highs {}
    set control ""
    foreach pair [pairs $vectors] {
        lassign $pair from to
        set run ${name}_[key $from]_[key $to]
        set nets {}
        foreach pin [concat $inputs $outputs] {
            dict set nets $pin ${run}_[string tolower $pin]
        }
        foreach pin $inputs {
            set net [dict get $nets $pin]
            append netlist [inputSource v$net $net [dict get $from $pin] [dict get $to $pin]]
        }
        append netlist "x$run [connect $ports $nets] $cell\n"
        foreach output $outputs {
            set net ${run}_[string tolower $output]
            append netlist [loads $run $net]
            set measure l_${run}_[string tolower $output]
            append control "meas tran $measure find v($net) at=$read\n"
            if {[char::evaluate [dict get $functions $output] $to]} {
                lappend highs $measure
            } else {
                lappend lows $measure
            }
        }
    }
    if {![llength $lows] || ![llength $highs]} {
        error "cell $cell has no vector for each output level"
    }
    append control "let ${name}_low = [fold max $lows]\n"
    append control "let ${name}_high = [fold min $highs]\n"
    append control "echo \"$lowFigure = \$&${name}_low\"\n"
    append control "echo \"$highFigure = \$&${name}_high\"\n"
    return [list $netlist $control]
}

# Nested two-argument max or min over a list
proc bench::fold {function names} {
    set expression [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set expression "${function}($expression, $name)"
    }
    return $expression
}

# Stages and loads of one 6.3 chain, each load a copy of the cell on a net of its own
proc bench::chain {cell ports input output chain} {
    variable stages
    variable fanout
    set text ""
    set from ${chain}_in
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set to ${chain}_s$stage
        append text "x${chain}_s$stage [connect $ports [list $input $from $output $to]] $cell\n"
        set loads [expr {$stage < $stages ? $fanout - 1 : $fanout}]
        for {set index 1} {$index <= $loads} {incr index} {
            append text "x${chain}_s${stage}l$index [connect $ports [list $input $to $output ${to}_l$index]] $cell\n"
        }
        set from $to
    }
    return $text
}

proc bench::flip {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Ideal source of a chain: a train of 0 to vdd ramps from the settled state, the first in a given sense
proc bench::trainSource {chain first spacing} {
    variable edgeStart
    variable rampTime
    set levels [list 0 {{vdd}}]
    lassign [expr {$first eq "rise" ? $levels : [lreverse $levels]}] from to
    set points [list 0 $from]
    for {set index 0} {$index < $::chain::trainEdges} {incr index} {
        set start [expr {$edgeStart + $index * $spacing}]
        lappend points [seconds $start] $from [seconds [expr {$start + $rampTime}]] $to
        lassign [list $to $from] from to
    }
    return "v${chain}_in ${chain}_in 0 pwl([join $points])\n"
}

# Runs of stage 3 in one train as {INDEX EDGE RUN}: the first edge from the settled state, the second a
# spacing after the opposite edge, and the last edge of the train. The dense train's first edge repeats
# the settled run of the 10 ns train, so it is not timed.
proc bench::trainRuns {first label sparse} {
    set last $::chain::trainEdges
    set runs {}
    if {$label eq $sparse} {
        lappend runs [list 1 $first dc]
    }
    lappend runs [list 2 [flip $first] $label]
    lappend runs [list $last [expr {$last % 2 ? $first : [flip $first]}] ${label}_fifth]
    return $runs
}

# Control lines of one chain. The crossings of every stage output up to stage 3 are counted first, and
# stage 3 is timed only where each node crossed once for every edge of the train. A node short of that
# swallowed an edge, so its later crossings belong to other edges than their count says.
proc bench::trainControl {name chain sourceFirst label runs positive figure} {
    variable threshold
    variable timedStage
    set edges $::chain::trainEdges

    # Count crossings
    set text "let points = length(v(${chain}_s1))\n"
    for {set stage 1} {$stage <= $timedStage} {incr stage} {
        append text "let above = v(${chain}_s$stage) gt $threshold\n"
        append text "let ${chain}_c$stage = mean(abs(above\[1,points-1\] - above\[0,points-2\])) * (points - 1)\n"
    }
    append text "let ${chain}_passed = 0\n"

    # Report the first node off the count
    for {set stage 1} {$stage <= $timedStage} {incr stage} {
        set count ${chain}_c$stage
        set lost [chain::swallowedText [dict create $label [dict create $sourceFirst $stage]]]
        append text "if $count < [expr {$edges - 0.5}] or $count > [expr {$edges + 0.5}]\n"
        append text "echo \"$chain: $lost (\$&$count of $edges crossings), so $figure is not printed\"\n"
        append text "else\n"
    }

    # Time each run on the crossings of its edge, counted in the edge's own sense
    set driving ${chain}_s[expr {$timedStage - 1}]
    foreach entry $runs {
        lassign $entry index edge run
        set crossing [expr {($index + 1) / 2}]
        set inputEdge [expr {$positive ? $edge : [flip $edge]}]
        set measure d_${name}_${edge}_$run
        set result ${name}_${edge}_${run}_ps
        append text "meas tran $measure trig v($driving) val=$threshold $inputEdge=$crossing\
            targ v(${chain}_s$timedStage) val=$threshold $edge=$crossing\n"
        append text "let $result = $measure * 1e12\n"
        append text "echo \"$result = \$&$result\"\n"
    }
    append text "let ${chain}_passed = 1\n"
    append text [string repeat "end\n" $timedStage]
    return $text
}

# Check the 6.3 trains: 10 ns, then one candidate dense spacing, each under its own label
proc bench::checkTrains {} {
    variable trains
    set labels [dict keys $trains]
    set candidates [lmap spacing $chain::candidates {chain::label $spacing}]
    if {[llength $labels] != 2 || [lindex $labels 0] ne [chain::label $chain::sparse]
            || [lindex $labels 1] ni $candidates} {
        error "6.3 trains [join $labels {, }] are not 10ns and one of [join $candidates {, }]"
    }
    dict for {label spacing} $trains {
        if {![string is double -strict $spacing] || [chain::label $spacing] ne $label} {
            error "6.3 train $label runs at $spacing s"
        }
    }
}

# The 6.3 chain four times, one for each first edge of stage 3 in each of its trains
proc bench::delayRuns {cell ports inputs outputs functions figures} {
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "cell $cell has more than one input or output, and the 6.3 chain takes one of each"
    }
    set name [prefix $cell]
    set figure [require $figures static ${name}_imbalance_pct]
    set input [lindex $inputs 0]
    set output [lindex $outputs 0]
    set function [dict get $functions $output]
    set positive [char::evaluate $function [list $input 1]]
    if {$positive == [char::evaluate $function [list $input 0]]} {
        error "cell $cell: $output does not follow $input"
    }
    variable trains
    checkTrains
    set sparse [lindex [dict keys $trains] 0]

    # Write and time the chains. Stage 3's input follows the source, so the source of an inverting cell
    # starts with the edge opposite to stage 3's.
    set netlist "\n* $cell in the 6.3 chain: five stages at fanout 4 after trains of ideal 50 ps ramps,\
        stage 3 timed\n"
    set control ""
    set passes {}
    set measures {rise {} fall {}}
    dict for {label spacing} $trains {
        foreach first {rise fall} {
            set chain ${name}_[string index $first 0]$label
            set sourceFirst [expr {$positive ? $first : [flip $first]}]
            append netlist [trainSource $chain $sourceFirst $spacing]
            append netlist [chain $cell $ports $input $output $chain]
            set runs [trainRuns $first $label $sparse]
            append control [trainControl $name $chain $sourceFirst $label $runs $positive $figure]
            lappend passes ${chain}_passed
            foreach entry $runs {
                lassign $entry - edge run
                dict lappend measures $edge d_${name}_${edge}_$run
            }
        }
    }

    # Print the worst of each edge and the bound figure, only where every chain passed its trains
    append control "if [join $passes { and }]\n"
    foreach edge {rise fall} {
        append control "let ${name}_$edge = [fold max [dict get $measures $edge]]\n"
        append control "let ${name}_${edge}_ps = ${name}_$edge * 1e12\n"
        append control "echo \"${name}_${edge}_ps = \$&${name}_${edge}_ps\"\n"
    }
    append control "let ${name}_imbalance = 100 * abs(${name}_rise - ${name}_fall)\
        / min(${name}_rise, ${name}_fall)\n"
    append control "echo \"$figure = \$&${name}_imbalance\"\n"
    append control "end\n"
    return [list $netlist $control]
}

# Longest train of the 6.3 chain, from its first source edge to its last
proc bench::trainLength {} {
    variable trains
    set longest 0
    foreach spacing [dict values $trains] {
        set longest [expr {max($longest, ($::chain::trainEdges - 1) * $spacing)}]
    }
    return $longest
}

# The static bench: each cell's level runs and the 6.3 chains, in one transient
proc bench::staticDeck {cells delayCells cellFolder limits} {
    variable timeStep
    variable maxStep
    variable options
    variable hold
    variable edgeStart
    variable edgeTime
    variable tail
    set figures [figures $limits static]
    if {![llength $cells]} {
        error "no cells for the static bench"
    }

    set netlist ""
    set control ""
    foreach {cell functions} $cells {
        lassign [pins $cell [file join $cellFolder $cell $cell.spice] $functions] ports inputs outputs
        lassign [levelRuns $cell $ports $inputs $outputs $functions $figures] cellNetlist cellControl
        append netlist $cellNetlist
        append control $cellControl
    }
    foreach cell $delayCells {
        if {![dict exists $cells $cell]} {
            error "cell $cell is timed in the 6.3 chain but is not a logic cell of the bench"
        }
        set functions [dict get $cells $cell]
        lassign [pins $cell [file join $cellFolder $cell $cell.spice] $functions] ports inputs outputs
        lassign [delayRuns $cell $ports $inputs $outputs $functions $figures] cellNetlist cellControl
        append netlist $cellNetlist
        append control $cellControl
    }

    # Stop after the level reads and after stage 3 of the last train edge has crossed at ss
    set chainEnd [expr {[llength $delayCells] ? $edgeStart + [trainLength] + $tail : 0}]
    set stop [seconds [expr {max($edgeStart + $edgeTime + $hold, $chainEnd)}]]
    set first [format %gp [expr {$timeStep * 1e12}]]
    set text "* Static bench (specification 6.1 and 6.3), written by benches/gen.tcl: edit the writer, not this deck\n"
    append text "\n.param vdd=1.8\n"
    append text "\n* static mode: PHI at vdd, PHIB and VGND at 0 V\n"
    append text "vphi phi 0 {vdd}\nvphib phib 0 0\nvgnd vgnd 0 0\n"
    append text $netlist
    append text "\n* one transient from the DC operating point, its step set by truncation-error control up to\
        [format %g [expr {$maxStep * 1e9}]] ns\n"
    append text ".option $options\n"
    append text ".control\n"

    # Run one thread, because ngspice ignores OMP_NUM_THREADS and starts two
    append text "set num_threads=1\n"
    append text "tran $first $stop 0 [seconds $maxStep]\n"
    append text $control
    append text ".endc\n.end\n"
    return $text
}

proc bench::write {folder} {
    variable root
    variable delayCells
    set text [staticDeck $::char::cells $delayCells [file join $root cells] \
        [file join $root signoff tolas.limits.toml]]
    char::writeText [file join $folder static.sp] $text
    puts "bench: wrote [file join $folder static.sp]"
    char::writeText [file join $folder bound.sp] [bound::deck]
    puts "bench: wrote [file join $folder bound.sp]"
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/gen.tcl FOLDER"
        exit 2
    }
    if {[catch {bench::write [lindex $argv 0]} message]} {
        puts stderr "bench: $message"
        exit 1
    }
}
