# XOR2 sizing runner tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set runner [file join $root tests cases sizing xor_chain.tcl]
source $runner
set scratch [makeDirectory xor-sizing-scratch]
set sizing::build $scratch

proc writeFile {name text} {
    set path [file join $::scratch $name]
    char::writeText $path $text
    return $path
}

# Give the senses of a case's chain
proc senses {case} {
    return [dict get [xorchain::chain $case] senses]
}

# Write a chain log of one case as chain::transients records it, spacing by spacing with both first edges of a
# spacing together: each node's crossings, then the stages and path of each edge. Stage delays in ns come from a
# command of the run's input edge, the run and the position. A train in swallowed (TRAIN -> FIRST -> node) crosses
# three times from that node on, and its stages from there and its path say passed=0.
proc chainLog {name case delay {swallowed {}}} {
    set text ""
    set counts 0
    set stages 0
    set paths 0
    foreach label [dict keys [chain::trains]] {
        foreach first {rise fall} {
            set lost [expr {[dict exists $swallowed $label $first] ? [dict get $swallowed $label $first] : 6}]
            for {set node 0} {$node <= 5} {incr node} {
                append text "== count [incr counts] train=$label first=$first node=$node\
                    crossings=[expr {$node < $lost ? 5 : 3}]\n"
            }
            set edge $first
            for {set index 1} {$index <= 5} {incr index} {
                set total 0.0
                for {set position 1} {$position <= 5} {incr position} {
                    set value [{*}$delay $edge $label/$index $position]
                    set total [expr {$total + $value}]
                    set figures [expr {$position < $lost ? "passed=1 delay=[expr {$value * 1e-9}]"
                        : "passed=0 delay=0"}]
                    append text "== stage [incr stages] run=$label/$index\
                        edge=[chain::stageEdge $edge $position [senses $case]] position=$position $figures\n"
                }
                set figures [expr {$lost > 5 ? "passed=1 delay=[expr {$total * 1e-9}]" : "passed=0 delay=0"}]
                append text "== path [incr paths] run=$label/$index edge=$edge $figures\n"
                set edge [chain::flip $edge]
            }
        }
    }
    return [writeFile $name $text]
}

# Train offsets of stage 3 in ps: the 1 ns and 2 ns trains are slower than the 4 ns trains, so that a reader that
# kept them beside a dense spacing of 4 ns would take its worst run from them
set offsets {10ns 0 1ns 30 2ns 30 4ns 20}

# Give stage 3 a delay of 0.2 ns on a rising chain input and 0.4 ns on a falling one, plus 1 ps for each edge of
# the train and the train's offset, and the other stages 0.1 ns
proc rising {input run position} {
    if {$position != 3} {
        return 0.1
    }
    lassign [split $run /] label index
    return [expr {($input eq "rise" ? 0.2 : 0.4) + 0.001 * $index + 0.001 * [dict get $::offsets $label]}]
}

# Give stage 3 delays that fall with each edge of the train and by the train's offset
proc falling {input run position} {
    if {$position != 3} {
        return 0.1
    }
    lassign [split $run /] label index
    return [expr {($input eq "rise" ? 0.2 : 0.4) - 0.001 * $index - 0.001 * [dict get $::offsets $label]}]
}

# Swallowed trains of a tl_xor2_1 fanout-4 chain with a 4 ns dense spacing: its 1 ns train from rise swallows at
# stage 2 and its 2 ns train from rise at stage 4, past the measured stage; the trains from fall pass
set denseFour {1ns {rise 2} 2ns {rise 4}}

# Write a swing log: the samples of levels 4 to 7 in each clock set
proc swingLog {name values} {
    set text ""
    set index 0
    foreach set {symmetric unsymmetrical} {
        foreach level {4 5 6 7} value [dict get $values $set] {
            lassign [xorchain::levelInputs $level] a b
            append text "== sample [incr index] run=$set level=$level a=$a b=$b expected=[expr {$a ^ $b}]\
                at=2e-08 value=$value\n"
        }
    }
    return [writeFile $name $text]
}

# Write a static log whose record gives the greatest low and the least high
proc staticLog {name high low} {
    return [writeFile $name "xor2_1_low_V = $low\nxor2_1_high_V = $high\n== level 1 low=$low high=$high\n"]
}

