# Routed path against ngspice

set here [file dirname [file normalize [info script]]]
source [file join $here .. char chain.tcl]

namespace eval path {
    variable root $::char::root
    variable block chain

    # Longest path at tt in the block flow's report: the input port, each stage's input pin, the output port
    variable start a\[3\]
    variable stages {c3_s0/A c3_s1/A c3_s2/A c2_s3/B c2_s4/A c2_s5/A c2_s6/B c2_s7/A}
    variable end y\[2\]

    # Every output port drives one tl_inv_1 input, which the constraints' 4 fF load stands for
    variable loadCell tl_inv_1

    variable supplies {PHI PHIB VGND}
}

# Build files and constraints of the block
proc path::inputs {} {
    variable root
    variable block
    set out [file join $root build block $block]
    set settings [interp create]
    $settings eval [list source [file join $root flow $block block.tcl]]
    set constraints [$settings eval {set constraints}]
    interp delete $settings
    return [dict create netlist [file join $out $block.v] spef [file join $out $block.spef] \
        odb [file join $out $block.odb] constraints [file join $root flow $block $constraints]]
}

# The path as a dictionary
proc path::route {} {
    variable start
    variable stages
    variable end
    return [dict create start $start stages $stages end $end]
}

# Expand a declaration's range into bit names
proc path::bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    if {![regexp {^\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $range -> msb lsb]} {
        error "unparsed range $range of $name"
    }
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set names {}
    for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        lappend names $name\[$bit\]
    }
    return $names
}

# Read a flat structural netlist: {module NAME ports {PORT DIRECTION ...} instances {NAME {cell CELL pins {PIN NET ...}}}}
proc path::readVerilog {path} {
    set text [char::readText $path "routed netlist"]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    regsub -all {\s+} $text " " text
    set module ""
    set ports {}
    set instances {}
    foreach statement [split $text \;] {
        set statement [string trim $statement]
        if {[regexp {^endmodule\M\s*(.*)$} $statement -> statement]} {
            set statement [string trim $statement]
        }
        if {$statement eq "" || [regexp {^(wire|supply0|supply1)\M} $statement]} {
            continue
        }
        if {[regexp {^module\s+(\S+)\s*\(.*\)$} $statement -> name]} {
            if {$module ne ""} {
                error "$path: a second module $name"
            }
            set module $name
            continue
        }
        if {[regexp {^(input|output|inout)\s*(\[[^]]*\])?\s*(.+)$} $statement -> direction range names]} {
            foreach name [split $names ,] {
                foreach bit [bits [string trim $name] $range] {
                    dict set ports $bit $direction
                }
            }
            continue
        }
        if {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name body]} {
            set pins {}
            set body [string trim $body]
            while {$body ne ""} {
                if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)\s*(,\s*|$)} $body whole pin net]} {
                    error "$path: unparsed connections '$body' of $name"
                }
                if {$net ne ""} {
                    dict set pins $pin $net
                }
                set body [string range $body [string length $whole] end]
            }
            dict set instances $name [dict create cell $cell pins $pins]
            continue
        }
        error "$path: unparsed statement '$statement'"
    }
    if {$module eq ""} {
        error "$path: no module"
    }
    return [dict create module $module ports $ports instances $instances]
}

# Scale of a SPEF unit to farads or ohms
proc path::unitScale {path value unit} {
    set scales {F 1 PF 1e-12 FF 1e-15 OHM 1 KOHM 1e3}
    if {![liberty::finite $value] || ![dict exists $scales [string toupper $unit]]} {
        error "$path: unit '$value $unit' is not known"
    }
    return [expr {$value * [dict get $scales [string toupper $unit]]}]
}

