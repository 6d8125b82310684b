# Static bench writer tests

package require tcltest 2.5
tcltest::configure -verbose {body pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches gen.tcl]
set cases [file join $root tests cases bench]
set cellFolder [file join $cases cells]
set scratch [tcltest::makeDirectory bench-scratch]
set runs 0

set nand2 {tl_nand2_1 {Y !(A&B)}}
set inv {tl_inv_1 {Y !A}}

# Case helpers

# Write the bench from the case schematics and a case limits file
proc deck {cells {delayCells {}} {limits limits.toml}} {
    return [bench::staticDeck $cells $delayCells $::cellFolder [file join $::cases $limits]]
}

# List the measures that a low or high figure folds, in the writer's order
proc folded {text name level} {
    if {![regexp -line "^let ${name}_$level = (.*)$" $text -> expression]} {
        error "no let line for ${name}_$level"
    }
    return [regexp -all -inline {\ml_\w+} $expression]
}

# Give a list of names values from base in steps
proc ramp {names base step} {
    set values {}
    set index 0
    foreach name $names {
        dict set values $name [expr {$base + $index * $step}]
        incr index
    }
    return $values
}

proc level {bit} {
    return [expr {$bit ? 1.62 : 0.72}]
}

# Run a deck in ngspice in a folder of its own, and return what it prints
proc ngspiceOutput {deck} {
    set folder [file join $::scratch run[incr ::runs]]
    char::writeText [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        return [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
}

# Give the figures that an ngspice output echoes, to three decimals or as printed
proc echoed {output {raw 0}} {
    set figures {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        if {!$raw} {
            set value [format %.3f $value]
        }
        dict set figures $name $value
    }
    return $figures
}

# Run the deck's control lines without its transient and measures, on chain nodes driven by ideal sources
# that cross 1.2 V five times or as counts says (node -> crossings), with each measure set by hand; return
# what ngspice prints
proc controlOutput {text values {counts {}}} {
    set deck "* bench figures\nv1 a 0 1\nr1 a 0 1\n"
    foreach {- node} [regexp -all -line -inline {^let above = v\((\w+)\) gt } $text] {
        set crossings [expr {[dict exists $counts $node] ? [dict get $counts $node] : 5}]
        set points {0 0}
        for {set index 1} {$index <= $crossings} {incr index} {
            set from [expr {$index % 2 ? 0 : 1.8}]
            lappend points ${index}n $from $index.1n [expr {1.8 - $from}]
        }
        append deck "v$node $node 0 pwl($points)\n"
    }
    append deck ".control\nset num_threads=1\ntran 10p 8n\n"
    dict for {name value} $values {
        append deck "let $name = $value\n"
    }
    foreach line [split $text \n] {
        if {[regexp {^(let|echo|if|else|end)\M} $line]} {
            append deck $line\n
        }
    }
    append deck ".endc\n.end\n"
    return [ngspiceOutput $deck]
}

# Give the figures that the deck's control lines echo on those nodes
proc figures {text values {counts {}}} {
    return [echoed [controlOutput $text $values $counts]]
}

# Run a whole deck on behavioural cells, which the level runs' tl_inv_1 loads need too, and return what
# ngspice prints
proc simulateOutput {text {models behavioral}} {
    set lines [split $text \n]
    foreach model [lsort [glob -directory [file join $::cases $models] *.spice]] {
        set lines [linsert $lines 1 ".include $model"]
    }
    return [ngspiceOutput [join $lines \n]]
}

# Settled level runs of tl_inv_1, for decks whose delays are set by hand
set levels {l_inv_1_0_1_y 0.5 l_inv_1_1_0_y 1.7}

# Runs of each edge of tl_inv_1: from the settled state, a spacing after the opposite edge at 10 ns and
# at the dense spacing of bench::trains, and the fifth edge of both trains
set dense [lindex [dict keys $bench::trains] 1]
set runNames [list dc 10ns $dense 10ns_fifth ${dense}_fifth]

# Set the ten delays of tl_inv_1 in ps, each edge's in the order of runNames
proc delays {rises falls} {
    set values $::levels
    foreach edge {rise fall} list [list $rises $falls] {
        foreach run $::runNames value $list {
            dict set values d_inv_1_${edge}_$run ${value}e-12
        }
    }
    return $values
}

# Run the test body with other trains of the 6.3 chain, and restore them after it
proc withTrains {trains body} {
    set saved $bench::trains
    set bench::trains $trains
    try {
        uplevel 1 $body
    } finally {
        set bench::trains $saved
    }
}

# Stage and load counts of one 6.3 chain of a one-input cell: the instances, those that are not the
# cell, the instances on the chain input and on each stage output, and whether stage k runs from
# stage k - 1
proc chainShape {text cell chain} {
    set ports [string toupper [char::ports [file join $::cellFolder $cell $cell.spice] $cell]]
    set inputIndex [lsearch $ports A]
    set outputIndex [lsearch $ports Y]
    set total 0
    set others 0
    set fanins {}
    set links {}
    foreach {- instance nets model} [regexp -all -line -inline "^x(${chain}_\\S+) (.*) (\\S+)\$" $text] {
        incr total
        if {$model ne $cell} {
            incr others
        }
        set input [lindex $nets $inputIndex]
        dict incr fanins $input
        if {[regexp {_s(\d)$} $instance -> stage]} {
            set from [expr {$stage == 1 ? "${chain}_in" : "${chain}_s[expr {$stage - 1}]"}]
            lappend links [expr {$input eq $from && [lindex $nets $outputIndex] eq "${chain}_s$stage"}]
        }
    }
    set counts {}
    foreach net [list in s1 s2 s3 s4 s5] {
        lappend counts [expr {[dict exists $fanins ${chain}_$net] ? [dict get $fanins ${chain}_$net] : 0}]
    }
    return [list $total $others $counts $links]
}

# Convert a pwl time such as 1.05n to ns
proc nanoseconds {time} {
    if {![regexp {^([0-9.]+)n$} $time -> value]} {
        error "time $time is not in ns"
    }
    return $value
}

# Source of a chain: its first edge and its spacing label, from the first two edges of its pwl
proc train {text chain} {
    if {![regexp -line "^v${chain}_in ${chain}_in 0 pwl\\((.*)\\)\$" $text -> points]} {
        error "no source for chain $chain"
    }
    lassign $points - from first - - - second
    set label [format %gns [expr {[nanoseconds $second] - [nanoseconds $first]}]]
    return [list [expr {$from eq "0" ? "rise" : "fall"}] $label]
}

# Which edge of its train a delay measure times at stage 3, and the train's spacing, from the crossings
# that it counts; also whether its input and output edges agree with the cell's sense
proc measuredRun {text measure positive} {
    set pattern "^meas tran $measure trig v\\((\\w+)_s2\\) val=\\S+ (rise|fall)=(\\d) targ v\\((\\w+)_s3\\)\
        val=\\S+ (rise|fall)=(\\d)\$"
    if {![regexp -line $pattern $text -> chain inputEdge inputCrossing target edge crossing]
            || $chain ne $target || $inputCrossing ne $crossing} {
        error "no stage 3 measure $measure"
    }
    lassign [train $text $chain] sourceFirst label
    set stageFirst [expr {$positive ? $sourceFirst : [bench::flip $sourceFirst]}]
    set index [expr {$edge eq $stageFirst ? 2 * $crossing - 1 : 2 * $crossing}]
    return [list $index $label [expr {($inputEdge eq $edge) == $positive}]]
}

# Which edge of its train each delay measure timed in ngspice, from its trigger time, as measure -> {INDEX
# LABEL}
proc simulatedRuns {text output} {
    set found {}
    foreach {- measure trigger} [regexp -all -line -inline {^(d_\w+?)\s*=\s*\S+ targ=\s*\S+ trig=\s*(\S+)$} $output] {
        if {![regexp -line "^meas tran $measure trig v\\((\\w+)_s2\\)" $text -> chain]} {
            error "no measure $measure in the deck"
        }
        lassign [train $text $chain] - label
        set spacing [expr {[string map {ns {}} $label] * 1e-9}]
        set index [expr {int(floor(($trigger - $bench::edgeStart) / $spacing)) + 1}]
        dict set found $measure [list $index $label]
    }
    return $found
}

# Missing and garbled inputs

tcltest::test bench-no-inputs {a cell with no input fails} -body {
    deck {tl_tie_1 {Y 1}}
} -returnCodes error -result {cell tl_tie_1 has no input vectors}

tcltest::test bench-row-low {a cell whose low figure no row reads fails} -body {
    deck $inv {} no_low.toml
} -returnCodes error -result {no row reads static.inv_1_low_V}

tcltest::test bench-row-high {a cell whose high figure no row reads fails} -body {
    deck $inv {} no_high.toml
} -returnCodes error -result {no row reads static.inv_1_high_V}

tcltest::test bench-row-imbalance {a 6.3 cell whose imbalance figure no row reads fails} -body {
    deck $inv tl_inv_1 no_imbalance.toml
} -returnCodes error -result {no row reads static.inv_1_imbalance_pct}

tcltest::test bench-cell-missing {a cell without a schematic fails} -body {
    deck {tl_nor2_1 {Y !(A|B)}}
} -returnCodes error -match glob -result {cell tl_nor2_1 has no schematic */tl_nor2_1/tl_nor2_1.spice}

tcltest::test bench-delay-cell-missing {a 6.3 cell outside the bench's cells fails} -body {
    deck $inv tl_buf_2
} -returnCodes error -result {cell tl_buf_2 is timed in the 6.3 chain but is not a logic cell of the bench}

tcltest::test bench-limits-missing {a missing limits file fails} -body {
    deck $inv {} none.toml
} -returnCodes error -match glob -result {no limits file */none.toml}

tcltest::test bench-limits-no-static {a limits file without a static figure fails} -body {
    deck $inv {} no_static.toml
} -returnCodes error -match glob -result {no row of */no_static.toml reads the static bench}

tcltest::test bench-no-subckt {a schematic without a subcircuit of the cell fails} -body {
    deck {tl_nosub_1 {Y !A}}
} -returnCodes error -match glob -result {no subcircuit tl_nosub_1 in */tl_nosub_1.spice}

tcltest::test bench-no-prefix {a cell name without tl_ fails} -body {
    deck {inv_9 {Y !A}}
} -returnCodes error -result {cell inv_9 has no tl_ prefix}

tcltest::test bench-chain-two-inputs {a two-input cell in the 6.3 chain fails} -body {
    deck $nand2 tl_nand2_1
} -returnCodes error -result {cell tl_nand2_1 has more than one input or output, and the 6.3 chain takes one of each}

tcltest::test bench-chain-constant {a 6.3 cell whose output does not follow its input fails} -body {
    bench::delayRuns tl_inv_1 {A Y PHI PHIB VGND} A Y {Y 1} inv_1_imbalance_pct
} -returnCodes error -result {cell tl_inv_1: Y does not follow A}

tcltest::test bench-chain-garbled {a 6.3 cell whose function names another pin fails} -body {
    bench::delayRuns tl_inv_1 {A Y PHI PHIB VGND} A Y {Y !B} inv_1_imbalance_pct
} -returnCodes error -result {function '!B' names a pin outside A}

tcltest::test bench-trains-no-dense {6.3 trains of 10 ns alone, without a dense train, fail} -body {
    withTrains {10ns 10e-9} {deck $inv tl_inv_1}
} -returnCodes error -match glob -result *

tcltest::test bench-trains-garbled {a 6.3 train whose label is not its spacing fails} -body {
    withTrains {10ns 10e-9 2ns 4e-9} {deck $inv tl_inv_1}
} -returnCodes error -match glob -result *

tcltest::test bench-trains-not-candidate {a 6.3 dense spacing that is none of 1, 2 and 4 ns fails} -body {
    withTrains {10ns 10e-9 3ns 3e-9} {deck $inv tl_inv_1}
} -returnCodes error -match glob -result *

# Vectors

tcltest::test bench-nand2-pairs {a two-input cell gets the twelve ordered pairs, each with its own sources} -body {
    set text [deck $nand2]
    set lines [split $text \n]
    set pairs {}
    set wrong {}
    foreach {- from to nets} [regexp -all -line -inline \
            {^xnand2_1_(\d\d)_(\d\d) (.*) phi phib vgnd tl_nand2_1$} $text] {
        lappend pairs $from-$to
        foreach net [lrange $nets 0 1] first [split $from ""] second [split $to ""] {
            set source "v$net $net 0 pwl(0 [level $first] 1n [level $first] 1.1n [level $second])"
            if {$source ni $lines} {
                lappend wrong $source
            }
        }
    }
    list [lsort $pairs] [llength [lsearch -all -regexp $lines {^v\S+ \S+ 0 pwl}]] $wrong
} -result {{00-01 00-10 00-11 01-00 01-10 01-11 10-00 10-01 10-11 11-00 11-01 11-10} 24 {}}

tcltest::test bench-nand2-figures {the low figure reads the pairs that enter AB=11 and the high the other nine} -body {
    set text [deck $nand2]
    list [lsort [folded $text nand2_1 low]] [lsort [folded $text nand2_1 high]]
} -result {{l_nand2_1_00_11_y l_nand2_1_01_11_y l_nand2_1_10_11_y}\
    {l_nand2_1_00_01_y l_nand2_1_00_10_y l_nand2_1_01_00_y l_nand2_1_01_10_y l_nand2_1_10_00_y\
    l_nand2_1_10_01_y l_nand2_1_11_00_y l_nand2_1_11_01_y l_nand2_1_11_10_y}}

tcltest::test bench-inv-pairs {a one-input cell gets two pairs, low at A=1 and high at A=0} -body {
    set text [deck $inv]
    list [regexp -all -line -inline {^xinv_1_\d_\d\M} $text] [folded $text inv_1 low] [folded $text inv_1 high]
} -result {{xinv_1_0_1 xinv_1_1_0} l_inv_1_0_1_y l_inv_1_1_0_y}

tcltest::test bench-port-order {an instance follows its schematic's port order} -body {
    regexp -line -inline {^xinv_2_0_1 .*$} [deck {tl_inv_2 {Y !A}}]
} -result {{xinv_2_0_1 inv_2_0_1_y inv_2_0_1_a phi phib vgnd tl_inv_2}}

# Worst levels in ngspice

tcltest::test bench-worst-rising {the greatest low and least high are echoed from values that rise} -body {
    set text [deck $nand2]
    set values [ramp [folded $text nand2_1 low] 0.50 0.05]
    set values [dict merge $values [ramp [folded $text nand2_1 high] 1.60 0.01]]
    set figures [figures $text $values]
    list [dict get $figures nand2_1_low_V] [dict get $figures nand2_1_high_V]
} -result {0.600 1.600}

tcltest::test bench-worst-falling {the greatest low and least high are echoed from values that fall} -body {
    set text [deck $nand2]
    set values [ramp [folded $text nand2_1 low] 0.60 -0.05]
    set values [dict merge $values [ramp [folded $text nand2_1 high] 1.68 -0.01]]
    set figures [figures $text $values]
    list [dict get $figures nand2_1_low_V] [dict get $figures nand2_1_high_V]
} -result {0.600 1.600}

tcltest::test bench-worst-train {the worst rise is the fifth edge of the dense train and the worst fall the settled run} -body {
    set figures [figures [deck $inv tl_inv_1] [delays {500 520 540 560 700} {530 525 520 515 510}]]
    dict with figures {
        list $inv_1_rise_ps $inv_1_fall_ps $inv_1_imbalance_pct
    }
} -result {700.000 530.000 32.075}

tcltest::test bench-worst-settled {the worst rise is the settled run and the worst fall the fifth edge of the dense train} -body {
    set figures [figures [deck $inv tl_inv_1] [delays {700 560 540 520 500} {510 515 520 525 530}]]
    dict with figures {
        list $inv_1_rise_ps $inv_1_fall_ps $inv_1_imbalance_pct
    }
} -result {700.000 530.000 32.075}

tcltest::test bench-worst-each {each run of each edge is the worst where it is the slowest} -body {
    set text [deck $inv tl_inv_1]
    set found {}
    for {set slow 0} {$slow < 5} {incr slow} {
        set rises {}
        set falls {}
        for {set index 0} {$index < 5} {incr index} {
            lappend rises [expr {$index == $slow ? 800 : 500 + $index}]
            lappend falls [expr {$index == $slow ? 600 : 400 + $index}]
        }
        set figures [figures $text [delays $rises $falls]]
        lappend found [list [dict get $figures inv_1_rise_ps] [dict get $figures inv_1_fall_ps]]
    }
    set found
} -result [lrepeat 5 {800.000 600.000}]

tcltest::test bench-runs-printed {every run of each edge is printed in ps under its own name} -body {
    set figures [figures [deck $inv tl_inv_1] [delays {501 502 503 504 505} {506 507 508 509 510}]]
    set printed {}
    foreach edge {rise fall} {
        foreach run $runNames {
            lappend printed inv_1_${edge}_${run}_ps [dict get $figures inv_1_${edge}_${run}_ps]
        }
    }
    list [lsort [dict keys $figures inv_1_*_*_ps]] [dict values $printed]
} -result [list [lsort [lmap run [concat [lmap run $runNames {string cat rise_$run}] \
    [lmap run $runNames {string cat fall_$run}]] {string cat inv_1_${run}_ps}]] \
    {501.000 502.000 503.000 504.000 505.000 506.000 507.000 508.000 509.000 510.000}]

# Imbalance near the 10% bound

tcltest::test bench-imbalance-rise-over {a rise 10.1% slower than the fall reads 10.1} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {400 550.5 300 350 450} {500 450 400 480 490}]] \
        inv_1_imbalance_pct
} -result 10.100

