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

    # Cells timed in the 6.3 fixture
    variable delayCells {tl_inv_1}

    # Delay runs read 3.9% imbalance at a 100 ps maximum step against 0.02% at 5 ps
    variable maxStep 5e-12

    # The load of every static output: the inputs of four tl_inv_1, as in the 6.3 fixture
    variable fanout 4
}
source [file join $bench::root char setup.tcl]
source [file join $bench::root char decks.tcl]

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

# The 6.3 fixture twice: a rise from the settled state, and a fall from the settled state followed
# 10 ns later by a rise that is printed but not bound. The driver inverts, so the ideal ramp takes
# the edge opposite to the one that the cell's input needs.
proc bench::delayRuns {cell ports inputs outputs functions figures} {
    variable edgeStart
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "cell $cell has more than one input or output, and the 6.3 fixture holds one of each"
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
    set riseInput [expr {$positive ? "rise" : "fall"}]
    set fallInput [expr {$positive ? "fall" : "rise"}]

    set start [seconds $edgeStart]
    set ramp [seconds [expr {$edgeStart + 50e-12}]]
    set again [seconds [expr {$edgeStart + 10e-9}]]
    set againRamp [seconds [expr {$edgeStart + 10e-9 + 50e-12}]]
    set levels [list 0 {{vdd}}]
    lassign [expr {$riseInput eq "fall" ? $levels : [lreverse $levels]}] riseFrom riseTo
    set fallFrom $riseTo
    set fallTo $riseFrom

    set netlist "\n* $cell in the 6.3 fixture: an ideal 50 ps ramp, a tl_inv_1 driver and four tl_inv_1 loads\n"
    append netlist "v${name}_rin ${name}_rin 0 pwl(0 $riseFrom $start $riseFrom $ramp $riseTo)\n"
    append netlist "v${name}_fin ${name}_fin 0 pwl(0 $fallFrom $start $fallFrom $ramp $fallTo\
        $again $fallTo $againRamp $fallFrom)\n"
    foreach run {r f} {
        append netlist "x${name}_${run}drv ${name}_${run}in ${name}_${run}a phi phib vgnd tl_inv_1\n"
        set nets [list $input ${name}_${run}a $output ${name}_${run}y]
        append netlist "x${name}_${run}dut [connect $ports $nets] $cell\n"
        append netlist [loads ${name}_$run ${name}_${run}y]
    }

    set control "meas tran d_${name}_rise trig v(${name}_ra) val=0.9 $riseInput=1\
        targ v(${name}_ry) val=0.9 rise=1\n"
    append control "meas tran d_${name}_fall trig v(${name}_fa) val=0.9 $fallInput=1\
        targ v(${name}_fy) val=0.9 fall=1\n"
    append control "meas tran d_${name}_rise_10ns trig v(${name}_fa) val=0.9 $riseInput=1\
        targ v(${name}_fy) val=0.9 rise=1\n"
    foreach edge {rise fall rise_10ns} {
        append control "let ${name}_${edge}_ps = d_${name}_${edge} * 1e12\n"
    }
    append control "let ${name}_imbalance = 100 * abs(d_${name}_rise - d_${name}_fall)\
        / min(d_${name}_rise, d_${name}_fall)\n"
    append control "let ${name}_imbalance_10ns = 100 * abs(d_${name}_rise_10ns - d_${name}_fall)\
        / min(d_${name}_rise_10ns, d_${name}_fall)\n"
    append control "echo \"$figure = \$&${name}_imbalance\"\n"
    foreach extra {rise_ps fall_ps rise_10ns_ps imbalance_10ns} {
        set printed [expr {$extra eq "imbalance_10ns" ? "${name}_imbalance_10ns_pct" : "${name}_$extra"}]
        append control "echo \"$printed = \$&${name}_$extra\"\n"
    }
    return [list $netlist $control]
}

# The static bench: each cell's level runs and the delay fixtures, in one transient
proc bench::staticDeck {cells delayCells cellFolder limits} {
    variable maxStep
    variable hold
    variable edgeStart
    variable edgeTime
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
            error "cell $cell is timed in the 6.3 fixture but is not a logic cell of the bench"
        }
        set functions [dict get $cells $cell]
        lassign [pins $cell [file join $cellFolder $cell $cell.spice] $functions] ports inputs outputs
        lassign [delayRuns $cell $ports $inputs $outputs $functions $figures] cellNetlist cellControl
        append netlist $cellNetlist
        append control $cellControl
    }

    set stop [seconds [expr {$edgeStart + $edgeTime + $hold + 3e-9}]]
    set step [format %gp [expr {$maxStep * 1e12}]]
    set text "* Static bench (specification 6.1 and 6.3), written by benches/gen.tcl: edit the writer, not this deck\n"
    append text "\n.param vdd=1.8\n"
    append text "\n* static mode: PHI at vdd, PHIB and VGND at 0 V\n"
    append text "vphi phi 0 {vdd}\nvphib phib 0 0\nvgnd vgnd 0 0\n"
    append text $netlist
    append text "\n* one transient from the settled state of every first vector, at a 5 ps maximum step\n"
    append text ".control\n"
    append text "tran $step $stop 0 $step\n"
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