# Read a detailed SPEF: {design NAME nets {NET {total F conn {NODE DIRECTION ...} caps {{NODE F} ...}
# couplings {{NODE NODE F} ...} resistors {{NODE NODE OHM} ...}}}}, each node as {port NAME}, {pin INSTANCE PIN}
# or {node NET NUMBER}
proc path::readSpef {path} {
    set text [char::readText $path SPEF]
    set map {}
    set delimiter :
    set capScale ""
    set resScale ""
    set design ""
    set nets {}
    set section header
    set net ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        switch -regexp -matchvar match -- $line {
            {^\*D_NET\s} {
                if {$net ne "" || [llength $fields] != 3 || ![liberty::finite [lindex $fields 2]]} {
                    error "$path line $number: unparsed '$line'"
                }
                if {$capScale eq "" || $resScale eq ""} {
                    error "$path line $number: no *C_UNIT or *R_UNIT before the first net"
                }
                set net [resolve $map [lindex $fields 1]]
                if {[dict exists $nets $net]} {
                    error "$path line $number: net $net twice"
                }
                dict set nets $net [dict create total [expr {[lindex $fields 2] * $capScale}] \
                    conn {} caps {} couplings {} resistors {}]
                set section net
                continue
            }
            {^\*(CONN|CAP|RES)$} {
                if {$net eq ""} {
                    error "$path line $number: $line outside a net"
                }
                set section [string tolower [lindex $match 1]]
                continue
            }
            {^\*END$} {
                if {$net eq ""} {
                    error "$path line $number: *END outside a net"
                }
                set net ""
                set section nets
                continue
            }
            {^\*R_NET\s} {
                error "$path line $number: reduced net, which the deck cannot hold"
            }
        }
        switch -- $section {
            header - names - ports {
                if {$key eq "*NAME_MAP"} {
                    set section names
                } elseif {$key eq "*PORTS"} {
                    set section ports
                } elseif {$section eq "names" && [regexp {^\*\d+$} $key] && [llength $fields] == 2} {
                    dict set map $key [lindex $fields 1]
                } elseif {$section eq "ports" && [llength $fields] >= 2 && [lindex $fields 1] in {I O B}} {
                    continue
                } elseif {$section eq "header" && [string match {\**} $key]} {
                    switch -- $key {
                        *DESIGN {set design [string trim [lindex $fields 1] \"]}
                        *DELIMITER {set delimiter [lindex $fields 1]}
                        *C_UNIT {set capScale [unitScale $path {*}[lrange $fields 1 end]]}
                        *R_UNIT {set resScale [unitScale $path {*}[lrange $fields 1 end]]}
                    }
                } else {
                    error "$path line $number: unparsed '$line'"
                }
            }
            conn {
                if {$key eq "*P" && [llength $fields] >= 3} {
                    dict set nets $net conn [list port [resolve $map [lindex $fields 1]]] [lindex $fields 2]
                } elseif {$key eq "*I" && [llength $fields] >= 3} {
                    set pin [split [resolve $map [lindex $fields 1]] $delimiter]
                    if {[llength $pin] != 2} {
                        error "$path line $number: unparsed pin '[lindex $fields 1]'"
                    }
                    dict set nets $net conn [list pin {*}$pin] [lindex $fields 2]
                } else {
                    error "$path line $number: unparsed '$line'"
                }
            }
            cap - res {
                set value [lindex $fields end]
                set nodes [lrange $fields 1 end-1]
                set count [expr {$section eq "cap" ? [llength $nodes] : 2}]
                if {![string is integer -strict $key] || [llength $nodes] != $count || $count ni {1 2}
                        || ![liberty::finite $value] || $value < 0} {
                    error "$path line $number: unparsed '$line'"
                }
                set scale [expr {$section eq "res" ? $resScale : $capScale}]
                set group [expr {$section eq "res" ? "resistors" : $count == 1 ? "caps" : "couplings"}]
                set item [concat [lmap token $nodes {resolve $map $token}] [expr {$value * $scale}]]
                dict set nets $net $group [linsert [dict get $nets $net $group] end $item]
            }
            default {
                error "$path line $number: unparsed '$line'"
            }
        }
    }
    if {$net ne ""} {
        error "$path: net $net has no *END"
    }
    if {![dict size $nets]} {
        error "$path: no nets"
    }
    return [classify $path [dict create design $design delimiter $delimiter nets $nets]]
}

# Replace a name map index by its name
proc path::resolve {map token} {
    if {[regexp {^(\*\d+)(.*)$} $token -> index rest]} {
        if {![dict exists $map $index]} {
            error "SPEF name $index is not in the name map"
        }
        return [dict get $map $index]$rest
    }
    return $token
}

# Kind of a node: a port or an instance pin of some net's connections, or a node of a net
proc path::nodeKind {path spef known name} {
    if {[dict exists $known $name]} {
        return [dict get $known $name]
    }
    set at [string last [dict get $spef delimiter] $name]
    set owner [string range $name 0 [expr {$at - 1}]]
    if {$at > 0 && [dict exists $spef nets $owner]} {
        return [list node $owner [string range $name [expr {$at + 1}] end]]
    }
    error "$path: node $name is neither a port, a connected pin nor a node of a net"
}

# Give every node its kind and check that each net's capacitances add up to its total
proc path::classify {path spef} {
    set known {}
    dict for {net data} [dict get $spef nets] {
        foreach node [dict keys [dict get $data conn]] {
            set name [join [lrange $node 1 end] [dict get $spef delimiter]]
            if {[dict exists $known $name]} {
                error "$path: $name is connected to two nets"
            }
            dict set known $name $node
        }
    }
    set nets {}
    dict for {net data} [dict get $spef nets] {
        set sum 0.0
        foreach group {caps couplings resistors} {
            set items {}
            foreach item [dict get $data $group] {
                set nodes [lmap name [lrange $item 0 end-1] {nodeKind $path $spef $known $name}]
                lappend items [list {*}$nodes [lindex $item end]]
                if {$group ne "resistors"} {
                    set sum [expr {$sum + [lindex $item end]}]
                }
            }
            dict set data $group $items
        }
        set total [dict get $data total]
        if {abs($sum - $total) > 1e-3 * $total + 1e-20} {
            error "$path: the capacitances of net $net add up to [format %.4g $sum] F, not its total [format %.4g $total] F"
        }
        dict set nets $net $data
    }
    dict set spef nets $nets
    return $spef
}

# SPICE name of a SPEF node or a port
proc path::spiceName {node} {
    set name [join [lrange $node 1 end] _]
    set name [string tolower [string map {\[ _ \] ""} $name]]
    regsub -all {[^a-z0-9_]} $name _ name
    return $name
}

# Ground caps, coupling caps and resistors of every net as SPICE elements: {text names}. A coupling cap
# listed by both of its nets is written once, and caps of 0 F are left out.
proc path::wires {spef} {
    set text ""
    set names {}
    set couplings {}
    set counts {c 0 r 0}
    dict for {net data} [dict get $spef nets] {
        append text "* net $net\n"
        foreach {group kind} {caps c couplings c resistors r} {
            foreach item [dict get $data $group] {
                set nodes [lrange $item 0 end-1]
                set value [lindex $item end]
                foreach node $nodes {
                    set name [spiceName $node]
                    if {[dict exists $names $name] && [dict get $names $name] ne $node} {
                        error "SPEF nodes [dict get $names $name] and $node share the SPICE name $name"
                    }
                    dict set names $name $node
                }
                if {$group eq "couplings"} {
                    set pair [lsort $nodes]
                    if {[dict exists $couplings $pair]} {
                        lassign [dict get $couplings $pair] other earlier
                        if {$other eq $net || abs($earlier - $value) > 1e-6 * $value} {
                            error "coupling cap between [join $pair { and }] is [format %.6g $earlier] F in net\
                                $other and [format %.6g $value] F in net $net"
                        }
                        continue
                    }
                    dict set couplings $pair [list $net $value]
                }
                if {$kind eq "c" && $value == 0} {
                    continue
                }
                set ends [lmap node $nodes {spiceName $node}]
                if {$group eq "caps"} {
                    lappend ends 0
                }
                dict incr counts $kind
                append text [format "%s%d %s %s %.6g\n" $kind [dict get $counts $kind] {*}$ends $value]
            }
        }
    }
    return [list $text $names]
}

# Net of each pin of a logic instance, checked against the SPEF's connections
proc path::pinNodes {netlist spef instance} {
    set data [dict get $netlist instances $instance]
    set nodes {}
    dict for {pin net} [dict get $data pins] {
        if {![dict exists $spef nets $net]} {
            error "net $net of $instance/$pin is not in the SPEF"
        }
        set node [list pin $instance $pin]
        if {![dict exists $spef nets $net conn $node]} {
            error "pin $instance/$pin on net $net is not in the net's SPEF connections"
        }
        dict set nodes $pin $node
    }
    return $nodes
}

# Logic instances of the netlist, refusing any other cell that connects a signal
proc path::logicInstances {netlist} {
    set logic {}
    dict for {instance data} [dict get $netlist instances] {
        if {[dict exists $char::cells [dict get $data cell]]} {
            lappend logic $instance
        } elseif {[dict size [dict get $data pins]]} {
            error "instance $instance of [dict get $data cell] connects signals but its cell is no logic cell"
        }
    }
    return $logic
}

# Output pin of a logic cell
proc path::outputPin {cell} {
    set outputs [dict keys [dict get $char::cells $cell]]
    if {[llength $outputs] != 1} {
        error "$cell has [llength $outputs] outputs"
    }
    return [lindex $outputs 0]
}

# Logic value of every net for given input port values
proc path::evaluate {netlist logic inputs} {
    set values $inputs
    set left $logic
    while {[llength $left]} {
        set next {}
        foreach instance $left {
            set data [dict get $netlist instances $instance]
            set cell [dict get $data cell]
            set output [outputPin $cell]
            set vector {}
            set ready 1
            dict for {pin net} [dict get $data pins] {
                if {$pin eq $output} {
                    continue
                }
                if {![dict exists $values $net]} {
                    set ready 0
                    break
                }
                dict set vector $pin [dict get $values $net]
            }
            if {$ready} {
                dict set values [dict get $data pins $output] \
                    [char::evaluate [dict get $char::cells $cell $output] $vector]
            } else {
                lappend next $instance
            }
        }
        if {[llength $next] == [llength $left]} {
            error "instances [join $next {, }] have inputs that no port reaches"
        }
        set left $next
    }
    return $values
}

# Stages of a path as {instance pin input output}, checked to follow one another from start to end
proc path::walk {netlist route} {
    set net [dict get $route start]
    set walk {}
    foreach stage [dict get $route stages] {
        lassign [split $stage /] instance pin
        if {![dict exists $netlist instances $instance pins $pin]} {
            error "path pin $stage is not in the netlist"
        }
        set data [dict get $netlist instances $instance]
        if {[dict get $data pins $pin] ne $net} {
            error "path pin $stage is on net [dict get $data pins $pin], not on $net"
        }
        set output [dict get $data pins [outputPin [dict get $data cell]]]
        lappend walk [list $instance $pin $net $output]
        set net $output
    }
    if {$net ne [dict get $route end]} {
        error "path ends on net $net, not on [dict get $route end]"
    }
    return $walk
}

# Find the first state of the other inputs that carries an edge of the start along the path with every side
# input of its stages held: {state report sense edges walk}, where the report says what each state does
proc path::sides {netlist route} {
    set logic [logicInstances $netlist]
    set walk [walk $netlist $route]
    set start [dict get $route start]
    set others {}
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "input" && $port ne $start} {
            lappend others $port
        }
    }
    set report {}
    set chosen ""
    foreach state [char::vectors $others] {
        set low [evaluate $netlist $logic [dict merge $state [list $start 0]]]
        set high [evaluate $netlist $logic [dict merge $state [list $start 1]]]
        set problems {}
        foreach stage $walk {
            lassign $stage instance pin input output
            if {[dict get $low $output] == [dict get $high $output]} {
                lappend problems "$instance/[outputPin [dict get $netlist instances $instance cell]] holds"
                break
            }
            dict for {side net} [dict get $netlist instances $instance pins] {
                if {$side ne $pin && $net ne $output && [dict get $low $net] != [dict get $high $net]} {
                    lappend problems "$instance/$side ($net) switches with $start"
                }
            }
        }
        set name [join [lmap {port value} $state {string cat $port = $value}]]
        if {[llength $problems]} {
            lappend report "$name: [join $problems {, }]"
        } else {
            lappend report "$name: carries the path"
            if {$chosen eq ""} {
                set chosen $state
                set sense [expr {[dict get $high [dict get $route end]] ? "same" : "opposite"}]
                set edges [lmap stage $walk {expr {[dict get $high [lindex $stage 2]] ? "same" : "opposite"}}]
            }
        }
    }
    if {$chosen eq ""} {
        error "no state of [join $others {, }] carries $start along the path:\n[join $report \n]"
    }
    return [dict create state $chosen report $report sense $sense edges $edges walk $walk]
}