tcltest::test bench-imbalance-rise-under {a rise 9.9% slower than the fall reads 9.9} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {400 549.5 300 350 450} {500 450 400 480 490}]] \
        inv_1_imbalance_pct
} -result 9.900

tcltest::test bench-imbalance-fall-over {a fall 10.1% slower than the rise divides by the rise and reads 10.1} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {300 400 500 450 350} {400 450 480 550.5 500}]] \
        inv_1_imbalance_pct
} -result 10.100

tcltest::test bench-imbalance-fall-under {a fall 9.9% slower than the rise divides by the rise and reads 9.9} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {300 400 500 450 350} {400 450 480 549.5 500}]] \
        inv_1_imbalance_pct
} -result 9.900

# Swallowed edges

set balanced [delays {500 500 500 500 500} {480 480 480 480 480}]

tcltest::test bench-count-five {chains whose nodes all cross five times print the bound figure} -body {
    dict get [figures [deck $inv tl_inv_1] $balanced] inv_1_imbalance_pct
} -result 4.167

tcltest::test bench-swallow-input {a dense chain whose stage 3 input crossed three times prints no bound figure and names stage 2} -body {
    set chain inv_1_f$dense
    set output [controlOutput [deck $inv tl_inv_1] $balanced [list ${chain}_s2 3 ${chain}_s3 3]]
    set figures [echoed $output]
    list [dict exists $figures inv_1_imbalance_pct] [dict exists $figures inv_1_rise_ps] \
        [dict exists $figures inv_1_fall_ps] [lsort [dict keys $figures inv_1_*_*_ps]] \
        [regexp -all -line -inline {^inv_1_\w+: .*$} $output]
} -result [list 0 0 0 [lsort [list inv_1_rise_dc_ps inv_1_rise_10ns_ps inv_1_rise_${dense}_fifth_ps \
    inv_1_rise_10ns_fifth_ps inv_1_fall_dc_ps inv_1_fall_10ns_ps inv_1_fall_${dense}_ps \
    inv_1_fall_10ns_fifth_ps]] [list "inv_1_f$dense: the $dense train from rise swallowed at stage 2 (3 of 5\
    crossings), so inv_1_imbalance_pct is not printed"]]

