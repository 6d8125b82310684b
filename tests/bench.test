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

# Run a deck in ngspice in a folder of its own, and return the figures that it echoes
proc ngspice {deck} {
    set folder [file join $::scratch run[incr ::runs]]
    char::writeText [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }

    set figures {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set figures $name [format %.3f $value]
    }
    return $figures
}

# Set each measure, run the deck's own let and echo lines in ngspice, and return the echoed figures
proc figures {text values} {
    set deck "* bench figures\nv1 a 0 1\nr1 a 0 1\n.control\nset num_threads=1\nop\n"
    dict for {name value} $values {
        append deck "let $name = $value\n"
    }
    foreach line [split $text \n] {
        if {[regexp {^(let|echo) } $line]} {
            append deck $line\n
        }
    }
    append deck ".endc\n.end\n"
    return [ngspice $deck]
}

# Run a whole deck on the behavioural cells, which the level runs' tl_inv_1 loads need too
proc simulate {text} {
    set lines [split $text \n]
    foreach model [lsort [glob -directory [file join $::cases behavioral] *.spice]] {
        set lines [linsert $lines 1 ".include $model"]
    }
    return [ngspice [join $lines \n]]
}

# Settled level runs of tl_inv_1, for decks whose delays are set by hand
set levels {l_inv_1_0_1_y 0.5 l_inv_1_1_0_y 1.7}

# Set the six delays of tl_inv_1 in ps, in the order rise dc, 2 ns, 10 ns, then fall
proc delays {rises falls} {
    set values $::levels
    foreach edge {rise fall} list [list $rises $falls] {
        foreach run {dc 2ns 10ns} value $list {
            dict set values d_inv_1_${edge}_$run ${value}e-12
        }
    }
    return $values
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

# Which run a delay measure times: dc for the first edge of its chain's stage 3, or the gap in ns after
# the opposite edge for the second; also whether its input and output edges agree with the cell's sense
proc measuredRun {text measure positive} {
    set pattern "^meas tran $measure trig v\\((\\w+)_s2\\) val=\\S+ (rise|fall)=1\
        targ v\\((\\w+)_s3\\) val=\\S+ (rise|fall)=1\$"
    if {![regexp -line $pattern $text -> chain inputEdge target edge] || $chain ne $target} {
        error "no stage 3 measure $measure"
    }
    if {![regexp -line "^v${chain}_in ${chain}_in 0 pwl\\((.*)\\)\$" $text -> points]} {
        error "no source for chain $chain"
    }
    lassign $points - from - - - - second
    set sourceFirst [expr {$from eq "0" ? "rise" : "fall"}]
    set stageFirst [expr {$positive ? $sourceFirst : [bench::flip $sourceFirst]}]
    set sense [expr {($inputEdge eq $edge) == $positive}]
    if {$edge eq $stageFirst} {
        return [list dc $sense]
    }
    return [list [format %gns [expr {[nanoseconds $second] - [nanoseconds [lindex $points 2]]}]] $sense]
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

tcltest::test bench-worst-rise-last {the worst rise is the 10 ns run and the worst fall the settled run} -body {
    set figures [figures [deck $inv tl_inv_1] [delays {500 600 700} {530 520 510}]]
    dict with figures {
        list $inv_1_rise_ps $inv_1_fall_ps $inv_1_imbalance_pct
    }
} -result {700.000 530.000 32.075}

tcltest::test bench-worst-rise-first {the worst rise is the settled run and the worst fall the 10 ns run} -body {
    set figures [figures [deck $inv tl_inv_1] [delays {700 600 500} {510 520 530}]]
    dict with figures {
        list $inv_1_rise_ps $inv_1_fall_ps $inv_1_imbalance_pct
    }
} -result {700.000 530.000 32.075}

tcltest::test bench-worst-middle {the worst of each edge is the 2 ns run} -body {
    set figures [figures [deck $inv tl_inv_1] [delays {600 700 500} {520 530 510}]]
    dict with figures {
        list $inv_1_rise_ps $inv_1_fall_ps $inv_1_imbalance_pct
    }
} -result {700.000 530.000 32.075}

tcltest::test bench-runs-printed {every run of each edge is printed in ps} -body {
    set figures [figures [deck $inv tl_inv_1] [delays {501 502 503} {504 505 506}]]
    dict with figures {
        list $inv_1_rise_dc_ps $inv_1_rise_2ns_ps $inv_1_rise_10ns_ps $inv_1_fall_dc_ps $inv_1_fall_2ns_ps\
            $inv_1_fall_10ns_ps
    }
} -result {501.000 502.000 503.000 504.000 505.000 506.000}

# Imbalance near the 10% bound

tcltest::test bench-imbalance-rise-over {a rise 10.1% slower than the fall reads 10.1} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {550.5 400 300} {500 450 400}]] inv_1_imbalance_pct
} -result 10.100