# Input pin that an input port drives, whose levels it takes
proc path::drivenPin {netlist port} {
    set pins {}
    dict for {instance data} [dict get $netlist instances] {
        dict for {pin net} [dict get $data pins] {
            if {$net eq $port} {
                lappend pins $pin
            }
        }
    }
    if {![llength $pins]} {
        error "input $port drives no pin"
    }
    foreach pin $pins {
        if {[char::levels $pin] ne [char::levels [lindex $pins 0]]} {
            error "input $port drives pins $pins of unequal levels"
        }
    }
    return [lindex $pins 0]
}

# Input transition of a constraints file in ns
proc path::inputSlew {constraints} {
    set slews {}
    foreach line [split [char::readText $constraints constraints] \n] {
        if {[regexp {^\s*set_input_transition\s+(\S+)\s} $line -> slew]} {
            lappend slews $slew
        }
    }
    set slews [lsort -unique $slews]
    if {[llength $slews] != 1 || ![liberty::finite [lindex $slews 0]]} {
        error "$constraints gives [llength $slews] input transitions ([join $slews {, }]), expected one"
    }
    return [lindex $slews 0]
}

# Give the sense of each stage of a path from the edges that sides found
proc path::stageSenses {sides} {
    set edges [concat [dict get $sides edges] [list [dict get $sides sense]]]
    set senses {}
    foreach before [lrange $edges 0 end-1] after [lrange $edges 1 end] {
        lappend senses [expr {$before eq $after ? "positive_unate" : "negative_unate"}]
    }
    return $senses
}