tcltest::test bench-swallow-first-stage {a chain whose first stage crossed once is named at stage 1} -body {
    set chain inv_1_r$dense
    set output [controlOutput [deck $inv tl_inv_1] $balanced [list ${chain}_s1 1 ${chain}_s2 1 ${chain}_s3 1]]
    list [dict exists [echoed $output] inv_1_imbalance_pct] [regexp -all -line -inline {^inv_1_\w+: .*$} $output]
} -result [list 0 [list "inv_1_r$dense: the $dense train from fall swallowed at stage 1 (1 of 5 crossings), so\
    inv_1_imbalance_pct is not printed"]]

tcltest::test bench-swallow-each-chain {a stage 3 output that crossed three times in any chain takes the bound figure away} -body {
    set text [deck $inv tl_inv_1]
    set found {}
    foreach chain [list inv_1_r10ns inv_1_f10ns inv_1_r$dense inv_1_f$dense] {
        set figures [figures $text $balanced [list ${chain}_s3 3]]
        lappend found [dict exists $figures inv_1_imbalance_pct]
    }
    set found
} -result {0 0 0 0}

tcltest::test bench-count-four {a stage 3 output that crossed four times, one short, prints no bound figure} -body {
    dict exists [figures [deck $inv tl_inv_1] $balanced {inv_1_r10ns_s3 4}] inv_1_imbalance_pct
} -result 0

