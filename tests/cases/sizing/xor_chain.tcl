# XOR2 sizing runner

source [file join [file dirname [file normalize [info script]]] sizing.tcl]
source [file join $sizing::root benches gen.tcl]

namespace eval xorchain {
    variable script [file normalize [info script]]
    variable label xor
    variable cell tl_xor2_1

    # Deck groups a run writes, all of them unless the command line picks some
    variable groups {chain energy swing static}
    variable picked {chain energy swing static}

    # Chain cases: the switching pin and the level of the held pin. A held 0 passes the switching pin, so every
    # stage moves the same way; a held 1 inverts it.
    variable cases {
        a_b0 {A {B 0}}
        a_b1 {A {B 1}}
        b_a0 {B {A 0}}
        b_a1 {B {A 1}}
    }

    # Largest time step of the swing and static decks
    variable maxStep 5e-12

    # Swing of specification 7.1: input frequency and the input levels sampled
    variable swingFrequency 100e6
    variable swingLevels {4 5 6 7}

    # Load of the static deck's level runs, which come from the static bench's writer
    variable staticLoad tl_inv_1
}

# Add the cell to the sizing runner's tables. The NOR2 stage drives N through its inner node X1, and the AOI21
# stage drives X through X2. Both D1 stay at 0.42 um.
dict set sizing::devices $xorchain::cell {
    {xpa1 P1 A PHI PHI pfet nor_wp}
    {xpb1 N B P1 PHI pfet nor_wp}
    {xna1 N A X1 VGND nfet nor_wn}
    {xnb1 N B X1 VGND nfet nor_wn}
    {xd11 N N PHI VGND nfet d1}
    {xd21 X1 X1 PHIB VGND nfet nor_wd2}
    {xpa2 P2 A PHI PHI pfet aoi_wp}
    {xpb2 P2 B PHI PHI pfet aoi_wp}
    {xpn2 X N P2 PHI pfet aoi_wpn}
    {xna2 X A N2 VGND nfet aoi_wn}
    {xnb2 N2 B X2 VGND nfet aoi_wn}
    {xnn2 X N X2 VGND nfet aoi_wnn}
    {xd12 X X PHI VGND nfet d1}
    {xd22 X2 X2 PHIB VGND nfet aoi_wd2}
}
dict set sizing::widthNames $xorchain::cell {nor_wp nor_wn nor_wd2 aoi_wp aoi_wpn aoi_wn aoi_wnn aoi_wd2}
dict set sizing::fixedWidths $xorchain::cell {d1 0.42}
dict set sizing::twins $xorchain::cell sky130_fd_sc_hd__xor2_1

# Evaluate X for the input values of a vector
proc xorchain::function {a b} {
    variable cell
    return [char::evaluate [lindex [dict get $char::cells $cell] 1] [dict create A $a B $b]]
}

# Parse a point: schematic CORNER and the eight widths, extracted CORNER ?NETLIST?, or kit CORNER
proc xorchain::point {words} {
    variable cell
    return [sizing::point [linsert $words 0 $cell]]
}

# Describe the chain of a case: five copies at fanout 4, the held pin at its level on every copy
proc xorchain::chain {case} {
    variable cell
    variable cases
    lassign [dict get $cases $case] pin state
    return [chain::make $cell $pin $sizing::fanouts [list $state]]
}

# Give the time of the last PHI crest of an input level, each level holding two crests
proc xorchain::crest {frequency level} {
    set clock [expr {4 * $frequency}]
    return [expr {($level + 1) / (2.0 * $frequency) - 0.75 / $clock}]
}

# Give the input values of a level: A has period Ts, B 2 Ts, and each level lasts Ts/2
proc xorchain::levelInputs {level} {
    return [list [expr {$level % 2}] [expr {($level / 2) % 2}]]
}