# Give the edge after a sense
proc path::edgeAfter {edge sense} {
    return [expr {$sense eq "same" ? $edge : [chain::flip $edge]}]
}

# Cell of each stage of a walk
proc path::pathCells {netlist walk} {
    return [lmap stage $walk {dict get $netlist instances [lindex $stage 0] cell}]
}

# Spacings of the path's trains: those of every chain
proc path::trains {cells} {
    if {![llength $cells]} {
        error "a path of no stage has no trains"
    }
    return [chain::trains]
}

# Name every run of the trains, TRAIN/INDEX, in train order
proc path::runNames {trains} {
    set names {}
    foreach label [dict keys $trains] {
        for {set index 1} {$index <= $chain::trainEdges} {incr index} {
            lappend names $label/$index
        }
    }
    return $names
}

# Put each edge's path runs in the order of the names, failing on a run missing or not named
proc path::ordered {paths names} {
    set ordered {}
    foreach edge {rise fall} {
        if {![dict exists $paths $edge]} {
            error "no run of the $edge edge"
        }
        set runs [dict get $paths $edge]
        foreach run [dict keys $runs] {
            if {$run ni $names} {
                error "run $run of the $edge edge is none of [join $names {, }]"
            }
        }
        foreach run $names {
            if {![dict exists $runs $run]} {
                error "no run $run of the $edge edge"
            }
            dict set ordered $edge $run [dict get $runs $run]
        }
    }
    return $ordered
}