tcltest::test bench-count-six {a stage 3 output that crossed six times, one over, prints no bound figure} -body {
    dict exists [figures [deck $inv tl_inv_1] $balanced {inv_1_r10ns_s3 6}] inv_1_imbalance_pct
} -result 0

# Deck

tcltest::test bench-title {the title line names the writer} -body {
    string match {\* *written by benches/gen.tcl*} [lindex [split [deck $inv] \n] 0]
} -result 1

tcltest::test bench-step {the step is left free up to 1 ns, and the transient stops 4 ns after the last edge of the 10 ns train} -body {
    regexp -line -inline {^tran .*$} [deck $inv tl_inv_1]
} -result {{tran 5p 45n 0 1n}}

tcltest::test bench-options {the deck takes the chain decks' integration options ahead of its control block} -body {
    set lines [split [deck $inv tl_inv_1] \n]
    lindex $lines [expr {[lsearch -exact $lines .control] - 1}]
} -result {.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09}

tcltest::test bench-stop-levels {a bench without 6.3 cells stops after the level reads} -body {
    regexp -line -inline {^tran \S+ \S+} [deck $nand2]
} -result {{tran 5p 11.1n}}

tcltest::test bench-threads {the control block starts by setting one thread} -body {
    set lines [split [deck $inv tl_inv_1] \n]
    lindex $lines [expr {[lsearch -exact $lines .control] + 1}]
} -result {set num_threads=1}

