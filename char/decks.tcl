# Characterisation decks

namespace eval char {}

# Read a whole file, or fail naming what it was meant to be; a translation of lf keeps bare carriage returns
proc char::readText {path what {translation auto}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set in [open $path]
    fconfigure $in -translation $translation
    set text [read $in]
    close $in
    return $text
}

proc char::writeText {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Ports of a subcircuit, in order
proc char::ports {netlist cell} {
    set text [readText $netlist "netlist of $cell"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "no subcircuit $cell in $netlist"
    }
    return [string tolower $ports]
}

# Width times height of a cell's LEF macro
proc char::area {lef} {
    set text [readText $lef LEF]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "no SIZE in $lef"
    }
    return [expr {$width * $height}]
}

# Value of a Liberty function for one input vector
proc char::evaluate {function vector} {
    set expression [string map {+ | * &} $function]
    dict for {pin value} $vector {
        regsub -all "\\m$pin\\M" $expression $value expression
    }
    if {[regexp {[A-Za-z_]} $expression]} {
        error "function '$function' names a pin outside [dict keys $vector]"
    }
    return [expr $expression]
}

# Every vector of a list of pins, as dictionaries
proc char::vectors {pins} {
    set vectors [list {}]
    foreach pin $pins {
        set next {}
        foreach vector $vectors {
            lappend next [dict merge $vector [list $pin 0]] [dict merge $vector [list $pin 1]]
        }
        set vectors $next
    }
    return $vectors
}