# Write the deck of the whole block at a corner: every logic cell, every net's wires, one tl_inv_1 on every
# output, and the path input's trains; return {text sides trains}
proc path::deck {corner netlistPath spefPath constraints route} {
    variable loadCell
    variable supplies
    set slew [inputSlew $constraints]
    if {$slew != $chain::inputSlew} {
        error "input transition $slew ns of $constraints differs from the chain trains' $chain::inputSlew ns,\
            whose input waves the deck takes"
    }
    set netlist [readVerilog $netlistPath]
    set spef [readSpef $spefPath]
    dict for {net data} [dict get $spef nets] {
        foreach node [dict keys [dict get $data conn]] {
            lassign $node kind instance pin
            if {$kind eq "pin" && (![dict exists $netlist instances $instance pins $pin]
                    || [dict get $netlist instances $instance pins $pin] ne $net)} {
                error "the SPEF connects $instance/$pin to net $net, which the netlist does not"
            }
        }
    }
    set sides [sides $netlist $route]
    set walk [dict get $sides walk]
    set start [dict get $route start]
    set end [dict get $route end]

    # Models, cells and supplies
    set text "* [dict get $netlist module] at $corner, $start to $end, written by flow/path.tcl\n"
    append text [char::header $corner]
    set logic [logicInstances $netlist]
    set cells [lsort -unique [concat $loadCell [lmap instance $logic {dict get $netlist instances $instance cell}]]]
    set ports {}
    foreach cell $cells {
        set path [char::extracted $cell]
        dict set ports $cell [string toupper [char::ports $path $cell]]
        append text ".include $path\n"
    }
    set vdd [dict get $char::corners $corner vdd]
    append text "vphi phi 0 $vdd\nvphib phib 0 0\nvvgnd vgnd 0 0\n"

    # Inputs held at their states, the start low until the first run
    set state [dict merge [dict get $sides state] [list $start 0]]
    dict for {port direction} [dict get $netlist ports] {
        if {$direction ne "input"} {
            continue
        }
        if {![dict exists $spef nets $port conn [list port $port]]} {
            error "input $port is not a port of its SPEF net"
        }
        set level [lindex [char::levels [drivenPin $netlist $port]] [dict get $state $port]]
        set name [spiceName [list port $port]]
        append text "v$name $name 0 pwl(0 $level 1 $level)\n"
    }

    # Logic cells on their pin nodes
    foreach instance $logic {
        set cell [dict get $netlist instances $instance cell]
        set nodes [pinNodes $netlist $spef $instance]
        set ends {}
        foreach port [dict get $ports $cell] {
            if {$port in $supplies} {
                lappend ends [string tolower $port]
            } elseif {[dict exists $nodes $port]} {
                lappend ends [spiceName [dict get $nodes $port]]
            } else {
                error "pin $instance/$port is not connected"
            }
        }
        append text "x[spiceName [list instance $instance]] [join $ends] $cell\n"
    }

    # Output loads
    dict for {port direction} [dict get $netlist ports] {
        if {$direction ne "output"} {
            continue
        }
        if {![dict exists $spef nets $port conn [list port $port]]} {
            error "output $port is not a port of its SPEF net"
        }
        set name [spiceName [list port $port]]
        set input [lindex [lsearch -all -inline -not -exact [dict get $ports $loadCell] [outputPin $loadCell]] 0]
        set ends [lmap port [dict get $ports $loadCell] {
            expr {$port in $supplies ? [string tolower $port]
                : $port eq $input ? $name : "load_$name"}
        }]
        append text "xload_$name [join $ends] $loadCell\n"
    }

    # Wires
    lassign [wires $spef] wireText names
    foreach name [dict keys $names] {
        if {$name in {0 phi phib vgnd} || [string match load_* $name]} {
            error "SPEF node [dict get $names $name] takes the SPICE name $name of a supply or a load"
        }
    }
    append text $wireText
    append text ".option [dict get $chain::settings options]\n"

    # Trains of five edges on the path input, from the DC state
    set count [llength $walk]
    set startPin [drivenPin $netlist $start]
    set input [char::inputThreshold $startPin]
    set output [char::outputThreshold $corner]
    set nodes [list [spiceName [list port $start]]]
    foreach stage [lrange $walk 1 end] {
        lassign $stage instance pin
        lappend nodes [spiceName [dict get [pinNodes $netlist $spef $instance] $pin]]
    }
    lappend nodes [spiceName [list port $end]]
    set source v[lindex $nodes 0]
    set senses [stageSenses $sides]
    set stageCells [pathCells $netlist $walk]
    set trains [trains $stageCells]
    set tail [chain::tail $stageCells]
    append text ".control\nset num_threads=1\n"
    append text [lindex [chain::transients $source $startPin $trains $senses $nodes $input $output $tail \
        [dict get $chain::settings step]] 0]
    append text "quit\n.endc\n.end\n"
    return [list $text $sides $trains]
}