tcltest::test bench-threshold {every delay measure times its input and output at 1.2 V} -body {
    set text [deck $inv tl_inv_1]
    set measures [regexp -all -line -inline {^meas tran d_.*$} $text]
    set at12 [regexp -all -line -inline {^meas tran d_\w+ trig \S+ val=1.2 \S+ targ \S+ val=1.2 \S+$} $text]
    list [llength $measures] [expr {$measures eq $at12}]
} -result {10 1}

tcltest::test bench-measures-guarded {every delay measure sits inside the crossing checks of its chain} -body {
    set depth 0
    set found {}
    foreach line [split [deck $inv tl_inv_1] \n] {
        switch -regexp -- $line {
            {^if } {incr depth}
            {^end$} {incr depth -1}
            {^meas tran d_} {lappend found $depth}
        }
    }
    lsort -unique $found
} -result 3

tcltest::test bench-chain-sources {each chain takes five ideal 50 ps ramps from 1 ns, 10 ns apart or at the 2 ns of its dense train} -body {
    regexp -all -line -inline {^v\w+_in .*$} [withTrains {10ns 10e-9 2ns 2e-9} {deck {tl_inv_2 {Y !A}} tl_inv_2}]
} -result {{vinv_2_r10ns_in inv_2_r10ns_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0 31.05n {vdd} 41n {vdd} 41.05n 0)}\
    {vinv_2_f10ns_in inv_2_f10ns_in 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0 21n 0 21.05n {vdd} 31n {vdd} 31.05n 0 41n 0 41.05n {vdd})}\
    {vinv_2_r2ns_in inv_2_r2ns_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)}\
    {vinv_2_f2ns_in inv_2_f2ns_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd})}}