tcltest::test bench-imbalance-rise-under {a rise 9.9% slower than the fall reads 9.9} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {549.5 400 300} {500 450 400}]] inv_1_imbalance_pct
} -result 9.900

tcltest::test bench-imbalance-fall-over {a fall 10.1% slower than the rise divides by the rise and reads 10.1} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {300 400 500} {400 450 550.5}]] inv_1_imbalance_pct
} -result 10.100

tcltest::test bench-imbalance-fall-under {a fall 9.9% slower than the rise divides by the rise and reads 9.9} -body {
    dict get [figures [deck $inv tl_inv_1] [delays {300 400 500} {400 450 549.5}]] inv_1_imbalance_pct
} -result 9.900

# Deck

tcltest::test bench-title {the title line names the writer} -body {
    string match {\* *written by benches/gen.tcl*} [lindex [split [deck $inv] \n] 0]
} -result 1

tcltest::test bench-step {the transient steps at 5 ps at most and stops 4 ns after the last chain edge} -body {
    regexp -line -inline {^tran 5p \S+ 0 5p$} [deck $inv tl_inv_1]
} -result {{tran 5p 15n 0 5p}}

tcltest::test bench-threads {the control block starts by setting one thread} -body {
    set lines [split [deck $inv tl_inv_1] \n]
    lindex $lines [expr {[lsearch -exact $lines .control] + 1}]
} -result {set num_threads=1}

tcltest::test bench-threshold {every delay measure times its input and output at 1.2 V} -body {
    set text [deck $inv tl_inv_1]
    set measures [regexp -all -line -inline {^meas tran d_.*$} $text]
    set at12 [regexp -all -line -inline {^meas tran d_\w+ trig \S+ val=1.2 \S+ targ \S+ val=1.2 \S+$} $text]
    list [llength $measures] [expr {$measures eq $at12}]
} -result {6 1}

tcltest::test bench-chain-sources {each chain starts from an ideal 50 ps ramp at 1 ns and turns back 2 or 10 ns later} -body {
    regexp -all -line -inline {^v\w+_in .*$} [deck $inv tl_inv_1]
} -result {{vinv_1_r2ns_in inv_1_r2ns_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})}\
    {vinv_1_f2ns_in inv_1_f2ns_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)}\
    {vinv_1_r10ns_in inv_1_r10ns_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd})}\
    {vinv_1_f10ns_in inv_1_f10ns_in 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)}}

tcltest::test bench-chain-shape {each chain holds five stages of tl_inv_1 at fanout 4, the fifth with four loads} -body {
    set text [deck $inv tl_inv_1]
    set shapes {}
    foreach chain {r2ns f2ns r10ns f10ns} {
        lappend shapes [chainShape $text tl_inv_1 inv_1_$chain]
    }
    lsort -unique $shapes
} -result {{21 0 {1 4 4 4 4 4} {1 1 1 1 1}}}