# Write a corner's deck in a folder
proc path::writeDeck {corner folder} {
    set inputs [inputs]
    lassign [deck $corner [dict get $inputs netlist] [dict get $inputs spef] [dict get $inputs constraints] [route]] \
        text sides trains
    foreach line [dict get $sides report] {
        puts "path: $line"
    }
    puts "path: trains of [join [dict keys $trains] { and }] on [dict get [route] start]"
    set path [file join $folder deck.sp]
    char::writeText $path $text
    puts "path: wrote $path"
}

# Write the OpenSTA script that reports the block's longest path, then the path on each input edge, late and
# early derated, then underated
proc path::staScript {corner inputs route sense} {
    variable root
    variable block
    set through [join [lmap pin [dict get $route stages] {string cat "-through \[get_pins $pin\]"}]]
    set text "source [file join $root flow $block block.tcl]\n"
    append text "source [file join $root flow timing.tcl]\n"
    append text "read_db [dict get $inputs odb]\n"
    append text "read_timing $root $corner\n"
    append text "read_constraints $root $block $corner \$constraints\n"
    append text "read_wires [dict get $inputs spef]\n"
    append text "puts \"== longest\"\n"
    append text "report_checks -path_delay max -format full -digits 4 -fields {input_pins}\n"
    foreach {label type} {late max early min underated max} {
        if {$label eq "underated"} {
            append text "unset_timing_derate\n"
        }
        foreach edge {rise fall} {
            set last [edgeAfter $edge $sense]
            append text "puts \"== $label $edge\"\n"
            append text "report_checks -path_delay $type -${edge}_from \[get_ports {[dict get $route start]}\] $through\
                -${last}_to \[get_ports {[dict get $route end]}\] -format full -digits 4 -fields {input_pins}\n"
        }
    }
    return $text
}

# Time the path in OpenSTA at a corner in a folder
proc path::writeSta {corner folder} {
    set inputs [inputs]
    set route [route]
    set netlist [readVerilog [dict get $inputs netlist]]
    set sense [dict get [sides $netlist $route] sense]
    set script [file join $folder sta.tcl]
    char::writeText $script [staScript $corner $inputs $route $sense]
    set log [file join $folder sta.log]
    if {[catch {exec openroad -exit -no_init -no_splash $script >$log 2>@1} message]} {
        error "OpenSTA on the path at $corner failed: $message"
    }
    puts "path: wrote $log"
}