# Points
puts "xor: points"
test xor-point-kind {an unknown netlist kind fails} -body {
    xorchain::point {layout tt}
} -returnCodes error -match glob -result {no netlist kind 'layout'*}

test xor-point-corner {an unknown corner fails} -body {
    xorchain::point {kit ff}
} -returnCodes error -match glob -result {no corner 'ff'*}

test xor-point-widths {a schematic point with seven widths fails} -body {
    xorchain::point {schematic tt 0.84 0.42 5x1.74 1.26 1.26 0.74 0.74}
} -returnCodes error -match glob -result {a schematic point takes 8 widths*}

test xor-point-garbled-width {a width that is no number fails} -body {
    xorchain::point {schematic tt 0.84 wide 5x1.74 1.26 1.26 0.74 0.74 11x1.74}
} -returnCodes error -result {width 'wide' is no positive number}

# Netlists
puts "xor: netlists"
test xor-schematic-stages {the AOI stage's N devices take the NOR output and D2 splits into fingers} -body {
    set text [sizing::schematic tl_xor2_1 {nor_wp 0.84 nor_wn 0.42 nor_wd2 5x1.74 aoi_wp 1.26 aoi_wpn 1.26
        aoi_wn 0.74 aoi_wnn 0.74 aoi_wd2 11x1.74}]
    list [regexp -line {^\.subckt tl_xor2_1 A B X PHI PHIB VGND$} $text] \
        [regexp -all -line -inline {^x[pn]n2 \S+ \S+ \S+} $text] [llength [regexp -all -line -inline {^xd22_\d+ } $text]] \
        [regexp -all -line -inline {^xd1[12] \S+ \S+ \S+} $text]
} -result {1 {{xpn2 X N P2} {xnn2 X N X2}} 11 {{xd11 N N PHI} {xd12 X X PHI}}}

test xor-extracted-missing {a missing netlist fails} -body {
    sizing::extracted tl_xor2_1 [file join $scratch none.spice]
} -returnCodes error -match glob -result {no extracted netlist of tl_xor2_1*}

test xor-extracted-garbled {a netlist without the cell's subcircuit fails} -body {
    sizing::extracted tl_xor2_1 [writeFile garbled.spice "X0 PHIB x x VGND sky130_fd_pr__nfet_01v8 w=1.74\n%%\n"]
} -returnCodes error -match glob -result {no subcircuit tl_xor2_1 in *}

test xor-extracted-ports {a netlist whose cell lacks PHIB fails} -body {
    sizing::extracted tl_xor2_1 [writeFile ports.spice ".subckt tl_xor2_1 A B X PHI VGND\n.ends\n"]
} -returnCodes error -match glob -result {*tl_xor2_1 has ports A B X PHI VGND, expected A B X PHI PHIB VGND}

test xor-kit-ports {the kit twin takes PHI on VPWR and VPB, and VGND on VGND and VNB} -body {
    regexp -all -line -inline {^xtwin .*$} [sizing::kit tl_xor2_1]
} -result {{xtwin A B VGND VGND PHI PHI X sky130_fd_sc_hd__xor2_1}}

# Decks
puts "xor: decks"
test xor-decks-threads {every deck of a point runs ngspice on one thread} -body {
    set point [xorchain::point {schematic tt 0.84 0.42 5x1.74 1.26 1.26 0.74 0.74 11x1.74}]
    xorchain::prepare $point
    lmap kind [xorchain::deckKinds $point] {
        regexp {\.control\nset num_threads=1\n} [char::readText [file join [sizing::folder $point] $kind deck.sp] deck]
    }
} -result {1 1 1 1 1 1 1}

test xor-decks-kit {the kit twin runs the four chains and energy, without the swing and static decks} -body {
    xorchain::deckKinds [xorchain::point {kit tt}]
} -result {chain_a_b0 chain_a_b1 chain_b_a0 chain_b_a1 energy}

test xor-chain-held {a held 0 sits on a 0.6 V source and a held 1 on PHI, on every copy's other pin} -body {
    lassign [chain::deck tt a_b0 [xorchain::chain a_b0] cell.spice] low
    lassign [chain::deck tt b_a1 [xorchain::chain b_a1] cell.spice] high
    list [regexp -all -line -inline {^vlow_.*$} $low] [regexp -all -line -inline {^vlow_.*$} $high] \
        [llength [regexp -all -line -inline {^x\S+ \S+ low_b \S+ phi } $low]] \
        [llength [regexp -all -line -inline {^x\S+ phi \S+ \S+ phi } $high]]
} -result {{{vlow_b low_b 0 0.6}} {} 21 21}