tcltest::test bench-dense-label {the dense chains take the label of the dense train in bench::trains, 2 ns as committed and 4 ns when it says so} -body {
    list [lsort [regexp -all -line -inline {^vinv_1_\w+_in\M} [deck $inv tl_inv_1]]] \
        [lsort [regexp -all -line -inline {^vinv_1_\w+_in\M} [withTrains {10ns 10e-9 4ns 4e-9} {deck $inv tl_inv_1}]]]
} -result {{vinv_1_f10ns_in vinv_1_f2ns_in vinv_1_r10ns_in vinv_1_r2ns_in}\
    {vinv_1_f10ns_in vinv_1_f4ns_in vinv_1_r10ns_in vinv_1_r4ns_in}}

tcltest::test bench-trains-every-cell {every 6.3 cell runs the trains of bench::trains} -body {
    set text [deck {tl_inv_1 {Y !A} tl_inv_2 {Y !A} tl_buf_2 {Y A}} {tl_inv_1 tl_inv_2 tl_buf_2}]
    lsort [regexp -all -line -inline {^v\w+_[rf]\d+ns_in\M} $text]
} -result {vbuf_2_f10ns_in vbuf_2_f2ns_in vbuf_2_r10ns_in vbuf_2_r2ns_in vinv_1_f10ns_in vinv_1_f2ns_in vinv_1_r10ns_in\
    vinv_1_r2ns_in vinv_2_f10ns_in vinv_2_f2ns_in vinv_2_r10ns_in vinv_2_r2ns_in}

tcltest::test bench-chain-shape {each chain holds five stages of tl_inv_1 at fanout 4, the fifth with four loads} -body {
    set text [deck $inv tl_inv_1]
    set shapes {}
    foreach chain [list r10ns f10ns r$dense f$dense] {
        lappend shapes [chainShape $text tl_inv_1 inv_1_$chain]
    }
    lsort -unique $shapes
} -result {{21 0 {1 4 4 4 4 4} {1 1 1 1 1}}}