# Read the arrival of each report and the time at each pin: {LABEL {EDGE {arrival NS times {PIN NS ...}}}}
proc path::parseSta {text route} {
    set number {(-?[0-9]+\.[0-9]+)}
    set start [dict get $route start]
    set end [dict get $route end]
    set reports {}
    set label ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^== (late|early|underated) (rise|fall)$} $line -> label edge]
                || [regexp {^== (longest)$} $line -> label edge]} {
            if {[dict exists $reports $label $edge]} {
                error "OpenSTA report line $lineNumber: a second $label $edge report"
            }
            dict set reports $label $edge times {}
            set type ""
            continue
        }
        if {$label eq ""} {
            if {[regexp {^wires: every driver annotated from } $line] || [regexp {^\s*$} $line]} {
                continue
            }
            error "OpenSTA report line $lineNumber: unparsed '$line'"
        }
        if {[regexp {^\s*$} $line] || [regexp {^-+$} $line] || [regexp {^\s*Delay\s+Time\s+Description$} $line]
                || [regexp "^Startpoint: [regsub -all {\W} $start {\\&}] \\(input port clocked by \\S+\\)$" $line]
                || [regexp "^Endpoint: [regsub -all {\W} $end {\\&}] \\(output port clocked by \\S+\\)$" $line]
                || ($label eq "longest" && [regexp {^(Startpoint|Endpoint): \S+ \((input|output) port clocked by \S+\)$} $line])
                || [regexp {^Path Group: \S+$} $line]
                || [regexp "^\\s*$number\\s+$number\\s+(clock \\S+ \\((rise|fall) edge\\)|clock network delay \\(ideal\\)|clock reconvergence pessimism|output external delay)$" $line]
                || [regexp "^\\s*$number\\s+data required time$" $line]
                || [regexp "^\\s*$number\\s+slack \\((MET|VIOLATED)\\)$" $line]} {
            continue
        }
        if {[regexp {^Path Type: (max|min)$} $line -> type]} {
            set expected [expr {$label eq "early" ? "min" : "max"}]
            if {$type ne $expected} {
                error "OpenSTA report line $lineNumber: $label report of path type $type"
            }
            continue
        }
        if {[regexp "^\\s*$number\\s+$number\\s+(\[v^\])\\s+input external delay$" $line -> delay time sign]} {
            if {$edge ne "" && ($sign eq "^") != ($edge eq "rise")} {
                error "OpenSTA report line $lineNumber: the $label $edge report starts on the other edge"
            }
            continue
        }
        if {[regexp "^\\s*$number\\s+$number\\s+(\[v^\])\\s+(\\S+) \\((\\S+)\\)$" $line -> delay time sign pin kind]} {
            dict set reports $label $edge times $pin $time
            continue
        }
        if {[regexp "^\\s*$number\\s+data arrival time$" $line -> time]} {
            # The slack sum repeats the arrival with its sign turned
            if {[dict exists $reports $label $edge arrival]} {
                if {$time != -[dict get $reports $label $edge arrival]} {
                    error "OpenSTA report line $lineNumber: a second arrival in the $label $edge report"
                }
                continue
            }
            dict set reports $label $edge arrival $time
            continue
        }
        error "OpenSTA report line $lineNumber: unparsed '$line'"
    }

    # Each report must run along exactly the path's pins, the block's longest path too
    foreach {label edges} {longest {{}} late {rise fall} early {rise fall} underated {rise fall}} {
        foreach edge $edges {
            set name [string trim "$label $edge"]
            if {![dict exists $reports $label $edge arrival]} {
                error "OpenSTA report: the $name report has no arrival"
            }
            set pins [dict keys [dict get $reports $label $edge times]]
            set inputs [lmap pin $pins {
                if {$pin in [list $start $end] || [lsearch -exact [dict get $route stages] $pin] >= 0} {
                    set pin
                } else {
                    continue
                }
            }]
            set expected [list $start {*}[dict get $route stages] $end]
            if {$inputs ne $expected || [lindex $pins end] ne $end} {
                error "OpenSTA report: the $name report runs through [join $pins {, }], not along the path"
            }
        }
    }
    return $reports
}

# Stage delays of a report: each from a stage's input pin, or the start, to the next one's, or the end
proc path::staStages {report route} {
    set pins [list [dict get $route start] {*}[lrange [dict get $route stages] 1 end] [dict get $route end]]
    set times [dict get $report times]
    set delays {}
    foreach from [lrange $pins 0 end-1] to [lrange $pins 1 end] {
        lappend delays [expr {[dict get $times $to] - [dict get $times $from]}]
    }
    return $delays
}

# Judge a corner's path: the late-derated delay must be no less than ngspice's worst run of the edge and the
# early-derated delay no more than its least; return {rows misses}
proc path::judge {corner spice sta} {
    set rows {}
    set misses {}
    foreach edge {rise fall} {
        if {![dict exists $spice $edge] || ![dict size [dict get $spice $edge]] || ![dict exists $sta late $edge]
                || ![dict exists $sta early $edge] || ![dict exists $sta underated $edge]} {
            error "$corner: no figures for the $edge edge"
        }
        set runs [dict get $spice $edge]
        set worstRun ""
        set leastRun ""
        dict for {run delay} $runs {
            if {$worstRun eq "" || $delay > [dict get $runs $worstRun]} {
                set worstRun $run
            }
            if {$leastRun eq "" || $delay < [dict get $runs $leastRun]} {
                set leastRun $run
            }
        }
        set worst [dict get $runs $worstRun]
        set least [dict get $runs $leastRun]
        set late [dict get $sta late $edge arrival]
        set early [dict get $sta early $edge arrival]
        set underated [dict get $sta underated $edge arrival]
        set latePct [expr {100.0 * ($late / $worst - 1)}]
        set earlyPct [expr {100.0 * (1 - $early / $least)}]
        set line [format "%s input %s: ngspice %s ns, worst %s, least %s, OpenSTA underated %.4f, late %.4f (%+.1f%%),\
            early %.4f (%+.1f%%) ns" $corner $edge [join [lmap {run delay} $runs {format "%s %.4f" $run $delay}] {, }] \
            $worstRun $leastRun $underated $late $latePct $early $earlyPct]
        if {$late < $worst} {
            lappend misses "$corner input $edge: late-derated OpenSTA [format %.4f $late] ns is below ngspice's worst\
                [format %.4f $worst] ns ($worstRun)"
        }
        if {$early > $least} {
            lappend misses "$corner input $edge: early-derated OpenSTA [format %.4f $early] ns is above ngspice's least\
                [format %.4f $least] ns ($leastRun)"
        }
        lappend rows [dict create corner $corner edge $edge runs $runs worst $worst worstRun $worstRun least $least \
            leastRun $leastRun underated $underated late $late early $early latePct $latePct earlyPct $earlyPct \
            line $line]
    }
    return [list $rows $misses]
}