test xor-chain-senses {a held 0 passes the switching pin at every stage, a held 1 inverts it} -body {
    list [lsort -unique [senses a_b0]] [lsort -unique [senses b_a1]] \
        [lmap position {1 2 3 4} {chain::stageEdge rise $position [senses a_b0]}] \
        [lmap position {1 2 3 4} {chain::stageEdge rise $position [senses a_b1]}]
} -result {positive_unate negative_unate {rise rise rise rise} {rise fall rise fall}}

test xor-chain-guard {stage 3 is timed only where every node up to its output crossed on every edge of the train} -body {
    lassign [chain::deck tt a_b0 [xorchain::chain a_b0] cell.spice] text
    set before [string range $text 0 [string first "meas tran d3 " $text]]
    list [regexp -line -inline {^if .*$} [string range $before [string last "\nif " $before] end]] \
        [llength [regexp -all -line -inline {^meas tran d3 } $text]] [llength [regexp -all -line -inline {^if c0 } $text]]
} -result {{{if c0 > 4.5 and c1 > 4.5 and c2 > 4.5 and c3 > 4.5}} 40 240}

test xor-chain-trains {the chain input runs trains of five edges 10, 1, 2 and 4 ns apart, each spacing from a rise and then from a fall, between 0.6 and 1.8 V in 40 ps from 50 to 80%} -body {
    lassign [chain::deck tt a_b1 [xorchain::chain a_b1] cell.spice] text
    set waves [regexp -all -line -inline {^alter @vin.*$} $text]
    set falls [lmap index {1 3 5 7} {
        set swapped [join [lmap word [split [lindex $waves $index-1]] {
            switch -exact -- $word 0.6 {string cat 1.8} 1.8 {string cat 0.6} default {set word}
        }]]
        expr {[lindex $waves $index] eq $swapped}
    }]
    list {*}[lmap index {0 2 4 6} {lindex $waves $index}] $falls
} -result {{alter @vin[pwl] = [ 0 0.6 1.000000e-10 0.6 2.333333e-10 1.8 1.010000e-08 1.8 1.023333e-08 0.6 2.010000e-08 0.6 2.023333e-08 1.8 3.010000e-08 1.8 3.023333e-08 0.6 4.010000e-08 0.6 4.023333e-08 1.8 1 1.8 ]}\
    {alter @vin[pwl] = [ 0 0.6 1.000000e-10 0.6 2.333333e-10 1.8 1.100000e-09 1.8 1.233333e-09 0.6 2.100000e-09 0.6 2.233333e-09 1.8 3.100000e-09 1.8 3.233333e-09 0.6 4.100000e-09 0.6 4.233333e-09 1.8 1 1.8 ]}\
    {alter @vin[pwl] = [ 0 0.6 1.000000e-10 0.6 2.333333e-10 1.8 2.100000e-09 1.8 2.233333e-09 0.6 4.100000e-09 0.6 4.233333e-09 1.8 6.100000e-09 1.8 6.233333e-09 0.6 8.100000e-09 0.6 8.233333e-09 1.8 1 1.8 ]}\
    {alter @vin[pwl] = [ 0 0.6 1.000000e-10 0.6 2.333333e-10 1.8 4.100000e-09 1.8 4.233333e-09 0.6 8.100000e-09 0.6 8.233333e-09 1.8 1.210000e-08 1.8 1.223333e-08 0.6 1.610000e-08 0.6 1.623333e-08 1.8 1 1.8 ]} {1 1 1 1}}

test xor-chain-edges {a held 1 times the first stage on each edge of a train in turn at 1.2 V, the k-th edge of a sense at its k-th crossing} -body {
    lassign [chain::deck tt a_b1 [xorchain::chain a_b1] cell.spice] text
    lrange [regexp -all -line -inline {^meas tran d1 .*$} $text] 0 4
} -result {{meas tran d1 trig v(in) val=1.2 rise=1 targ v(n1) val=1.20006 fall=1}\
    {meas tran d1 trig v(in) val=1.2 fall=1 targ v(n1) val=1.20006 rise=1}\
    {meas tran d1 trig v(in) val=1.2 rise=2 targ v(n1) val=1.20006 fall=2}\
    {meas tran d1 trig v(in) val=1.2 fall=2 targ v(n1) val=1.20006 rise=2}\
    {meas tran d1 trig v(in) val=1.2 rise=3 targ v(n1) val=1.20006 fall=3}}

