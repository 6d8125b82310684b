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

# Set each measure, run the deck's own let and echo lines in ngspice, and return the echoed figures
proc figures {text values} {
    set deck "* bench figures\nv1 a 0 1\nr1 a 0 1\n.control\nop\n"
    dict for {name value} $values {
        append deck "let $name = $value\n"
    }
    foreach line [split $text \n] {
        if {[regexp {^(let|echo) } $line]} {
            append deck $line\n
        }
    }
    append deck ".endc\n.end\n"

    # Run in a folder of its own
    set folder [file join $::scratch run[incr ::runs]]
    char::writeText [file join $folder deck.sp] $deck
    set ::env(OMP_NUM_THREADS) 1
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
} -returnCodes error -result {cell tl_buf_2 is timed in the 6.3 fixture but is not a logic cell of the bench}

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

tcltest::test bench-imbalance-fall-slower {imbalance divides by the faster delay when the fall is slower} -body {
    set figures [figures [deck $inv tl_inv_1] {l_inv_1_0_1_y 0.5 l_inv_1_1_0_y 1.7
        d_inv_1_rise 100e-12 d_inv_1_fall 110e-12 d_inv_1_rise_10ns 120e-12}]
    dict with figures {
        list $inv_1_imbalance_pct $inv_1_imbalance_10ns_pct $inv_1_rise_ps $inv_1_fall_ps $inv_1_rise_10ns_ps
    }
} -result {10.000 9.091 100.000 110.000 120.000}

tcltest::test bench-imbalance-rise-slower {imbalance divides by the faster delay when the rise is slower} -body {
    set figures [figures [deck $inv tl_inv_1] {l_inv_1_0_1_y 0.5 l_inv_1_1_0_y 1.7
        d_inv_1_rise 110e-12 d_inv_1_fall 100e-12 d_inv_1_rise_10ns 80e-12}]
    dict with figures {
        list $inv_1_imbalance_pct $inv_1_imbalance_10ns_pct
    }
} -result {10.000 25.000}

# Deck

tcltest::test bench-title {the title line names the writer} -body {
    string match {\* *written by benches/gen.tcl*} [lindex [split [deck $inv] \n] 0]
} -result 1

tcltest::test bench-step {the transient steps at 5 ps at most} -body {
    regexp -line -inline {^tran 5p \S+ 0 5p$} [deck $inv]
} -result {{tran 5p 14.1n 0 5p}}

tcltest::test bench-delay-prints {the 6.3 fixture prints its imbalance and the rise 10 ns after the fall} -body {
    set text [deck $inv tl_inv_1]
    regexp -line {^vinv_1_fin .*$} $text source
    list $source [regexp -all -line -inline {^echo "inv_1_(?:imbalance_pct|rise_10ns_ps) = .*$} $text]
} -result {{vinv_1_fin inv_1_fin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 11n 0 11.05n {vdd})}\
    {{echo "inv_1_imbalance_pct = $&inv_1_imbalance"} {echo "inv_1_rise_10ns_ps = $&inv_1_rise_10ns_ps"}}}

tcltest::test bench-delay-buffer {a buffer in the 6.3 fixture is measured to an output edge of its input's sense} -body {
    set senses {}
    foreach {- trigger target} [regexp -all -line -inline \
            {^meas tran d_\w+ trig \S+ val=\S+ (rise|fall)=1 targ \S+ val=\S+ (rise|fall)=1$} \
            [deck {tl_buf_2 {Y A}} tl_buf_2]] {
        lappend senses $trigger-$target
    }
    lsort $senses
} -result {fall-fall rise-rise rise-rise}

# Committed deck

tcltest::test bench-committed {benches/static.sp is the deck the writer gives for the committed cells} -body {
    set fresh [bench::staticDeck $::char::cells $bench::delayCells [file join $root cells] \
        [file join $root signoff tolas.limits.toml]]
    set committed [char::readText [file join $root benches static.sp] deck]
    expr {$fresh eq $committed ? "agree" : "benches/static.sp differs from the writer"}
} -result agree

tcltest::removeDirectory bench-scratch
tcltest::cleanupTests