# Tabulate every run of each edge against OpenSTA, the sparse trains' runs first, then each stage of the worst
# run. Each row names the runs it takes, the sparse trains' and its dense spacing's, all of one count.
proc path::table {rows stages} {
    if {![llength $rows]} {
        error "no path runs to tabulate"
    }
    set count [llength [dict get [lindex $rows 0] names]]
    set half [expr {$count / 2}]
    set columns {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend columns [expr {$index <= $half ? "sparse/$index" : "dense/[expr {$index - $half}]"}]
    }
    set text "| corner | input edge | dense spacing | [join [lmap name $columns {string cat "ngspice $name (ns)"}] { | }]\
        | worst run | least run | OpenSTA underated (ns) | late (ns) | early (ns) | late pessimism (%)\
        | early pessimism (%) |\n"
    append text "|[string repeat ---| [expr {$count + 10}]]\n"
    foreach row $rows {
        dict with row {
            if {[llength $names] != $count} {
                error "$corner input $edge: [llength $names] runs against $count"
            }
            set delays [lmap name $names {
                if {![dict exists $runs $name]} {
                    error "$corner input $edge: no run $name"
                }
                format %.4f [dict get $runs $name]
            }]
            set dense [lindex [split [lindex $names end] /] 0]
            append text [format "| %s | %s | %s | %s | %s | %s | %.4f | %.4f | %.4f | %+.1f | %+.1f |\n" $corner \
                $edge $dense [join $delays " | "] $worstRun $leastRun $underated $late $early $latePct $earlyPct]
        }
    }
    append text "\n| corner | input edge | worst run | stage | ngspice (ns) | OpenSTA underated (ns) | late (ns) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach row $stages {
        append text [format "| %s | %s | %s | %d | %.4f | %.4f | %.4f |\n" {*}$row]
    }
    return $text
}

# Check each corner's path in its folder and write the table beside them
proc path::check {folder corners} {
    if {![llength $corners]} {
        error "no corner to check"
    }
    set route [route]
    set count [llength [dict get $route stages]]
    set netlist [readVerilog [dict get [inputs] netlist]]
    set sides [sides $netlist $route]
    set senses [stageSenses $sides]
    set trains [trains [pathCells $netlist [dict get $sides walk]]]
    set rows {}
    set misses {}
    set stageRows {}
    foreach corner $corners {
        set log [file join $folder $corner ngspice.log]
        set spice [chain::fitted [chain::spiceDelays $log $count $senses $trains] $trains]
        set dense [dict get $spice dense]
        set sparse [chain::label $chain::sparse]
        if {[dict exists $spice swallowed $sparse] || $dense eq ""} {
            error "$corner: the path has no delay where a train swallowed an edge\
                ([chain::swallowedText [dict get $spice swallowed]])"
        }
        set names [runNames [dict create $sparse {} $dense {}]]
        puts "path: $corner dense spacing $dense"
        if {[catch {ordered [dict get $spice paths] $names} paths]} {
            error "$log: $paths"
        }
        set sta [parseSta [char::readText [file join $folder $corner sta.log] "OpenSTA report"] $route]
        lassign [judge $corner $paths $sta] cornerRows cornerMisses
        set cornerRows [lmap row $cornerRows {dict set row names $names}]
        foreach row $cornerRows {
            puts "path: [dict get $row line]"
            set edge [dict get $row edge]
            set worstRun [dict get $row worstRun]
            set underated [staStages [dict get $sta underated $edge] $route]
            set late [staStages [dict get $sta late $edge] $route]
            for {set position 1} {$position <= $count} {incr position} {
                lappend stageRows [list $corner $edge $worstRun $position \
                    [dict get $spice stages $edge $worstRun $position] \
                    [lindex $underated [expr {$position - 1}]] [lindex $late [expr {$position - 1}]]]
            }
        }
        lappend rows {*}$cornerRows
        lappend misses {*}$cornerMisses
    }
    set path [file join $folder paths.md]
    char::writeText $path [table $rows $stageRows]
    puts "path: wrote $path"
    if {[llength $misses]} {
        error "[llength $misses] bounds missed:\n[join $misses \n]"
    }
    puts "path: every derated bound holds"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            deck {path::writeDeck {*}[lrange $argv 1 end]}
            sta {path::writeSta {*}[lrange $argv 1 end]}
            check {path::check [lindex $argv 1] [lrange $argv 2 end]}
            default {error "usage: path.tcl deck CORNER FOLDER | sta CORNER FOLDER | check FOLDER CORNER..."}
        }
    } message]} {
        puts stderr "path: $message"
        exit 1
    }
}
