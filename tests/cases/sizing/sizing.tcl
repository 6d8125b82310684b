# Sizing runner

source [file join [file dirname [file normalize [info script]]] .. .. .. char chain.tcl]

namespace eval sizing {
    variable root $::char::root
    variable build [file join $root build sizing]
    variable script [file normalize [info script]]
    variable label sizing

    # Devices of a schematic point: name, drain, gate, source, body, type and the width that sets it
    variable devices {
        tl_inv_1 {
            {xpu Y A PHI PHI pfet wp}
            {xpd Y A X VGND nfet wn}
            {xd1 Y Y PHI VGND nfet wd1}
            {xd2 X X PHIB VGND nfet wd2}
        }
        tl_nand2_1 {
            {xpa Y A PHI PHI pfet wp}
            {xpb Y B PHI PHI pfet wp}
            {xna Y A N1 VGND nfet wn}
            {xnb N1 B X VGND nfet wn}
            {xd1 Y Y PHI VGND nfet wd1}
            {xd2 X X PHIB VGND nfet wd2}
        }
    }
    variable widthNames {
        tl_inv_1 {wp wn wd1 wd2}
        tl_nand2_1 {wp wn wd1 wd2}
    }

    # Widths that a point does not set, by cell
    variable fixedWidths {}

    # Each schematic device has an unshared contacted diffusion of this length on both sides
    variable diffusion 0.29