# Write the swing deck of 7.1: both clock sets at 100 MHz, the output sampled at the last PHI crest of
# input levels 4 to 7
proc xorchain::swingDeck {corner netlist} {
    variable cell
    variable swingFrequency
    variable swingLevels
    variable maxStep
    set stop [expr {([lindex $swingLevels end] + 1) / (2.0 * $swingFrequency)}]
    set text [sizing::copiesDeck "swing of $cell at $corner, written by tests/cases/sizing/xor_chain.tcl" $cell \
        $corner $netlist $sizing::clockSets $swingFrequency]
    append text [format "tran %g %.6e 0 %g\n" $maxStep $stop $maxStep]
    set index 0
    foreach set [dict keys $sizing::clockSets] {
        foreach level $swingLevels {
            lassign [levelInputs $level] a b
            set at [format %.6e [crest $swingFrequency $level]]
            append text "meas tran s_${set}_$level find v(y_$set) at=$at\n"
            append text "echo \"== sample [incr index] run=$set level=$level a=$a b=$b expected=[function $a $b]\
                at=$at value=\$&s_${set}_$level\"\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Write the static deck of 6.1 from the static bench's level runs of the cell, and echo its greatest low and
# least high as one record
proc xorchain::staticDeck {corner netlist loadNetlist} {
    variable cell
    variable maxStep
    set functions [dict get $char::cells $cell]
    lassign [bench::pins $cell [file join $sizing::root cells $cell $cell.spice] $functions] ports inputs outputs
    set figures [bench::figures [file join $sizing::root signoff tolas.limits.toml] static]
    lassign [bench::levelRuns $cell $ports $inputs $outputs $functions $figures] lines control
    set name [bench::prefix $cell]
    set stop [expr {$bench::edgeStart + 2 * $bench::edgeTime + $bench::hold}]

    set text "* static levels of $cell at $corner, written by tests/cases/sizing/xor_chain.tcl\n"
    append text [char::header $corner]
    append text ".include $netlist\n.include $loadNetlist\n"
    append text "vphi phi 0 [dict get $char::corners $corner vdd]\nvphib phib 0 0\nvvgnd vgnd 0 0\n"
    append text $lines
    append text ".control\nset num_threads=1\n"
    append text [format "tran %g %.6e 0 %g\n" $maxStep $stop $maxStep]
    append text $control
    append text "echo \"== level 1 low=\$&${name}_low high=\$&${name}_high\"\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# List a point's decks from the picked groups: the four chains and energy, and for a Tolas netlist the swing
# and static decks
proc xorchain::deckKinds {point} {
    variable cases
    variable picked
    set kinds {}
    foreach group $picked {
        if {$group eq "chain"} {
            lappend kinds {*}[lmap case [dict keys $cases] {string cat chain_ $case}]
        } elseif {$group eq "energy" || [dict get $point kind] ne "kit"} {
            lappend kinds $group
        }
    }
    return $kinds
}

# Check a comma-separated list of deck groups, and give the groups in their usual order
proc xorchain::pick {text} {
    variable groups
    set words [split $text ,]
    foreach word $words {
        if {$word ni $groups} {
            error "no deck group '$word': groups are [join $groups {, }]"
        }
    }
    return [lmap group $groups {
        if {$group ni $words} {
            continue
        }
        set group
    }]
}

# Write a point's netlist and decks; return the make entries of its decks
proc xorchain::prepare {point} {
    variable cell
    variable staticLoad
    set corner [dict get $point corner]
    set netlist [sizing::writeNetlist $point]
    set decks {}
    foreach kind [deckKinds $point] {
        switch -glob -- $kind {
            chain_* {
                lassign [chain::deck $corner [sizing::name $point]/$kind [chain [string range $kind 6 end]] \
                    $netlist] text
            }
            energy {set text [sizing::energyDeck $cell $corner $netlist [sizing::supplies $point]]}
            swing {set text [swingDeck $corner $netlist]}
            static {
                set loadNetlist [file join $sizing::root build extracted $staticLoad.spice]
                char::readText $loadNetlist "extracted netlist of $staticLoad"
                set text [staticDeck $corner $netlist $loadNetlist]
            }
        }
        dict set decks $kind $text
    }
    return [sizing::writeDecks $point $decks xorchain]
}

# Check a record's expected output against the function, and keep the worse level of its output: the least
# while X is 1 and the greatest while X is 0
proc xorchain::keepWorse {levels log kind record a b} {
    set expected [function $a $b]
    if {[dict get $record expected] != $expected} {
        error "$log: $kind [dict get $record index] expects [dict get $record expected], the function gives $expected"
    }
    set key [expr {$expected ? "high" : "low"}]
    set value [dict get $record value]
    if {[dict exists $levels $key]} {
        set value [expr {$expected ? min([dict get $levels $key], $value) : max([dict get $levels $key], $value)}]
    }
    dict set levels $key $value
    return $levels
}

# Fail on a pair of levels short of its high or its low
proc xorchain::bothLevels {log levels what} {
    foreach key {high low} {
        if {![dict exists $levels $key]} {
            error "$log: no $key sample of $what"
        }
    }
}

# Read a swing log: clock set -> high (least sample while X is 1) and low (greatest while X is 0)
proc xorchain::swing {log} {
    variable swingLevels
    set count [expr {[dict size $sizing::clockSets] * [llength $swingLevels]}]
    set levels [dict map {set sources} $sizing::clockSets {list}]
    foreach record [char::records $log sample $count] {
        set set [dict get $record run]
        if {![dict exists $levels $set]} {
            error "$log: sample [dict get $record index] is of no clock set '$set'"
        }
        dict set levels $set [keepWorse [dict get $levels $set] $log sample $record [dict get $record a] \
            [dict get $record b]]
    }
    dict for {set pair} $levels {
        bothLevels $log $pair "the $set set"
    }
    return $levels
}

# Read a static log: the least output that should be 1 and the greatest that should be 0
proc xorchain::static {log} {
    set record [lindex [char::records $log level 1] 0]
    foreach key {high low} {
        if {![dict exists $record $key]} {
            error "$log: no $key level"
        }
    }
    return [dict create high [dict get $record high] low [dict get $record low]]
}

# Give the margins of a pair of levels against 6.1: high less 1.62 V and 0.72 V less low
proc xorchain::margins {levels} {
    return [list [expr {[dict get $levels high] - $char::high}] [expr {$char::low - [dict get $levels low]}]]
}

# Read a point's figures from the run folders of its picked decks
proc xorchain::measure {point} {
    variable cases
    variable cell
    set folder [sizing::folder $point]
    set result $point
    set kinds [deckKinds $point]
    foreach case [dict keys $cases] {
        if {"chain_$case" in $kinds} {
            dict set result chains $case [sizing::chainFigures [file join $folder chain_$case ngspice.log] $cell \
                [dict get [chain $case] senses]]
        }
    }
    if {"energy" in $kinds} {
        dict set result energies [sizing::energies [file join $folder energy ngspice.log] \
            [dict size [sizing::supplies $point]]]
    }
    if {"swing" in $kinds} {
        dict set result swing [swing [file join $folder swing ngspice.log]]
    }
    if {"static" in $kinds} {
        dict set result static [static [file join $folder static ngspice.log]]
    }
    return $result
}

# Give the 7.1 margins over both clock sets: the least high less 1.62 V and 0.72 V less the greatest low
proc xorchain::swingMargins {swing} {
    set highs {}
    set lows {}
    dict for {set levels} $swing {
        lassign [margins $levels] high low
        lappend highs $high
        lappend lows $low
    }
    return [list [tcl::mathfunc::min {*}$highs] [tcl::mathfunc::min {*}$lows]]
}

# Format one point's report line
proc xorchain::row {result} {
    set parts {}
    if {[dict exists $result chains]} {
        dict for {case figures} [dict get $result chains] {
            lappend parts "$case [sizing::chainText $figures]"
        }
    }
    if {[dict exists $result energies]} {
        lappend parts "energy per period of A [sizing::energyText [dict get $result energies] X]"
    }
    if {[dict exists $result swing]} {
        dict for {set levels} [dict get $result swing] {
            lappend parts [format "7.1 %s high %.3f V, low %.3f V" $set [dict get $levels high] [dict get $levels low]]
        }
    }
    if {[dict exists $result static]} {
        lappend parts [format "6.1 high %.3f V, low %.3f V" [dict get $result static high] [dict get $result static low]]
    }
    return "xor: [dict get $result corner], [sizing::netlistText $result]: [join $parts {; }]"
}

# Tabulate points in Markdown
proc xorchain::table {results} {
    variable cell
    variable cases
    set widthNames [dict get $sizing::widthNames $cell]
    set sets [concat [dict keys $sizing::clockSets] [dict keys $sizing::kitSupplies]]
    set header [list netlist corner {*}$widthNames]
    foreach case [dict keys $cases] {
        lappend header "$case fall / rise (ps, worst run)"
    }
    lappend header "worst sum (ps)" "7.1 sym high / low (V)" "7.1 unsym high / low (V)" "7.1 margin high / low (V)" \
        "6.1 high / low (V)"
    foreach set $sets {
        lappend header "E $set (fJ)"
    }
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach result $results {
        set kind [dict get $result kind]
        set cells [list [expr {$kind eq "extracted" ? "extracted [file tail [dict get $result netlist]]" : $kind}] \
            [dict get $result corner]]
        if {$kind eq "schematic"} {
            lappend cells {*}[dict values [dict get $result widths]]
        } else {
            lappend cells {*}[lrepeat [llength $widthNames] -]
        }
        if {[dict exists $result chains]} {
            set falls {}
            set rises {}
            dict for {case figures} [dict get $result chains] {
                set lost [chain::swallowedText [dict get $figures swallowed]]
                lappend cells [format "%.0f (%s) / %.0f (%s)%s" [dict get $figures fall] [dict get $figures fallRun] \
                    [dict get $figures rise] [dict get $figures riseRun] [expr {$lost eq "" ? "" : ", $lost"}]]
                lappend falls [dict get $figures fall]
                lappend rises [dict get $figures rise]
            }
            lappend cells [format %.0f [expr {[tcl::mathfunc::max {*}$falls] + [tcl::mathfunc::max {*}$rises]}]]
        } else {
            lappend cells {*}[lrepeat [expr {[dict size $cases] + 1}] -]
        }
        if {[dict exists $result swing]} {
            foreach set [dict keys $sizing::clockSets] {
                lappend cells [format "%.3f / %.3f" [dict get $result swing $set high] [dict get $result swing $set low]]
            }
            lappend cells [format "%.3f / %.3f" {*}[swingMargins [dict get $result swing]]]
        } else {
            lappend cells - - -
        }
        if {[dict exists $result static]} {
            lappend cells [format "%.3f / %.3f" [dict get $result static high] [dict get $result static low]]
        } else {
            lappend cells -
        }
        foreach set $sets {
            if {[dict exists $result energies $set]} {
                lappend cells [format %.2f [dict get $result energies $set energy]]
            } else {
                lappend cells -
            }
        }
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

# Check one deck's output as make finishes it, and print its figures
proc xorchain::progress {kind folder cell count} {
    set log [file join $folder ngspice.log]
    switch -glob -- $kind {
        chain_* {
            set senses [dict get [chain [string range $kind 6 end]] senses]
            puts "xor: $folder, [sizing::chainText [sizing::chainFigures $log $cell $senses]]"
        }
        energy {
            puts "xor: $folder, energy per period of A [sizing::energyText [sizing::energies $log $count] X]"
        }
        swing {
            set parts [lmap {set levels} [swing $log] {format "%s high %.3f V, low %.3f V" $set \
                [dict get $levels high] [dict get $levels low]}]
            puts "xor: $folder, 7.1 [join $parts {, }]"
        }
        static {
            set levels [static $log]
            puts [format "xor: %s, 6.1 high %.3f V, low %.3f V" $folder [dict get $levels high] [dict get $levels low]]
        }
        default {
            error "no deck kind '$kind'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq $xorchain::script} {
    set usage "usage: tclsh tests/cases/sizing/xor_chain.tcl ?-jobs N? ?-decks GROUP,...? ?-read? POINT...\n\
        POINT is one word of \"schematic CORNER NOR_WP NOR_WN NOR_WD2 AOI_WP AOI_WPN AOI_WN AOI_WNN AOI_WD2\",\
        \"extracted CORNER ?NETLIST?\" or \"kit CORNER\", a width of N fingers as NxW. GROUP is chain, energy,\
        swing or static, all four by default. -read reads the run folders of an earlier run."
    lassign [sizing::commandLine xorchain $argv $usage -decks] jobs readOnly deckWords words
    if {[catch {
        set start [clock milliseconds]
        if {[llength $deckWords]} {
            set xorchain::picked [xorchain::pick [lindex $deckWords end]]
        }
        set points [lmap word $words {xorchain::point $word}]
        set results [sizing::results xorchain $points $jobs $readOnly]
        foreach result $results {
            puts [xorchain::row $result]
        }
        puts ""
        puts -nonewline [xorchain::table $results]
        puts ""
        puts [format "xor: %d points in %.0f s. Stage 3 of each fanout-4 chain is timed at 1.2 V, the kit twin\
            included, over every run of its 10 ns and dense trains. Energy is per period of A over %.0f to %.0f ns,\
            7.1 at %.0f MHz and 6.1 with four %s loads." \
            [llength $results] [expr {([clock milliseconds] - $start) / 1000.0}] \
            {*}[lmap time [sizing::window] {expr {$time * 1e9}}] [expr {$xorchain::swingFrequency / 1e6}] \
            $xorchain::staticLoad]
    } message]} {
        puts stderr "xor: $message"
        exit 1
    }
}