tcltest::test bench-chain-own-cell {a buffer's chain and loads are copies of the buffer} -body {
    chainShape [deck {tl_buf_2 {Y A}} tl_buf_2] tl_buf_2 buf_2_r2ns
} -result {21 0 {1 4 4 4 4 4} {1 1 1 1 1}}

tcltest::test bench-chain-port-order {a chain follows its cell's port order} -body {
    chainShape [deck {tl_inv_2 {Y !A}} tl_inv_2] tl_inv_2 inv_2_f10ns
} -result {21 0 {1 4 4 4 4 4} {1 1 1 1 1}}

tcltest::test bench-runs-inverter {each inverter measure times the run that its name says, on stage 3} -body {
    set text [deck $inv tl_inv_1]
    set found {}
    foreach measure {rise_dc rise_2ns rise_10ns fall_dc fall_2ns fall_10ns} {
        lappend found $measure [measuredRun $text d_inv_1_$measure 0]
    }
    set found
} -result {rise_dc {dc 1} rise_2ns {2ns 1} rise_10ns {10ns 1} fall_dc {dc 1} fall_2ns {2ns 1} fall_10ns {10ns 1}}

tcltest::test bench-runs-buffer {each buffer measure times the run that its name says, on stage 3} -body {
    set text [deck {tl_buf_2 {Y A}} tl_buf_2]
    set found {}
    foreach measure {rise_dc rise_2ns rise_10ns fall_dc fall_2ns fall_10ns} {
        lappend found $measure [measuredRun $text d_buf_2_$measure 1]
    }
    set found
} -result {rise_dc {dc 1} rise_2ns {2ns 1} rise_10ns {10ns 1} fall_dc {dc 1} fall_2ns {2ns 1} fall_10ns {10ns 1}}

# Whole deck in ngspice on behavioural cells, which rise in 109.9 ps and fall in 20.3 ps at 1.2 V.
# A measure on the wrong crossing would be off by about 2 ns or would fail.

tcltest::test bench-sim-inverter {every run of an inverter chain reads the model's delays} -body {
    set figures [simulate [deck $inv tl_inv_1]]
    set delays {}
    foreach name {rise_dc rise_2ns rise_10ns rise fall_dc fall_2ns fall_10ns fall} {
        lappend delays [expr {round([dict get $figures inv_1_${name}_ps])}]
    }
    dict with figures {
        set imbalance [expr {100 * ($inv_1_rise_ps - $inv_1_fall_ps) / $inv_1_fall_ps}]
        list $delays [expr {abs($inv_1_imbalance_pct - $imbalance) < 0.01}]
    }
} -result {{110 110 110 110 20 20 20 20} 1}

tcltest::test bench-sim-buffer {every run of a buffer chain reads the model's delays} -body {
    set figures [simulate [deck {tl_buf_2 {Y A}} tl_buf_2]]
    set delays {}
    foreach name {rise_dc rise_2ns rise_10ns rise fall_dc fall_2ns fall_10ns fall} {
        lappend delays [expr {round([dict get $figures buf_2_${name}_ps])}]
    }
    dict with figures {
        set imbalance [expr {100 * ($buf_2_rise_ps - $buf_2_fall_ps) / $buf_2_fall_ps}]
        list $delays [expr {abs($buf_2_imbalance_pct - $imbalance) < 0.01}]
    }
} -result {{110 110 110 110 20 20 20 20} 1}

# Committed deck

tcltest::test bench-committed {benches/static.sp is the deck the writer gives for the committed cells} -body {
    set fresh [bench::staticDeck $::char::cells $bench::delayCells [file join $root cells] \
        [file join $root signoff tolas.limits.toml]]
    set committed [char::readText [file join $root benches static.sp] deck]
    expr {$fresh eq $committed ? "agree" : "benches/static.sp differs from the writer"}
} -result agree

tcltest::removeDirectory bench-scratch
tcltest::cleanupTests