# Timing arcs of one output: each related pin and output edge with the side states that pass it. A pin that
# moves the output both ways gets the arcs of each sense apart, each under a when that allows its own states.
proc char::arcs {inputs output function} {
    set arcs {}
    foreach pin $inputs {
        set side [lsearch -all -inline -exact -not $inputs $pin]
        set groups {}
        foreach vector [vectors $side] {
            set low [evaluate $function [dict merge $vector [list $pin 0]]]
            set high [evaluate $function [dict merge $vector [list $pin 1]]]
            if {$low == $high} {
                continue
            }
            dict lappend groups [expr {$high ? "positive_unate" : "negative_unate"}] $vector
        }
        set split [expr {[dict size $groups] > 1}]
        dict for {sense states} $groups {
            set condition ""
            set sdfCondition ""
            if {$split} {
                set condition [whenStates $states]
                set sdfCondition [sdfCondition $states]
            }
            foreach edge {rise fall} {
                set inputEdge [expr {($edge eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
                set name $pin-$output-$edge
                if {$split} {
                    append name -[join [lmap state $states {stateName $state}] +]
                }
                lappend arcs [dict create related $pin output $output edge $edge input $inputEdge \
                    sense $sense states $states name $name when $condition sdf_cond $sdfCondition]
            }
        }
    }
    return $arcs
}

# Liberty's when string of an input vector
proc char::when {vector} {
    set terms {}
    dict for {pin value} $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Liberty's when string that allows exactly a list of side states
proc char::whenStates {states} {
    if {![llength $states]} {
        error "no side state to write a when of"
    }
    return [join [lmap state $states {when $state}] |]
}

# SDF condition that allows exactly a list of side states, as sdf_cond gives it
proc char::sdfCondition {states} {
    if {![llength $states]} {
        error "no side state to write a condition of"
    }
    set products {}
    foreach state $states {
        set terms {}
        dict for {pin value} $state {
            lappend terms "$pin == 1'b$value"
        }
        lappend products [join $terms " && "]
    }
    return [join $products " || "]
}

# Products of a when string as lists of pin and level, or an error for anything but sums of products
proc char::parseWhen {condition} {
    set products {}
    foreach product [split $condition |] {
        set terms {}
        foreach term [split $product &] {
            if {![regexp {^\s*(!?)([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> bar pin] || [dict exists $terms $pin]} {
                error "when '$condition' is garbled"
            }
            dict set terms $pin [expr {$bar eq "" ? 1 : 0}]
        }
        if {![dict size $terms]} {
            error "when '$condition' is garbled"
        }
        lappend products $terms
    }
    if {![llength $products]} {
        error "when '$condition' is garbled"
    }
    return $products
}

# Model header of a corner, as signoff's decks include it
proc char::header {corner} {
    variable corners
    set process [dict get $corners $corner process]
    set combined $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $combined/continuous/$file.spice"
    }
    lappend lines ".include $combined/corners/$process.spice" \
        ".include $combined/corners/$process/specialized_cells.spice" \
        ".include $combined/rescap/res_typical__cap_typical.spice" \
        ".include $combined/rescap/res_typical__cap_typical__lin.spice" \
        ".temp [dict get $corners $corner temp]"
    return [join $lines \n]\n
}

# Input levels of the [library] table of a sign-off configuration: pin -> {low high}
proc char::readLevels {path} {
    set section ""
    set levels ""
    set number 0
    foreach line [split [readText $path "sign-off configuration"] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?\s*(#.*)?$} $line -> name]} {
            set section $name
            continue
        }
        if {$section ne "library" || ![regexp {^levels\s*=(.*)$} $line -> value]} {
            continue
        }
        if {$levels ne ""} {
            error "$path line $number: a second levels key in \[library\]"
        }
        if {![regexp {^\s*\{(.*)\}\s*(#.*)?$} $value -> body]} {
            error "$path line $number: levels is no inline table"
        }
        set levels {}
        set entry {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\[\s*([^],\s]+)\s*,\s*([^],\s]+)\s*\]\s*(,|$)}
        while {[string trim $body] ne ""} {
            if {![regexp $entry $body whole pin low high]} {
                error "$path line $number: unparsed levels '[string trim $body]'"
            }
            foreach level [list $low $high] {
                if {![liberty::finite $level]} {
                    error "$path line $number: level '$level' of $pin is no number"
                }
            }
            dict set levels $pin [list $low $high]
            set body [string range $body [string length $whole] end]
        }
    }
    if {$levels eq ""} {
        error "$path has no levels in \[library\]"
    }
    return $levels
}

# Low and high level of an input pin, checked against the supply
proc char::levels {pin} {
    variable config
    variable corners
    variable levelCache
    if {![info exists levelCache]} {
        set levelCache [readLevels $config]
    }
    set pin [string toupper $pin]
    if {![dict exists $levelCache $pin]} {
        error "$config gives input $pin no levels"
    }
    lassign [dict get $levelCache $pin] low high
    set supply [tcl::mathfunc::min {*}[lmap corner [dict keys $corners] {dict get $corners $corner vdd}]]
    if {$low < 0 || $high > $supply || $low >= $high} {
        error "levels of input $pin, $low and $high V, are not a rising pair within 0 and $supply V"
    }
    return [list $low $high]
}

# Voltage at which an input is timed, as a share of its own swing
proc char::inputThreshold {pin} {
    variable inputThresholdPct
    lassign [levels $pin] low high
    return [format %.6g [expr {$low + $inputThresholdPct / 100.0 * ($high - $low)}]]
}

# Voltage at which an output is timed, as a share of PHI
proc char::outputThreshold {corner} {
    variable corners
    variable outputThresholdPct
    return [format %.6g [expr {$outputThresholdPct / 100.0 * [dict get $corners $corner vdd]}]]
}

# Output slew thresholds of a corner, lower and upper
proc char::slewThresholds {corner} {
    variable corners
    variable slewLowerPct
    variable slewUpperPct
    set vdd [dict get $corners $corner vdd]
    return [list [format %.6g [expr {$slewLowerPct / 100.0 * $vdd}]] [format %.6g [expr {$slewUpperPct / 100.0 * $vdd}]]]
}

# Cell instance, supplies, input sources at their low levels, and the load
proc char::fixture {cell netlist ports inputs output} {
    set text ".include $netlist\n"
    append text "xdut [join $ports] $cell\n"
    append text "vphi phi 0 1.8\nvphib phib 0 0\nvvgnd vgnd 0 0\n"
    foreach pin $inputs {
        set low [lindex [levels $pin] 0]
        set pin [string tolower $pin]
        append text "v$pin $pin 0 pwl(0 $low 1 $low)\n"
    }
    append text "cload [string tolower $output] 0 1f\n"
    append text ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09\n"
    return $text
}

# Input edge as pwl points: a straight ramp between the pin's levels that crosses the slew thresholds
# of its swing in the given slew, from the edge start or a later time
proc char::ramp {slew edge pin {start ""}} {
    variable edgeStart
    variable slewLowerPct
    variable slewUpperPct
    if {$start eq ""} {
        set start $edgeStart
    }
    set full [expr {$slew * 1e-9 * 100.0 / ($slewUpperPct - $slewLowerPct)}]
    set end [expr {$start + $full}]
    lassign [levels $pin] low high
    lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] from to
    return [list [format "0 %g %.6e %g %.6e %g 1 %g" $from $start $from $end $to $to] $end]
}

# Hold the side inputs, set the edge of one input and the load, then run the transient from the DC state;
# return the deck lines and the stop time
proc char::edgeRun {pin slew edge load state} {
    variable maxStep
    variable tailFixed
    variable tailPerFarad
    lassign [ramp $slew $edge $pin] pwl end
    set stop [expr {$end + $tailFixed + $load * 1e-12 * $tailPerFarad}]
    set text ""
    dict for {side value} $state {
        append text [hold $side $value]
    }
    append text "alter @v[string tolower $pin]\[pwl\] = \[ $pwl \]\n"
    append text "alter cload = [format %g [expr {$load * 1e-12}]]\n"
    append text "tran [format %g $maxStep] [format %.6e $stop] 0 [format %g $maxStep]\n"
    return [list $text $stop]
}

# Write the makefile that runs each deck in its folder and then checks its output with a command
proc char::writeMakefile {path title decks} {
    set targets {}
    set rules {}
    foreach {folder check} $decks {
        set log [file join $folder ngspice.log]
        lappend targets $log
        append rules "$log: [file join $folder deck.sp]\n"
        append rules "\t@cd $folder && OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive ngspice -b deck.sp\
            >ngspice.log 2>&1 || { tail -n 20 ngspice.log; rm -f ngspice.log; exit 1; }\n"
        append rules "\t@$check || { rm -f $log; exit 1; }\n\n"
    }
    set text "# $title\n\nall: [join $targets " \\\n    "]\n\n.DELETE_ON_ERROR:\n\n$rules"
    writeText $path $text
    return [llength $targets]
}

# Hold a side input at its low or high level
proc char::hold {pin value} {
    set level [lindex [levels $pin] [expr {$value ? 1 : 0}]]
    return "alter @v[string tolower $pin]\[pwl\] = \[ 0 $level 1 $level \]\n"
}

# One deck for one arc: every side state, slew and load from the DC state before the edge
proc char::arcDeck {cell corner netlist ports inputs arc} {
    variable slews
    variable loads
    set states [arcStates $arc]
    set pin [string tolower [dict get $arc related]]
    set out [string tolower [dict get $arc output]]
    set inputEdge [dict get $arc input]
    set edge [dict get $arc edge]

    set text "* [dict get $arc name] of $cell at $corner, written by char/char.tcl\n"
    append text [header $corner]
    append text [fixture $cell $netlist $ports $inputs $out]
    append text ".control\nset num_threads=1\n"
    set trigger [inputThreshold $pin]
    set target [outputThreshold $corner]
    lassign [slewThresholds $corner] lower upper
    if {$edge eq "rise"} {
        set slewMeasure "trig v($out) val=$lower rise=1 targ v($out) val=$upper rise=1"
    } else {
        set slewMeasure "trig v($out) val=$upper fall=1 targ v($out) val=$lower fall=1"
    }
    set point 0
    foreach state $states {
        foreach slew $slews {
            foreach load $loads {
                incr point
                lassign [edgeRun $pin $slew $inputEdge $load $state] run stop
                append text $run
                append text "meas tran delay trig v($pin) val=$trigger $inputEdge=1 targ v($out) val=$target $edge=1\n"
                append text "meas tran transition $slewMeasure\n"
                append text "meas tran qphi integ i(vphi) from=0 to=[format %.6e $stop]\n"
                append text "meas tran middle when v($pin)=$trigger\n"
                append text "echo \"== point $point state=[stateName $state] slew=$slew load=$load\
                    stop=[format %.6e $stop] delay=\$&delay transition=\$&transition\
                    qphi=\$&qphi middle=\$&middle\"\n"
                append text "destroy all\n"
            }
        }
    }
    append text "quit\n.endc\n.end\n"
    return [list $text $point]
}

# Side states of an arc, of which it must hold at least one
proc char::arcStates {arc} {
    set states [dict get $arc states]
    if {![llength $states]} {
        error "arc [dict get $arc name] holds no side state"
    }
    return $states
}

proc char::stateName {state} {
    if {![dict size $state]} {
        return none
    }
    set parts {}
    dict for {pin value} $state {
        lappend parts $pin$value
    }
    return [join $parts _]
}

# One deck for a cell's pins: leakage of every source in every input state, then each input's charge on
# both edges
proc char::pinsDeck {cell corner netlist ports inputs outputs functions} {
    variable capSlew
    variable capLoad

    set text "* pins of $cell at $corner, written by char/char.tcl\n"
    append text [header $corner]
    append text [fixture $cell $netlist $ports $inputs [lindex $outputs 0]]
    append text ".control\nset num_threads=1\n"
    set count 0
    foreach vector [vectors $inputs] {
        set power "-1.8 * i(vphi)"
        dict for {pin value} $vector {
            append text [hold $pin $value]
            set level [lindex [levels $pin] $value]
            append power " - $level * i(v[string tolower $pin])"
        }
        append text "op\n"
        append text "let power = $power\n"
        append text "echo \"== state [incr count] vector=[stateName $vector] power=\$&power\"\n"
        append text "destroy all\n"
    }
    set charges 0
    foreach pin $inputs {
        set found 0
        foreach arc [arcs $inputs [lindex $outputs 0] [dict get $functions [lindex $outputs 0]]] {
            if {[dict get $arc related] eq $pin} {
                set state [lindex [dict get $arc states] 0]
                set found 1
                break
            }
        }
        if {!$found} {
            error "$cell: input $pin moves no output"
        }
        foreach edge {rise fall} {
            lassign [edgeRun $pin $capSlew $edge $capLoad $state] run stop
            append text $run
            append text "meas tran charge integ i(v[string tolower $pin]) from=0 to=[format %.6e $stop]\n"
            append text "echo \"== charge [incr charges] pin=$pin edge=$edge charge=\$&charge\"\n"
            append text "destroy all\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return [list $text [expr {$count + $charges}]]
}

# Parasitics of a cell in a sign-off configuration: its own [[cell]] entry, else [library], else signoff's
# default "c"; a value that names an entry of [vars] takes that entry
proc char::readParasitics {path cell} {
    set section ""
    set current ""
    set vars {}
    set library ""
    set own ""
    set number 0
    foreach line [split [readText $path "sign-off configuration"] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?\s*(#.*)?$} $line -> section]} {
            set current ""
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            continue
        }
        if {$section eq "cell" && $key eq "name"} {
            if {![regexp {^"([^"]*)"$} $value -> current]} {
                error "$path line $number: unparsed cell name $value"
            }
            continue
        }
        if {$key ne "parasitics" && $section ne "vars"} {
            continue
        }
        if {![regexp {^"([^"]*)"$} $value -> value]} {
            error "$path line $number: $key is no string"
        }
        switch -- $section {
            vars {dict set vars $key $value}
            library {set library $value}
            cell {
                if {$current eq ""} {
                    error "$path line $number: parasitics before the cell's name"
                }
                if {$current eq $cell} {
                    set own $value
                }
            }
        }
    }
    set value [expr {$own ne "" ? $own : $library ne "" ? $library : "c"}]
    if {[regexp {^\$([A-Za-z_][A-Za-z0-9_]*)$} $value -> name]} {
        if {![dict exists $vars $name]} {
            error "$path: parasitics of $cell name \$$name, which \[vars\] does not give"
        }
        set value [dict get $vars $name]
    }
    if {$value ni {c rc}} {
        error "$path: parasitics of $cell are '$value', neither c nor rc"
    }
    return $value
}

# Count the wire resistors of a netlist: every resistor but the high-value ties that Magic puts on floating nodes
proc char::wireResistors {text} {
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^r\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "resistor with value '$value': [string trim $line]"
        }
        if {$value < 1e9} {
            incr count
        }
    }
    return $count
}

# Path of a cell's extracted netlist, checked against its parasitics: resistors where the sign-off
# configuration gives "rc" and none where it gives "c" or where the copy is the capacitance-only one
proc char::extracted {cell {copy ""}} {
    variable root
    variable config
    set parasitics [expr {$copy eq "c" ? "c" : [readParasitics $config $cell]}]
    set folder [expr {$copy eq "c" ? [file join $root build extracted c] : [file join $root build extracted]}]
    set path [file join $folder $cell.spice]
    set count [wireResistors [readText $path "extracted netlist of $cell"]]
    if {$parasitics eq "rc" && !$count} {
        error "$path holds no wire resistor, but $cell is extracted with parasitics \"rc\""
    }
    if {$parasitics eq "c" && $count} {
        error "$path holds $count wire resistors, but it is a capacitance-only netlist of $cell"
    }
    return $path
}