tcltest::test bench-chain-own-cell {a buffer's chain and loads are copies of the buffer} -body {
    chainShape [deck {tl_buf_2 {Y A}} tl_buf_2] tl_buf_2 buf_2_r$dense
} -result {21 0 {1 4 4 4 4 4} {1 1 1 1 1}}

tcltest::test bench-chain-port-order {a chain follows its cell's port order} -body {
    chainShape [deck {tl_inv_2 {Y !A}} tl_inv_2] tl_inv_2 inv_2_f10ns
} -result {21 0 {1 4 4 4 4 4} {1 1 1 1 1}}

tcltest::test bench-runs-inverter {each inverter measure times the edge of the train that its name says, on stage 3} -body {
    set text [withTrains {10ns 10e-9 2ns 2e-9} {deck {tl_inv_2 {Y !A}} tl_inv_2}]
    set found {}
    foreach edge {rise fall} {
        foreach run {dc 10ns 2ns 10ns_fifth 2ns_fifth} {
            lappend found ${edge}_$run [measuredRun $text d_inv_2_${edge}_$run 0]
        }
    }
    set found
} -result {rise_dc {1 10ns 1} rise_10ns {2 10ns 1} rise_2ns {2 2ns 1} rise_10ns_fifth {5 10ns 1} rise_2ns_fifth {5 2ns 1}\
    fall_dc {1 10ns 1} fall_10ns {2 10ns 1} fall_2ns {2 2ns 1} fall_10ns_fifth {5 10ns 1} fall_2ns_fifth {5 2ns 1}}

tcltest::test bench-runs-buffer {each buffer measure times the edge of the train that its name says, on stage 3, in 4 ns trains} -body {
    set text [withTrains {10ns 10e-9 4ns 4e-9} {deck {tl_buf_2 {Y A}} tl_buf_2}]
    set found {}
    foreach edge {rise fall} {
        foreach run {dc 10ns 4ns 10ns_fifth 4ns_fifth} {
            lappend found ${edge}_$run [measuredRun $text d_buf_2_${edge}_$run 1]
        }
    }
    set found
} -result {rise_dc {1 10ns 1} rise_10ns {2 10ns 1} rise_4ns {2 4ns 1} rise_10ns_fifth {5 10ns 1} rise_4ns_fifth {5 4ns 1}\
    fall_dc {1 10ns 1} fall_10ns {2 10ns 1} fall_4ns {2 4ns 1} fall_10ns_fifth {5 10ns 1} fall_4ns_fifth {5 4ns 1}}

# Whole deck in ngspice on behavioural cells, which rise in 109.9 ps and fall in 20.3 ps at 1.2 V.
# A measure on the wrong crossing would be off by a spacing or would fail.

tcltest::test bench-sim-inverter {every run of an inverter chain reads the model's delays} -body {
    set output [simulateOutput [deck $inv tl_inv_1]]
    set figures [echoed $output]
    set delays {}
    foreach edge {rise fall} {
        foreach run [concat $runNames {{}}] {
            set name [expr {$run eq "" ? "inv_1_${edge}_ps" : "inv_1_${edge}_${run}_ps"}]
            lappend delays [expr {round([dict get $figures $name])}]
        }
    }
    set raw [echoed $output 1]
    dict with raw {
        set imbalance [expr {100 * ($inv_1_rise_ps - $inv_1_fall_ps) / $inv_1_fall_ps}]
        list $delays [expr {abs($inv_1_imbalance_pct - $imbalance) < 0.01}]
    }
} -result {{110 110 110 110 110 110 20 20 20 20 20 20} 1}

tcltest::test bench-sim-buffer {every run of a buffer chain reads the model's delays, in 4 ns trains} -body {
    set output [simulateOutput [withTrains {10ns 10e-9 4ns 4e-9} {deck {tl_buf_2 {Y A}} tl_buf_2}]]
    set figures [echoed $output]
    set delays {}
    foreach edge {rise fall} {
        foreach run {dc 10ns 4ns 10ns_fifth 4ns_fifth {}} {
            set name [expr {$run eq "" ? "buf_2_${edge}_ps" : "buf_2_${edge}_${run}_ps"}]
            lappend delays [expr {round([dict get $figures $name])}]
        }
    }
    set raw [echoed $output 1]
    dict with raw {
        set imbalance [expr {100 * ($buf_2_rise_ps - $buf_2_fall_ps) / $buf_2_fall_ps}]
        list $delays [expr {abs($buf_2_imbalance_pct - $imbalance) < 0.01}]
    }
} -result {{110 110 110 110 110 110 20 20 20 20 20 20} 1}