    # Kit twins, and the Tolas ports that take the kit's supply and body ports
    variable twins {tl_inv_1 sky130_fd_sc_hd__inv_1 tl_nand2_1 sky130_fd_sc_hd__nand2_1}
    variable kitPorts {VPWR PHI VPB PHI VGND VGND VNB VGND}
    variable kitLibrary [file join sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

    # Chain of specification 6.3 and its measured stage
    variable fanouts {4 4 4 4 4}
    variable stage 3

    # Energy: input frequency, load, input edges, and the window of whole periods of A
    variable frequency 10e6
    variable load 10e-15
    variable vdd 1.8
    variable inputEdge 0.1e-9
    variable skipped 2
    variable periods 2
    variable energyStep 10e-12

    # Supplies of each netlist kind as PHI and PHIB sources, at fc = 4 fx
    variable clockSets {
        symmetric {"sin(1.35 0.45 FC)" "sin(0.45 -0.45 FC)"}
        unsymmetrical {"sin(1.59906 0.15 FC)" "sin(0.75 -0.75 FC)"}
    }
    variable kitSupplies {
        static {1.8 0}
    }

    # Columns of the probe runner's output that the table joins: 7.1 at 100 MHz and the 6.1 static rows
    variable probeColumns {sym_high_V sym_low_V unsym_high_V unsym_low_V static_high_V static_low_V}
}

# Give a cell's Tolas ports, inputs and output, refusing a cell with no sizing
proc sizing::ports {cell} {
    variable devices
    if {![dict exists $devices $cell]} {
        error "no sizing of $cell: cells are [join [dict keys $devices] {, }]"
    }
    return [chain::ports $cell]
}

# Split a width into its finger count and finger width: 6.96 is one finger, 4x1.74 four
proc sizing::fingers {width} {
    if {[regexp {^([0-9]+)x(.+)$} $width -> count each]} {
        if {[scan $count %d] < 1} {
            error "width '$width' has no fingers"
        }
    } else {
        set count 1
        set each $width
    }
    if {![liberty::finite $each] || $each <= 0} {
        error "width '$width' is no positive number"
    }
    return [list $count $each]
}

# Give a width's total over its fingers
proc sizing::total {width} {
    lassign [fingers $width] count each
    return [expr {$count * $each}]
}

# Write the schematic of a cell at the given widths, each finger with its own diffusion
proc sizing::schematic {cell widths} {
    variable devices
    variable diffusion
    variable fixedWidths
    lassign [ports $cell] ports
    if {[dict exists $fixedWidths $cell]} {
        set widths [dict merge [dict get $fixedWidths $cell] $widths]
    }
    set text "* $cell schematic, [join [lmap {name width} $widths {list $name=$width}]]\n"
    append text ".subckt $cell $ports\n"
    foreach device [dict get $devices $cell] {
        lassign $device name drain gate source body type widthName
        lassign [fingers [dict get $widths $widthName]] count each
        set area [format %.6g [expr {$each * $diffusion}]]
        set perimeter [format %.6g [expr {2 * $each + 2 * $diffusion}]]
        for {set finger 1} {$finger <= $count} {incr finger} {
            set instance [expr {$count == 1 ? $name : "${name}_$finger"}]
            append text "$instance $drain $gate $source $body sky130_fd_pr__${type}_01v8 w=$each l=0.15\
                ad=$area as=$area pd=$perimeter ps=$perimeter\n"
        }
    }
    append text ".ends\n"
    return $text
}

# Check that a netlist holds the cell with its Tolas ports, and return its text
proc sizing::extracted {cell path} {
    lassign [ports $cell] ports
    set text [char::readText $path "extracted netlist of $cell"]
    set found [string toupper [char::ports $path $cell]]
    if {$found ne $ports} {
        error "$path: $cell has ports $found, expected $ports"
    }
    return $text
}

# Give the subcircuit of a kit cell from the kit's SPICE library: {ports text}
proc sizing::kitCell {library name} {
    set text ""
    set ports ""
    foreach line [split [char::readText $library "kit SPICE library"] \n] {
        if {$ports eq "" && [regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> ports]} {
            set text $line\n
            continue
        }
        if {$text eq ""} {
            continue
        }
        append text $line\n
        if {[regexp -nocase {^\.ends} $line]} {
            return [list [string toupper $ports] $text]
        }
    }
    error "no subcircuit $name in $library"
}

# Wrap a cell's kit twin in a subcircuit of the cell's name and Tolas ports: the kit's VPWR and VPB go on PHI
# and its VGND and VNB on VGND, so the chain and energy decks take it as they take the cell
proc sizing::kit {cell} {
    variable twins
    variable kitPorts
    variable kitLibrary
    lassign [ports $cell] ports
    if {![dict exists $twins $cell]} {
        error "no kit twin of $cell"
    }
    set twin [dict get $twins $cell]
    lassign [kitCell [file join $::env(PDK_ROOT) $kitLibrary] $twin] twinPorts text
    set nets {}
    foreach port $twinPorts {
        if {[dict exists $kitPorts $port]} {
            lappend nets [dict get $kitPorts $port]
        } elseif {$port in $ports} {
            lappend nets $port
        } else {
            error "$twin port $port has no Tolas port of $cell"
        }
    }
    append text "\n* $twin with the Tolas ports of $cell\n"
    append text ".subckt $cell $ports\nxtwin $nets $twin\n.ends\n"
    return $text
}

# Parse a point from its words: CELL schematic CORNER WP WN WD1 WD2, CELL extracted CORNER ?NETLIST?
# or CELL kit CORNER
proc sizing::point {words} {
    variable root
    variable widthNames
    lassign $words cell kind corner
    ports $cell
    if {![dict exists $char::corners $corner]} {
        error "no corner '$corner': corners are [join [dict keys $char::corners] {, }]"
    }
    set point [dict create cell $cell kind $kind corner $corner]
    set rest [lrange $words 3 end]
    switch -- $kind {
        schematic {
            set names [dict get $widthNames $cell]
            if {[llength $rest] != [llength $names]} {
                error "a schematic point takes [llength $names] widths ([join $names]), not '$rest'"
            }
            foreach name $names width $rest {
                fingers $width
                dict set point widths $name $width
            }
        }
        extracted {
            if {[llength $rest] > 1} {
                error "an extracted point takes one netlist, not '$rest'"
            }
            set path [expr {[llength $rest] ? [lindex $rest 0] : [file join $root build extracted $cell.spice]}]
            dict set point netlist [file normalize $path]
        }
        kit {
            if {[llength $rest]} {
                error "a kit point takes no more words, not '$rest'"
            }
        }
        default {
            error "no netlist kind '$kind': kinds are schematic, extracted and kit"
        }
    }
    return $point
}

# Name a point's run folder
proc sizing::name {point} {
    variable root
    set name [dict get $point cell]-[dict get $point kind]
    switch -- [dict get $point kind] {
        schematic {
            append name -[join [dict values [dict get $point widths]] -]
        }
        extracted {
            set path [dict get $point netlist]
            if {$path ne [file join $root build extracted [dict get $point cell].spice]} {
                append name -[file rootname [file tail $path]]
            }
        }
    }
    return $name
}

# Give a point's run folder
proc sizing::folder {point} {
    variable build
    return [file join $build [dict get $point corner] [name $point]]
}

# Give the netlist text of a point
proc sizing::netlist {point} {
    set cell [dict get $point cell]
    switch -- [dict get $point kind] {
        schematic {return [schematic $cell [dict get $point widths]]}
        extracted {return [extracted $cell [dict get $point netlist]]}
        kit {return [kit $cell]}
    }
}

# Give the supply sets of a point: clock sets for Tolas netlists and the static 1.8 V for the kit
proc sizing::supplies {point} {
    variable clockSets
    variable kitSupplies
    return [expr {[dict get $point kind] eq "kit" ? $kitSupplies : $clockSets}]
}

# Give the energy window: {from to} in s
proc sizing::window {} {
    variable frequency
    variable skipped
    variable periods
    return [list [expr {$skipped / $frequency}] [expr {($skipped + $periods) / $frequency}]]
}

# Write the sources of a cell's inputs of specification section 4 at an input frequency: input k has period
# 2^k / fx and switches half a period after its start
proc sizing::inputSources {cell frequency} {
    variable vdd
    variable inputEdge
    lassign [ports $cell] ports inputs
    set period [expr {1.0 / $frequency}]
    set text ""
    foreach pin $inputs {
        set half [expr {$period / 2}]
        append text [format "v%s %s 0 pulse(0 %g %g %g %g %g %g)\n" [string tolower $pin] [string tolower $pin] \
            $vdd $half $inputEdge $inputEdge [expr {$half - $inputEdge}] $period]
        set period [expr {2 * $period}]
    }
    return $text
}

# Place one copy of a cell on each supply set, at fc = 4 fx, its output on y_SET with the load
proc sizing::supplyCopies {cell supplies frequency} {
    variable load
    lassign [ports $cell] ports inputs output
    set clock [format %g [expr {4 * $frequency}]]
    set text ""
    dict for {set sources} $supplies {
        lassign $sources phi phib
        append text "vphi_$set phi_$set 0 [string map [list FC $clock] $phi]\n"
        append text "vphib_$set phib_$set 0 [string map [list FC $clock] $phib]\n"
        set nets {}
        foreach port $ports {
            if {$port eq $output} {
                lappend nets y_$set
            } elseif {$port in {PHI PHIB}} {
                lappend nets [string tolower $port]_$set
            } else {
                lappend nets [string tolower $port]
            }
        }
        append text "x$set $nets $cell\n"
        append text "cload_$set y_$set 0 [format %g $load]\n"
    }
    return $text
}

# Begin a deck of one copy of a cell on each supply set, driven by the inputs of section 4, up to its control
# block
proc sizing::copiesDeck {title cell corner netlist supplies frequency} {
    set text "* $title\n"
    append text [char::header $corner]
    append text ".include $netlist\n"
    append text "vvgnd vgnd 0 0\n"
    append text [inputSources $cell $frequency]
    append text [supplyCopies $cell $supplies $frequency]
    append text ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09\n"
    append text ".control\nset num_threads=1\n"
    return $text
}

# Write the energy deck: one copy of the cell on each supply set, the inputs of specification section 4, 10 fF
# on the output, and the energy that the PHI and PHIB sources deliver over the window
proc sizing::energyDeck {cell corner netlist supplies} {
    variable frequency
    variable periods
    variable energyStep
    lassign [window] from to
    set text [copiesDeck "energy of $cell at $corner, written by tests/cases/sizing/sizing.tcl" $cell $corner \
        $netlist $supplies $frequency]
    append text [format "tran %g %.6e 0 %g\n" $energyStep $to $energyStep]
    set index 0
    dict for {set sources} $supplies {
        append text "let p_$set = -v(phi_$set) * i(vphi_$set) - v(phib_$set) * i(vphib_$set)\n"
        append text [format "meas tran e_%s integ p_%s from=%.6e to=%.6e\n" $set $set $from $to]
        append text [format "meas tran low_%s min v(y_%s) from=%.6e to=%.6e\n" $set $set $from $to]
        append text [format "meas tran high_%s max v(y_%s) from=%.6e to=%.6e\n" $set $set $from $to]
        append text [format "echo \"== energy %d run=%s periods=%d from=%.6e to=%.6e energy=\$&e_%s\
            low=\$&low_%s high=\$&high_%s\"\n" [incr index] $set $periods $from $to $set $set $set]
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Write a point's netlist and decks; return the make entries of its two decks
proc sizing::prepare {point} {
    variable fanouts
    set cell [dict get $point cell]
    set corner [dict get $point corner]
    set netlist [writeNetlist $point]
    lassign [chain::deck $corner [name $point] [chain::make $cell A $fanouts] $netlist] chainDeck
    return [writeDecks $point [dict create chain $chainDeck \
        energy [energyDeck $cell $corner $netlist [supplies $point]]]]
}

# Write a point's netlist into its run folder and give its path
proc sizing::writeNetlist {point} {
    set path [file join [folder $point] cell.spice]
    char::writeText $path [netlist $point]
    return $path
}

# Write a point's decks, each kind in a folder of its own, and return their make entries, which check each
# log with the runner's progress command
proc sizing::writeDecks {point decks {runner sizing}} {
    set script [set ${runner}::script]
    set count [dict size [supplies $point]]
    set entries {}
    dict for {kind text} $decks {
        set folder [file join [folder $point] $kind]
        char::writeText [file join $folder deck.sp] $text
        lappend entries $folder "tclsh $script progress $kind $folder [dict get $point cell] $count"
    }
    return $entries
}

# Pick the worst of a run -> delay dictionary: {run delay}, the first of equal delays
proc sizing::worst {runs} {
    set worst {}
    dict for {run delay} $runs {
        if {![llength $worst] || $delay > [lindex $worst 1]} {
            set worst [list $run $delay]
        }
    }
    if {![llength $worst]} {
        error "no runs to pick the worst of"
    }
    return $worst
}

# Read the measured stage of a cell's chain log over the runs of its 10 ns trains and of its own dense spacing,
# the densest candidate whose trains every stage passed: trains, those two as chain::trains gives them, dense,
# the dense label or nothing where every candidate swallowed, edges, its output edge (fall, rise) -> run -> delay
# in ps in train and edge order, and swallowed, train -> first edge -> the stage that swallowed, of every train
proc sizing::stageDelays {log cell {senses {}}} {
    variable fanouts
    variable stage
    set delays [chain::fitted [chain::spiceDelays $log [llength $fanouts] $senses [chain::trains]] [chain::trains]]

    # Refuse a swallowed 10 ns train, which takes its runs from the DC state with it
    set sparse [chain::label $chain::sparse]
    if {[dict exists $delays swallowed $sparse]} {
        error "$log: [chain::swallowedText [dict create $sparse [dict get $delays swallowed $sparse]]], and a\
            point must pass every edge of its 10 ns trains"
    }

    # Keep the 10 ns trains and those of the dense spacing
    set dense [dict get $delays dense]
    set trains [dict filter [chain::trains] script {label spacing} {expr {$label in [list $sparse $dense]}}]

    # Sort stage 3 by its output edge
    set edges {fall {} rise {}}
    foreach label [dict keys $trains] {
        for {set index 1} {$index <= $chain::trainEdges} {incr index} {
            foreach input {rise fall} {
                set output [chain::stageEdge $input [expr {$stage + 1}] $senses]
                dict set edges $output $label/$index [expr {1e3 * [dict get $delays stages $input $label/$index $stage]}]
            }
        }
    }
    return [dict create trains $trains dense $dense edges $edges swallowed [dict get $delays swallowed]]
}

# Read a chain log's measured stage with its worst fall and rise over its runs
proc sizing::chainFigures {log cell {senses {}}} {
    set figures [stageDelays $log $cell $senses]
    foreach edge {fall rise} {
        lassign [worst [dict get $figures edges $edge]] run delay
        dict set figures $edge $delay
        dict set figures ${edge}Run $run
    }
    return $figures
}

# Describe a chain's worst figures, dense spacing and swallowed trains in words
proc sizing::chainText {figures} {
    variable stage
    set dense [dict get $figures dense]
    set text [format "stage %d worst fall %.0f ps (%s), worst rise %.0f ps (%s), %s" $stage [dict get $figures fall] \
        [dict get $figures fallRun] [dict get $figures rise] [dict get $figures riseRun] \
        [expr {$dense eq "" ? "no dense spacing" : "dense spacing $dense"}]]
    set lost [chain::swallowedText [dict get $figures swallowed]]
    return [expr {$lost eq "" ? $text : "$text, $lost"}]
}

# Read an energy log: supply set -> energy per period of A in fJ, and the least and greatest output in V
proc sizing::energies {log count} {
    variable periods
    lassign [window] from to
    set energies {}
    foreach record [char::records $log energy $count] {
        if {[dict get $record periods] != $periods || abs([dict get $record from] - $from) > 1e-12
                || abs([dict get $record to] - $to) > 1e-12} {
            error [format "%s: energy %d is over %g periods from %g to %g s, expected %d from %g to %g s" $log \
                [dict get $record index] [dict get $record periods] [dict get $record from] [dict get $record to] \
                $periods $from $to]
        }
        dict set energies [dict get $record run] [dict create energy [expr {1e15 * [dict get $record energy] / $periods}] \
            low [dict get $record low] high [dict get $record high]]
    }
    return $energies
}

# Sum the worst fall and rise and give their imbalance in percent
proc sizing::balance {fall rise} {
    return [list [expr {$fall + $rise}] [expr {100.0 * abs($rise - $fall) / min($rise, $fall)}]]
}

# Read a point's figures from its run folder
proc sizing::measure {point} {
    set folder [folder $point]
    set figures [chainFigures [file join $folder chain ngspice.log] [dict get $point cell]]
    lassign [balance [dict get $figures fall] [dict get $figures rise]] sum imbalance
    set energies [energies [file join $folder energy ngspice.log] [dict size [supplies $point]]]
    return [dict merge $point $figures [dict create sum $sum imbalance $imbalance energies $energies]]
}

# Describe a point's netlist in a few words
proc sizing::netlistText {result} {
    switch -- [dict get $result kind] {
        schematic {
            return "schematic [join [lmap {name width} [dict get $result widths] {list $name=$width}]]"
        }
        extracted {
            return "extracted [dict get $result netlist]"
        }
        kit {
            variable twins
            return "kit [dict get $twins [dict get $result cell]], timed at 1.2 V in the Tolas chain\
                (the kit's own Liberty times at 0.9 V)"
        }
    }
}

# Describe energies and the swings of an output in words
proc sizing::energyText {energies {output Y}} {
    set parts {}
    dict for {set figures} $energies {
        lappend parts [format "%s %.2f fJ (%s %.2f to %.2f V)" $set [dict get $figures energy] $output \
            [dict get $figures low] [dict get $figures high]]
    }
    return [join $parts {, }]
}

# Format one point's row
proc sizing::row {result} {
    set runs [lmap {run delay} [dict get $result edges fall] {format "%s %.0f" $run $delay}]
    set line "sizing: [dict get $result cell] [dict get $result corner], [netlistText $result]:"
    append line " stage 3 fall ([join $runs {, }]) ps,"
    set runs [lmap {run delay} [dict get $result edges rise] {format "%s %.0f" $run $delay}]
    append line " rise ([join $runs {, }]) ps,"
    set lost [chain::swallowedText [dict get $result swallowed]]
    if {$lost ne ""} {
        append line " $lost,"
    }
    append line [format " worst fall %.0f ps (%s), worst rise %.0f ps (%s), sum %.0f ps, imbalance %.0f%%," \
        [dict get $result fall] [dict get $result fallRun] [dict get $result rise] [dict get $result riseRun] \
        [dict get $result sum] [dict get $result imbalance]]
    set output [lindex [ports [dict get $result cell]] 2]
    append line " energy per period of A [energyText [dict get $result energies] $output]"
    return $line
}

# Read a probe runner's output: {cell kind corner rows}, each row a column -> value dictionary
proc sizing::probeRows {path} {
    set lines [split [string trim [char::readText $path "probe output"]] \n]
    if {![regexp {^probe: (\S+) (\S+) at (\S+),} [lindex $lines 0] -> cell kind corner]} {
        error "$path: no 'probe: CELL KIND at CORNER' line first"
    }
    set header {}
    set rows {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {![string match |* $line] || ![llength $fields]} {
            error "$path: unparsed line '$line'"
        }
        if {![llength $header]} {
            foreach name {wp wn wd} {
                if {$name ni $fields} {
                    error "$path: no column $name"
                }
            }
            set header $fields
            continue
        }
        if {[string match ---* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: [llength $fields] columns in '$line', expected [llength $header]"
        }
        set row {}
        foreach name $header value $fields {
            if {![liberty::finite $value]} {
                error "$path: $name is '$value', which is no number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: no probe rows"
    }
    return [list $cell $kind $corner $rows]
}

# Give the D1 width that a cell's probe schematic holds
proc sizing::probeD1 {cell} {
    variable root
    set path [file join $root tests cases ${cell}_probe_schematic.spice]
    if {![regexp -line {^\.param\s.*\mw1=([0-9.]+)} [char::readText $path "probe schematic"] -> width]} {
        error "no w1 in $path"
    }
    return $width
}

# Find the probe row of a schematic point: its 7.1 and 6.1 figures, or nothing. The probe draws every device
# as one finger, so a point with fingers takes nothing.
proc sizing::probeFigures {result probes} {
    variable probeColumns
    if {[dict get $result kind] ne "schematic"} {
        return {}
    }
    set widths [dict get $result widths]
    foreach width [dict values $widths] {
        if {[lindex [fingers $width] 0] != 1} {
            return {}
        }
    }
    foreach probe $probes {
        lassign $probe cell kind corner rows
        if {$cell ne [dict get $result cell] || $kind ne "schematic" || $corner ne [dict get $result corner]
                || abs([dict get $widths wd1] - [probeD1 $cell]) > 1e-6} {
            continue
        }
        foreach row $rows {
            set match 1
            foreach {column name} {wp wp wn wn wd wd2} {
                if {abs([dict get $row $column] - [dict get $widths $name]) > 1e-6} {
                    set match 0
                }
            }
            if {$match} {
                return [dict filter $row script {column value} {expr {$column in $probeColumns}}]
            }
        }
    }
    return {}
}

# Give an edge's delays in ps train by train, runs 1 to 5 in turn
proc sizing::runFigures {trains delays} {
    set parts {}
    foreach label [dict keys $trains] {
        set figures {}
        for {set index 1} {$index <= $chain::trainEdges} {incr index} {
            lappend figures [format %.0f [dict get $delays $label/$index]]
        }
        lappend parts "$label [join $figures { / }]"
    }
    return [join $parts {, }]
}

# Tabulate points in Markdown, with the probe's figures where a probe row matches
proc sizing::table {results {probes {}}} {
    variable clockSets
    variable kitSupplies
    variable probeColumns
    variable twins
    set sets [concat [dict keys $clockSets] [dict keys $kitSupplies]]
    set text "| cell | netlist | corner | wp | wn | wd1 | wd2 | fall, runs 1 / 2 / 3 / 4 / 5 of each train (ps) |\
        rise, runs 1 / 2 / 3 / 4 / 5 of each train (ps) | worst fall (ps) | worst rise (ps) | sum (ps) |\
        imbalance (%) |"
    foreach set $sets {
        append text " E $set (fJ) |"
    }
    set joined [expr {[llength $probes] > 0}]
    if {$joined} {
        append text " [join $probeColumns { | }] |"
    }
    append text "\n|[string repeat ---| [expr {13 + [llength $sets] + ($joined ? [llength $probeColumns] : 0)}]]\n"
    foreach result $results {
        set kind [dict get $result kind]
        set widths [expr {$kind eq "schematic" ? [dict values [dict get $result widths]] : {- - - -}}]
        set netlist [expr {$kind eq "kit" ? "kit [dict get $twins [dict get $result cell]]" : $kind}]
        if {$kind eq "extracted"} {
            set netlist "extracted [file tail [dict get $result netlist]]"
        }
        lassign [lmap edge {fall rise} {runFigures [dict get $result trains] [dict get $result edges $edge]}] fall rise
        append text "| [dict get $result cell] | $netlist | [dict get $result corner] | [join $widths { | }] | $fall |\
            $rise | [format "%.0f | %.0f | %.0f | %.0f" [dict get $result fall] [dict get $result rise] \
            [dict get $result sum] [dict get $result imbalance]] |"
        foreach set $sets {
            if {[dict exists $result energies $set]} {
                append text [format " %.2f |" [dict get $result energies $set energy]]
            } else {
                append text " - |"
            }
        }
        if {$joined} {
            set figures [probeFigures $result $probes]
            foreach column $probeColumns {
                if {[dict exists $figures $column]} {
                    append text [format " %.3f |" [dict get $figures $column]]
                } else {
                    append text " - |"
                }
            }
        }
        append text \n
    }
    return $text
}

# Write every point's decks, run them with a number of parallel jobs, and read the figures. The runner is the
# namespace whose prepare and measure procs, script and label serve the points.
proc sizing::run {points jobs {runner sizing}} {
    variable build
    set decks {}
    foreach point $points {
        lappend decks {*}[${runner}::prepare $point]
    }
    set makefile [file join $build decks-[pid].mk]
    set script [file join tests cases sizing [file tail [set ${runner}::script]]]
    set count [char::writeMakefile $makefile "Sizing decks, written by $script" $decks]
    puts "[set ${runner}::label]: [llength $points] points, $count ngspice runs on $jobs jobs"

    # Name the makefile by process, so that two runs in one build folder keep apart, and remove it after the run
    set failed [catch {exec make -f $makefile -j $jobs >@ stdout 2>@ stderr} message]
    file delete $makefile
    if {$failed} {
        error "ngspice runs failed: $message"
    }
    return [lmap point $points {${runner}::measure $point}]
}

# Print one deck's figures as make finishes it
proc sizing::progress {kind folder cell count} {
    set log [file join $folder ngspice.log]
    if {$kind eq "chain"} {
        puts "sizing: $folder, [chainText [chainFigures $log $cell]]"
    } else {
        set energies [energies $log $count]
        puts "sizing: $folder, energy per period of A [energyText $energies]"
    }
}

# Read a runner's command line: -jobs, -read, the runner's own option that takes a word, and the points, or a
# progress call from its makefile, which is run here. Exit with the usage on anything else. Give
# {jobs readOnly values points}, values being the words given to the runner's option.
proc sizing::commandLine {runner arguments usage option} {
    set label [set ${runner}::label]
    if {[lindex $arguments 0] eq "progress"} {
        if {[catch {${runner}::progress {*}[lrange $arguments 1 end]} message]} {
            puts stderr "$label: $message"
            exit 1
        }
        exit 0
    }
    set jobs 1
    set readOnly 0
    set values {}
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        set next [lindex $arguments $index+1]
        if {$word eq "-jobs" && [string is integer -strict $next] && $next > 0} {
            set jobs [lindex $arguments [incr index]]
        } elseif {$word eq "-read"} {
            set readOnly 1
        } elseif {$word eq $option && $index + 1 < [llength $arguments]} {
            lappend values [lindex $arguments [incr index]]
        } elseif {[string match -* $word]} {
            puts stderr $usage
            exit 2
        } else {
            lappend words $word
        }
    }
    if {![llength $words]} {
        puts stderr $usage
        exit 2
    }
    return [list $jobs $readOnly $values $words]
}

# Run a runner's points, or with readOnly read the run folders of an earlier run
proc sizing::results {runner points jobs readOnly} {
    if {$readOnly} {
        return [lmap point $points {${runner}::measure $point}]
    }
    return [run $points $jobs $runner]
}

if {[info exists argv0] && [file normalize $argv0] eq $sizing::script} {
    set usage "usage: tclsh tests/cases/sizing/sizing.tcl ?-jobs N? ?-read? ?-probe PROBE_OUTPUT?... POINT...\n\
        POINT is one word of \"CELL schematic CORNER WP WN WD1 WD2\", \"CELL extracted CORNER ?NETLIST?\"\
        or \"CELL kit CORNER\", a width N fingers as NxW. -read reads the run folders of an earlier run."
    lassign [sizing::commandLine sizing $argv $usage -probe] jobs readOnly probeFiles words
    if {[catch {
        set start [clock milliseconds]
        set points [lmap word $words {sizing::point $word}]
        set probes [lmap path $probeFiles {sizing::probeRows $path}]
        set results [sizing::results sizing $points $jobs $readOnly]
        foreach result $results {
            puts [sizing::row $result]
        }
        puts ""
        puts -nonewline [sizing::table $results $probes]
        puts ""
        puts [format "sizing: %d points in %.0f s. Stage 3 of the 6.3 chain is timed at 1.2 V on every netlist,\
            the kit twins included (the kit's own Liberty times at 0.9 V), over every run of its 10 ns and dense\
            trains. The energy is delivered by PHI and PHIB, or by the kit's VPWR and VPB at a static 1.8 V, per\
            period of A over %.0f to %.0f ns (one period of B for tl_nand2_1)." \
            [llength $results] [expr {([clock milliseconds] - $start) / 1000.0}] \
            {*}[lmap time [sizing::window] {expr {$time * 1e9}}]]
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