test xor-chain-tail {each train ends 1 ns past its last input edge and 2 ns more for each of the five stages} -body {
    lassign [chain::deck tt b_a0 [xorchain::chain b_a0] cell.spice] text
    lmap line [regexp -all -line -inline {^tran .*$} $text] {lindex $line 2}
} -result {5.123333e-08 5.123333e-08 1.523333e-08 1.523333e-08 1.923333e-08 1.923333e-08 2.723333e-08 2.723333e-08}

test xor-swing-samples {the swing deck samples levels 4 to 7 at their last PHI crest at 100 MHz} -body {
    regexp -all -line -inline {^meas tran s_symmetric_\d find \S+ at=\S+$} [xorchain::swingDeck ss cell.spice]
} -result {{meas tran s_symmetric_4 find v(y_symmetric) at=2.312500e-08}\
    {meas tran s_symmetric_5 find v(y_symmetric) at=2.812500e-08}\
    {meas tran s_symmetric_6 find v(y_symmetric) at=3.312500e-08}\
    {meas tran s_symmetric_7 find v(y_symmetric) at=3.812500e-08}}

test xor-static-pairs {the static deck holds the static bench's level runs of tl_xor2_1 and echoes their worst levels} -body {
    set text [xorchain::staticDeck ss cell.spice load.spice]
    list [llength [regexp -all -line -inline {^xxor2_1_\d\d_\d\d } $text]] \
        [llength [regexp -all -line -inline {^xxor2_1_\d\d_\d\dl\d } $text]] \
        [regexp -line -inline {^vxor2_1_10_01_b .*$} $text] \
        [regexp -line -inline {^tran .*$} $text] [regexp -line -inline {^echo "== level .*$} $text]
} -result {12 48 {{vxor2_1_10_01_b xor2_1_10_01_b 0 pwl(0 0.72 1n 0.72 1.1n 1.62)}} {{tran 5e-12 1.120000e-08 0 5e-12}} {{echo "== level 1 low=$&xor2_1_low high=$&xor2_1_high"}}}

test xor-static-bench {the static deck's level runs are those of the committed static bench} -body {
    set text [xorchain::staticDeck tt cell.spice load.spice]
    set bench [char::readText [file join $root benches static.sp] "static bench"]
    set runs [regexp -all -line -inline {^[vx]xor2_1_\S+ .*$} $text]
    list [llength $runs] [expr {[llength $runs] == [llength [lmap line $runs {
        if {[string first $line\n $bench] < 0} continue
        set line
    }]]}]
} -result {84 1}

# Readers
puts "xor: readers"
test xor-worst-last {the worst of the kept runs wins when it comes last, in the fifth edge of the 4 ns train} -body {
    set figures [sizing::chainFigures [chainLog rising.log a_b1 rising $denseFour] tl_xor2_1 [senses a_b1]]
    lmap edge {fall rise} {format "%s %.0f" [dict get $figures ${edge}Run] [dict get $figures $edge]}
} -result {{4ns/5 225} {4ns/5 425}}

test xor-worst-first {the worst of the kept runs wins when it comes first, in the run from the DC state} -body {
    set figures [sizing::chainFigures [chainLog falling.log a_b1 falling $denseFour] tl_xor2_1 [senses a_b1]]
    lmap edge {fall rise} {format "%s %.0f" [dict get $figures ${edge}Run] [dict get $figures $edge]}
} -result {{10ns/1 199} {10ns/1 399}}

test xor-stage-sense {a held 0 times stage 3 on the chain input's own edge, every run of the 10 ns and dense trains in order} -body {
    dict map {edge runs} [dict get [sizing::stageDelays [chainLog same.log a_b0 rising $denseFour] tl_xor2_1 \
            [senses a_b0]] edges] {
        dict map {run delay} $runs {format %.0f $delay}
    }
} -result {fall {10ns/1 401 10ns/2 402 10ns/3 403 10ns/4 404 10ns/5 405 4ns/1 421 4ns/2 422 4ns/3 423 4ns/4 424 4ns/5 425}\
    rise {10ns/1 201 10ns/2 202 10ns/3 203 10ns/4 204 10ns/5 205 4ns/1 221 4ns/2 222 4ns/3 223 4ns/4 224 4ns/5 225}}

test xor-stage-sense-inverting {a held 1 times stage 3 on the edge opposite the chain input's, every run of the 10 ns and dense trains in order} -body {
    dict map {edge runs} [dict get [sizing::stageDelays [chainLog inverting.log a_b1 rising $denseFour] tl_xor2_1 \
            [senses a_b1]] edges] {
        dict map {run delay} $runs {format %.0f $delay}
    }
} -result {fall {10ns/1 201 10ns/2 202 10ns/3 203 10ns/4 204 10ns/5 205 4ns/1 221 4ns/2 222 4ns/3 223 4ns/4 224 4ns/5 225}\
    rise {10ns/1 401 10ns/2 402 10ns/3 403 10ns/4 404 10ns/5 405 4ns/1 421 4ns/2 422 4ns/3 423 4ns/4 424 4ns/5 425}}

test xor-stage-swallowed {a chain that swallows a train of every candidate keeps its 10 ns runs, and its words list the swallowed trains} -body {
    set figures [sizing::chainFigures [chainLog swallowed.log a_b0 rising [dict merge $denseFour {4ns {rise 2}}]] \
        tl_xor2_1 [senses a_b0]]
    list [dict get $figures swallowed] [format "%s %.0f" [dict get $figures riseRun] [dict get $figures rise]] \
        [sizing::chainText $figures]
} -result {{1ns {rise 2} 2ns {rise 4} 4ns {rise 2}} {10ns/5 205} {stage 3 worst fall 405 ps (10ns/5), worst rise 205 ps (10ns/5), no dense spacing, the 1ns train from rise swallowed at stage 2, the 2ns train from rise swallowed at stage 4, the 4ns train from rise swallowed at stage 2}}

test xor-stage-swallowed-stage {a 2 ns train swallowed at stage 3, or at stage 4 past the measured stage, leaves the runs of the 4 ns trains} -body {
    lmap from {3 4} {
        set read [sizing::stageDelays [chainLog swallowed$from.log a_b0 rising [list 1ns {rise 2} 2ns [list rise $from]]] \
            tl_xor2_1 [senses a_b0]]
        list [dict keys [dict get $read edges rise]] [dict get $read swallowed] [dict get $read dense]
    }
} -result {{{10ns/1 10ns/2 10ns/3 10ns/4 10ns/5 4ns/1 4ns/2 4ns/3 4ns/4 4ns/5} {1ns {rise 2} 2ns {rise 3}} 4ns}\
    {{10ns/1 10ns/2 10ns/3 10ns/4 10ns/5 4ns/1 4ns/2 4ns/3 4ns/4 4ns/5} {1ns {rise 2} 2ns {rise 4}} 4ns}}

test xor-table-runs {the table gives each case's worst fall and rise with their runs, and the swallowed trains} -body {
    set result [xorchain::point {kit tt}]
    foreach case {a_b0 a_b1 b_a0 b_a1} {
        set swallowed [expr {$case eq "a_b0" ? [dict merge $denseFour {4ns {rise 2}}] : $denseFour}]
        dict set result chains $case [sizing::chainFigures [chainLog $case.log $case rising $swallowed] tl_xor2_1 \
            [senses $case]]
    }
    lrange [split [lindex [split [xorchain::table [list $result]] \n] 2] |] 11 15
} -result {{ 405 (10ns/5) / 205 (10ns/5), the 1ns train from rise swallowed at stage 2, the 2ns train from rise swallowed at stage 4, the 4ns train from rise swallowed at stage 2 }\
    { 225 (4ns/5) / 425 (4ns/5), the 1ns train from rise swallowed at stage 2, the 2ns train from rise swallowed at stage 4 }\
    { 425 (4ns/5) / 225 (4ns/5), the 1ns train from rise swallowed at stage 2, the 2ns train from rise swallowed at stage 4 }\
    { 225 (4ns/5) / 425 (4ns/5), the 1ns train from rise swallowed at stage 2, the 2ns train from rise swallowed at stage 4 }\
    { 850 }}

test xor-stage-swallowed-sparse {a chain log whose 10 ns train is swallowed, losing its run from the DC state, fails} -body {
    sizing::stageDelays [chainLog sparse.log a_b0 rising [dict merge $denseFour {10ns {fall 4}}]] tl_xor2_1 [senses a_b0]
} -returnCodes error -match glob -result {*: the 10ns train from fall swallowed at stage 4, and a point must pass every edge of its 10 ns trains}

test xor-stage-swallowed-dc {a run from the DC state that says passed=0 while its train passed fails} -body {
    set text [char::readText [chainLog good.log a_b0 rising] log]
    sizing::stageDelays [writeFile dc.log [regsub {passed=1 delay=\S+} $text "passed=0 delay=0"]] tl_xor2_1 [senses a_b0]
} -returnCodes error -match glob -result {*: stage 1 says passed=0 against the crossings of its train}

test xor-stage-unflagged {a stage record that says neither passed=1 nor passed=0 fails} -body {
    set text [char::readText [chainLog good.log a_b0 rising] log]
    sizing::stageDelays [writeFile unflagged.log [regsub {passed=1 } $text ""]] tl_xor2_1 [senses a_b0]
} -returnCodes error -match glob -result {*stage 1 says neither passed=1 nor passed=0}

test xor-stage-garbled {a chain log with a garbled delay fails} -body {
    set text [char::readText [chainLog good.log a_b0 rising] log]
    sizing::stageDelays [writeFile garbled.log [regsub {delay=\S+\n} $text "delay=nan.\n"]] tl_xor2_1 [senses a_b0]
} -returnCodes error -match glob -result {*stage 1: delay is 'nan.', which is no number}

test xor-stage-uneven {a chain log whose node crossed an even number of times fails} -body {
    set text [char::readText [chainLog good.log a_b0 rising] log]
    sizing::stageDelays [writeFile uneven.log [regsub {(== count 3 [^\n]*) crossings=5} $text {\1 crossings=4}]] tl_xor2_1 \
        [senses a_b0]
} -returnCodes error -match glob -result {*node 2 crossed 4 times in the 10ns train from rise*}

test xor-stage-missing {a missing chain log fails} -body {
    sizing::stageDelays [file join $scratch none.log] tl_xor2_1 [senses a_b0]
} -returnCodes error -match glob -result {no ngspice output*}

test xor-stage-short {a chain log short of a run fails} -body {
    set lines [split [string trim [char::readText [chainLog good.log a_b0 rising] log]] \n]
    sizing::stageDelays [writeFile short.log [join [lrange $lines 0 end-6] \n]\n] tl_xor2_1 [senses a_b0]
} -returnCodes error -match glob -result {*195 of 200 stages}

test xor-stage-wrong-sense {a chain log of an inverting case read as a held 0 fails} -body {
    sizing::stageDelays [chainLog inverting.log a_b1 rising] tl_xor2_1 [senses a_b0]
} -returnCodes error -match glob -result {*stage 2 has input edge fall, expected rise}

test xor-stage-ngspice-error {a chain log with an ngspice complaint fails} -body {
    set text [char::readText [chainLog good.log a_b0 rising] log]
    sizing::stageDelays [writeFile error.log "Error: measure  d3  trig(TARG) : out of interval\n$text"] tl_xor2_1 \
        [senses a_b0]
} -returnCodes error -match glob -result {ngspice: *out of interval}

test xor-swing-orders {the high is the least sample while X is 1 and the low the greatest while X is 0, in both orders} -body {
    set first [xorchain::swing [swingLog first.log {symmetric {0.60 1.70 1.75 0.55} unsymmetrical {0.65 1.72 1.71 0.70}}]]
    set second [xorchain::swing [swingLog second.log {symmetric {0.55 1.75 1.70 0.60} unsymmetrical {0.70 1.71 1.72 0.65}}]]
    list $first [expr {$first eq $second}]
} -result {{symmetric {low 0.6 high 1.7} unsymmetrical {low 0.7 high 1.71}} 1}

test xor-swing-margins {a level just past its bound gives a negative margin, one just inside a positive one} -body {
    set past [xorchain::swingMargins [xorchain::swing [swingLog past.log \
        {symmetric {0.60 1.619 1.75 0.55} unsymmetrical {0.65 1.72 1.71 0.721}}]]]
    set inside [xorchain::swingMargins [xorchain::swing [swingLog inside.log \
        {symmetric {0.60 1.621 1.75 0.55} unsymmetrical {0.65 1.72 1.71 0.719}}]]]
    lmap margin [concat $past $inside] {format %.3f $margin}
} -result {-0.001 -0.001 0.001 0.001}

test xor-swing-garbled {a swing log with a sample that is no number fails} -body {
    xorchain::swing [swingLog garbled.log {symmetric {0.60 1.70 nan 0.55} unsymmetrical {0.65 1.72 1.71 0.70}}]
} -returnCodes error -match glob -result {*value is 'nan', which is no number}

test xor-swing-wrong-level {a sample whose expected output contradicts the function fails} -body {
    set text [char::readText [swingLog good.log {symmetric {0.60 1.70 1.75 0.55} unsymmetrical {0.65 1.72 1.71 0.70}}] log]
    xorchain::swing [writeFile wrong.log [string map {"level=4 a=0 b=0 expected=0" "level=4 a=0 b=0 expected=1"} $text]]
} -returnCodes error -match glob -result {*sample 1 expects 1, the function gives 0}

test xor-swing-unknown-set {a sample of a clock set the runner does not drive fails} -body {
    set text [char::readText [swingLog good.log {symmetric {0.60 1.70 1.75 0.55} unsymmetrical {0.65 1.72 1.71 0.70}}] log]
    xorchain::swing [writeFile unknown.log [string map {"8 run=unsymmetrical" "8 run=nokit"} $text]]
} -returnCodes error -match glob -result {*sample 8 is of no clock set 'nokit'}

test xor-static-levels {the static reader gives the echoed greatest low and least high} -body {
    xorchain::static [staticLog good.log 1.7 0.45]
} -result {high 1.7 low 0.45}

test xor-static-missing {a static log without its record fails} -body {
    xorchain::static [writeFile short.log "xor2_1_low_V = 0.45\nxor2_1_high_V = 1.7\n"]
} -returnCodes error -match glob -result {*0 of 1 levels}

test xor-static-no-high {a static record without its high fails} -body {
    xorchain::static [writeFile nohigh.log "== level 1 low=0.45\n"]
} -returnCodes error -match glob -result {*no high level}

test xor-static-garbled {a static record whose level is no number fails} -body {
    xorchain::static [writeFile garbled.log "== level 1 low=0.45 high=\n"]
} -returnCodes error -match glob -result {*has no value of high}

# Command line
puts "xor: command line"
test xor-usage {a run with no points is a usage error} -body {
    catch {exec tclsh $runner -jobs 2} message options
    list [lindex [dict get $options -errorcode] end] [string match usage:* $message]
} -result {2 1}

test xor-command-read {reading a point that was never run fails} -body {
    catch {exec tclsh $runner -read "schematic tt 9.99 0.42 5x1.74 1.26 1.26 0.74 0.74 11x1.74"} message options
    list [lindex [dict get $options -errorcode] end] [string match "xor: no ngspice output *" $message]
} -result {1 1}

# Energy against a hand figure: over two periods of A the output rises once, so the 10 fF load alone takes C Vdd^2 / 2
# = 16.2 fJ an input period from the kit's 1.8 V supply, and the kit XOR's own nodes and crowbar current add less
# than that again
test xor-energy-kit {the kit XOR takes at least half of C Vdd^2 an input period, and less than C Vdd^2} -body {
    puts "xor: running the kit twin's energy deck at tt"
    set point [xorchain::point {kit tt}]
    set folder [sizing::folder $point]
    char::writeText [file join $folder energy deck.sp] \
        [sizing::energyDeck tl_xor2_1 tt [sizing::writeNetlist $point] $sizing::kitSupplies]
    set here [pwd]
    cd [file join $folder energy]
    set failed [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message"
    }
    set energy [dict get [sizing::energies [file join $folder energy ngspice.log] 1] static energy]
    puts [format "xor: kit twin %.2f fJ an input period" $energy]
    expr {$energy >= 16.2 && $energy < 32.4}
} -result 1

cleanupTests