tcltest::test bench-sim-edges-inverter {each inverter measure triggers on the edge of the train that its name says} -body {
    set text [withTrains {10ns 10e-9 2ns 2e-9} {deck $inv tl_inv_1}]
    set found [simulatedRuns $text [simulateOutput $text]]
    set named {}
    foreach edge {rise fall} {
        foreach run {dc 10ns 2ns 10ns_fifth 2ns_fifth} {
            lappend named ${edge}_$run [dict get $found d_inv_1_${edge}_$run]
        }
    }
    list [dict size $found] $named
} -result {10 {rise_dc {1 10ns} rise_10ns {2 10ns} rise_2ns {2 2ns} rise_10ns_fifth {5 10ns} rise_2ns_fifth {5 2ns}\
    fall_dc {1 10ns} fall_10ns {2 10ns} fall_2ns {2 2ns} fall_10ns_fifth {5 10ns} fall_2ns_fifth {5 2ns}}}

tcltest::test bench-sim-edges-buffer {each buffer measure triggers on the edge of the train that its name says, in 4 ns trains} -body {
    set text [withTrains {10ns 10e-9 4ns 4e-9} {deck {tl_buf_2 {Y A}} tl_buf_2}]
    set found [simulatedRuns $text [simulateOutput $text]]
    set named {}
    foreach edge {rise fall} {
        foreach run {dc 10ns 4ns 10ns_fifth 4ns_fifth} {
            lappend named ${edge}_$run [dict get $found d_buf_2_${edge}_$run]
        }
    }
    list [dict size $found] $named
} -result {10 {rise_dc {1 10ns} rise_10ns {2 10ns} rise_4ns {2 4ns} rise_10ns_fifth {5 10ns} rise_4ns_fifth {5 4ns}\
    fall_dc {1 10ns} fall_10ns {2 10ns} fall_4ns {2 4ns} fall_10ns_fifth {5 10ns} fall_4ns_fifth {5 4ns}}}

tcltest::test bench-sim-swallow {an inverter whose rise outlasts a 1 ns spacing loses those trains at stage 1 and prints no bound figure} -body {
    set output [withTrains {10ns 10e-9 1ns 1e-9} {simulateOutput [deck $inv tl_inv_1] slow}]
    set figures [echoed $output]
    list [dict exists $figures inv_1_imbalance_pct] [lsort [dict keys $figures inv_1_*_*_ps]] \
        [regexp -all -line -inline {^inv_1_\w+: .*$} $output] [regexp -all -line {^Error|failed} $output]
} -result [list 0 {inv_1_fall_10ns_fifth_ps inv_1_fall_10ns_ps inv_1_fall_dc_ps inv_1_rise_10ns_fifth_ps\
    inv_1_rise_10ns_ps inv_1_rise_dc_ps} [list \
    "inv_1_r1ns: the 1ns train from fall swallowed at stage 1 (1 of 5 crossings), so inv_1_imbalance_pct is not printed" \
    "inv_1_f1ns: the 1ns train from rise swallowed at stage 1 (1 of 5 crossings), so inv_1_imbalance_pct is not printed"] 0]

# Committed deck

tcltest::test bench-committed {benches/static.sp is the deck the writer gives for the committed cells} -body {
    set fresh [bench::staticDeck $::char::cells $bench::delayCells [file join $root cells] \
        [file join $root signoff tolas.limits.toml]]
    set committed [char::readText [file join $root benches static.sp] deck]
    expr {$fresh eq $committed ? "agree" : "benches/static.sp differs from the writer"}
} -result agree

tcltest::test bench-write {the writer writes static.sp and bound.sp into its folder, each equal to the committed deck} -body {
    set folder [file join $scratch written]
    bench::write $folder
    lmap name {static.sp bound.sp} {
        expr {[char::readText [file join $folder $name] deck] eq [char::readText [file join $root benches $name] deck]}
    }
} -output "bench: wrote */static.sp\nbench: wrote */bound.sp\n" -match glob -result {1 1}

tcltest::removeDirectory bench-scratch
tcltest::cleanupTests
