# Sizing runner tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set runner [file join $root tests cases sizing sizing.tcl]
source $runner
set scratch [makeDirectory sizing-scratch]
set sizing::build $scratch

proc writeFile {name text} {
    set path [file join $::scratch $name]
    char::writeText $path $text
    return $path
}

# Write a tl_inv_1 chain log as chain::transients records it, spacing by spacing with both first edges of a
# spacing together: each node's crossings, then the stages and path of each edge. Stage delays in ns come from a
# command of the run's input edge, the run and the position. A train in swallowed (TRAIN -> FIRST -> node) crosses
# three times from that node on, and its stages from there and its path say passed=0. The trains are those of
# chain::trains unless labels names some, and the trains of the labels in skipped did not run: their records say
# ran=0, as chain::trainSkipped echoes them.
proc chainLog {name delay {swallowed {}} {labels {}} {skipped {}}} {
    if {![llength $labels]} {
        set labels [dict keys [chain::trains]]
    }
    set text ""
    set counts 0
    set stages 0
    set paths 0
    foreach label $labels {
        foreach first {rise fall} {
            set ran [expr {$label ni $skipped}]
            set mark [expr {$ran ? "" : " ran=0"}]
            set lost [expr {[dict exists $swallowed $label $first] ? [dict get $swallowed $label $first] : 6}]
            for {set node 0} {$node <= 5} {incr node} {
                append text "== count [incr counts] train=$label first=$first node=$node\
                    crossings=[expr {!$ran ? 0 : $node < $lost ? 5 : 3}]$mark\n"
            }
            set edge $first
            for {set index 1} {$index <= 5} {incr index} {
                set total 0.0
                for {set position 1} {$position <= 5} {incr position} {
                    set value [{*}$delay $edge $label/$index $position]
                    set total [expr {$total + $value}]
                    set figures [expr {$ran && $position < $lost ? "passed=1 delay=[expr {$value * 1e-9}]"
                        : "passed=0 delay=0"}]
                    append text "== stage [incr stages] run=$label/$index edge=[chain::stageEdge $edge $position]\
                        position=$position $figures$mark\n"
                }
                set figures [expr {$ran && $lost > 5 ? "passed=1 delay=[expr {$total * 1e-9}]" : "passed=0 delay=0"}]
                append text "== path [incr paths] run=$label/$index edge=$edge $figures$mark\n"
                set edge [chain::flip $edge]
            }
        }
    }
    return [writeFile $name $text]
}

# Train offsets of stage 3 in ps: the 1 ns and 4 ns trains are slower than the 2 ns trains, so that a reader that
# kept them beside a dense spacing of 2 ns would take its worst run from them
set offsets {10ns 0 1ns 30 2ns 20 4ns 40}

# Give stage 3 a delay of 0.2 ns on a rising input and 0.4 ns on a falling one, plus 1 ps for each edge of the
# train and the train's offset, and the other stages 0.1 ns
proc stageThree {input run position} {
    if {$position != 3} {
        return 0.1
    }
    lassign [split $run /] label index
    return [expr {($input eq "rise" ? 0.2 : 0.4) + 0.001 * $index + 0.001 * [dict get $::offsets $label]}]
}

# Give stage 3 delays that fall with each edge of the train and by the train's offset
proc stageFalling {input run position} {
    if {$position != 3} {
        return 0.1
    }
    lassign [split $run /] label index
    return [expr {($input eq "rise" ? 0.2 : 0.4) - 0.001 * $index - 0.001 * [dict get $::offsets $label]}]
}

# Swallowed trains of a tl_inv_1 fanout-4 chain as the derate chains find it: its 1 ns trains swallow at stage 2,
# so its dense spacing is 2 ns
set denseTwo {1ns {rise 2 fall 2}}

# Points
puts "sizing: points"
test sizing-point-cell {a cell with no sizing fails} -body {
    sizing::point {tl_nor2_1 kit tt}
} -returnCodes error -match glob -result {no sizing of tl_nor2_1*}

test sizing-point-kind {an unknown netlist kind fails} -body {
    sizing::point {tl_inv_1 layout tt}
} -returnCodes error -match glob -result {no netlist kind 'layout'*}

test sizing-point-corner {an unknown corner fails} -body {
    sizing::point {tl_inv_1 kit ff}
} -returnCodes error -match glob -result {no corner 'ff'*}

test sizing-point-widths {a schematic point with three widths fails} -body {
    sizing::point {tl_inv_1 schematic tt 1.26 0.65 0.42}
} -returnCodes error -match glob -result {a schematic point takes 4 widths*}

test sizing-point-garbled-width {a width that is no number fails} -body {
    sizing::point {tl_inv_1 schematic tt 1.26 wide 0.42 6.96}
} -returnCodes error -result {width 'wide' is no positive number}

test sizing-point-no-fingers {a width of no fingers fails} -body {
    sizing::point {tl_inv_1 schematic tt 1.26 0.65 0.42 0x1.74}
} -returnCodes error -result {width '0x1.74' has no fingers}

test sizing-point-default-netlist {an extracted point takes the cell's extracted netlist by default} -body {
    dict get [sizing::point {tl_nand2_1 extracted ss}] netlist
} -result [file join $root build extracted tl_nand2_1.spice]

# Netlists
puts "sizing: netlists"
test sizing-schematic-diffusion {each device has an unshared contacted diffusion 0.29 um long} -body {
    set text [sizing::schematic tl_inv_1 {wp 1.26 wn 0.65 wd1 0.42 wd2 6.96}]
    regexp -line -inline {^xpd .*$} $text
} -result {{xpd Y A X VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88}}

test sizing-schematic-fingers {a width of four fingers gives four devices of the finger width} -body {
    set text [sizing::schematic tl_inv_1 {wp 1.26 wn 0.65 wd1 0.42 wd2 4x1.74}]
    regexp -all -line -inline {^xd2\S*|w=\S+$} [join [regexp -all -line -inline {^xd2\S* .* w=\S+} $text] \n]
} -result {xd2_1 w=1.74 xd2_2 w=1.74 xd2_3 w=1.74 xd2_4 w=1.74}

test sizing-schematic-nand2 {the NAND2's pull-downs are in series through N1} -body {
    set text [sizing::schematic tl_nand2_1 {wp 0.92 wn 0.65 wd1 0.42 wd2 10.44}]
    list [regexp -line {^\.subckt tl_nand2_1 A B Y PHI PHIB VGND$} $text] \
        [regexp -all -line -inline {^xn[ab] \S+ \S+ \S+} $text]
} -result {1 {{xna Y A N1} {xnb N1 B X}}}

test sizing-extracted-missing {a missing netlist fails} -body {
    sizing::extracted tl_inv_1 [file join $scratch none.spice]
} -returnCodes error -match glob -result {no extracted netlist of tl_inv_1*}

test sizing-extracted-garbled {a netlist without the cell's subcircuit fails} -body {
    sizing::extracted tl_inv_1 [writeFile garbled.spice "X0 PHIB x x VGND sky130_fd_pr__nfet_01v8 w=1.74\n%%\n"]
} -returnCodes error -match glob -result {no subcircuit tl_inv_1 in *}

test sizing-extracted-ports {a netlist whose cell lacks PHIB fails} -body {
    sizing::extracted tl_inv_1 [writeFile ports.spice ".subckt tl_inv_1 A Y PHI VGND\n.ends\n"]
} -returnCodes error -match glob -result {*tl_inv_1 has ports A Y PHI VGND, expected A Y PHI PHIB VGND}

test sizing-extracted-wrong-cell {a netlist of another cell fails} -body {
    sizing::extracted tl_nand2_1 [file join $root build extracted tl_inv_1.spice]
} -returnCodes error -match glob -result {no subcircuit tl_nand2_1 in *}

test sizing-extracted-garbled-device {a netlist with a garbled device fails in ngspice} -body {
    set path [writeFile device.spice ".subckt tl_inv_1 A Y PHI PHIB VGND\nX0 Y A\n.ends\n"]
    sizing::run [list [sizing::point [list tl_inv_1 extracted tt $path]]] 1
} -returnCodes error -result {ngspice runs failed: child process exited abnormally}

test sizing-kit-ports {the kit twin takes PHI on VPWR and VPB, and VGND on VGND and VNB} -body {
    regexp -all -line -inline {^xtwin .*$} [sizing::kit tl_nand2_1]
} -result {{xtwin A B VGND VGND PHI PHI Y sky130_fd_sc_hd__nand2_1}}

test sizing-kit-missing {a kit twin that is not in the kit fails} -body {
    set twins $sizing::twins
    dict set sizing::twins tl_inv_1 nokit
    catch {sizing::kit tl_inv_1} message
    set sizing::twins $twins
    string match "no subcircuit nokit in *sky130_fd_sc_hd.spice" $message
} -result 1

# Decks
puts "sizing: decks"
test sizing-decks-threads {both decks of a point run ngspice on one thread} -body {
    set point [sizing::point {tl_inv_1 schematic tt 1.26 0.65 0.42 6.96}]
    sizing::prepare $point
    lmap kind {chain energy} {
        regexp {\.control\nset num_threads=1\n} [char::readText [file join [sizing::folder $point] $kind deck.sp] deck]
    }
} -result {1 1}

test sizing-energy-window {each clock set integrates its PHI and PHIB power from 2 Ts to 4 Ts} -body {
    set text [sizing::energyDeck tl_inv_1 tt cell.spice $sizing::clockSets]
    list [regexp -all -line -inline {^meas tran e_.*$} $text] \
        [regexp -all -line -inline {^let p_symmetric .*$} $text] [regexp -line {^tran \S+ 4\.0+e-07 } $text]
} -result {{{meas tran e_symmetric integ p_symmetric from=2.000000e-07 to=4.000000e-07}\
    {meas tran e_unsymmetrical integ p_unsymmetrical from=2.000000e-07 to=4.000000e-07}}\
    {{let p_symmetric = -v(phi_symmetric) * i(vphi_symmetric) - v(phib_symmetric) * i(vphib_symmetric)}} 1}

test sizing-energy-inputs {A has period 1/fx and B 2/fx, with 0.1 ns edges, and the clocks run at 4 fx} -body {
    set text [sizing::energyDeck tl_nand2_1 tt cell.spice $sizing::clockSets]
    list {*}[regexp -all -line -inline {^v[ab] .*$} $text] {*}[regexp -all -line -inline {^vphi.*$} $text]
} -result {{va a 0 pulse(0 1.8 5e-08 1e-10 1e-10 4.99e-08 1e-07)} {vb b 0 pulse(0 1.8 1e-07 1e-10 1e-10 9.99e-08 2e-07)}\
    {vphi_symmetric phi_symmetric 0 sin(1.35 0.45 4e+07)} {vphib_symmetric phib_symmetric 0 sin(0.45 -0.45 4e+07)}\
    {vphi_unsymmetrical phi_unsymmetrical 0 sin(1.59906 0.15 4e+07)}\
    {vphib_unsymmetrical phib_unsymmetrical 0 sin(0.75 -0.75 4e+07)}}

# Readers
puts "sizing: readers"
test sizing-worst-last {the worst run wins when it comes last} -body {
    sizing::worst {10ns/1 0.2 10ns/2 0.3 2ns/5 0.5}
} -result {2ns/5 0.5}

test sizing-worst-first {the worst run wins when it comes first} -body {
    sizing::worst {10ns/1 0.5 10ns/2 0.3 2ns/5 0.2}
} -result {10ns/1 0.5}

test sizing-worst-none {no runs fail} -body {
    sizing::worst {}
} -returnCodes error -result {no runs to pick the worst of}

test sizing-balance-orders {the imbalance divides by the smaller edge in both orders} -body {
    list [sizing::balance 200.0 300.0] [sizing::balance 300.0 200.0]
} -result {{500.0 50.0} {500.0 50.0}}

test sizing-stage-edges {a rising chain input times stage 3 falling, every run of the 10 ns and dense trains in train and edge order} -body {
    set read [sizing::stageDelays [chainLog chain.log stageThree $denseTwo] tl_inv_1]
    list [dict get $read trains] [dict get $read dense] \
        [dict map {edge runs} [dict get $read edges] {dict map {run delay} $runs {format %.0f $delay}}]
} -result {{10ns 10e-9 2ns 2e-9} 2ns {fall {10ns/1 201 10ns/2 202 10ns/3 203 10ns/4 204 10ns/5 205 2ns/1 221 2ns/2 222\
    2ns/3 223 2ns/4 224 2ns/5 225} rise {10ns/1 401 10ns/2 402 10ns/3 403 10ns/4 404 10ns/5 405 2ns/1 421 2ns/2 422\
    2ns/3 423 2ns/4 424 2ns/5 425}}}

test sizing-stage-spacing {the dense train is the densest that every stage passed, whether a sparser one passed or swallowed} -body {
    lmap swallowed {{} {1ns {fall 5}} {1ns {rise 2} 2ns {fall 4}} {2ns {rise 2}}} {
        set read [sizing::stageDelays [chainLog dense.log stageThree $swallowed] tl_inv_1]
        list [dict get $read dense] [lsort -unique [lmap run [dict keys [dict get $read edges fall]] {
            lindex [split $run /] 0
        }]]
    }
} -result {{1ns {10ns 1ns}} {2ns {10ns 2ns}} {4ns {10ns 4ns}} {1ns {10ns 1ns}}}

test sizing-worst-runs-last {the worst of the kept runs wins when it comes last, in the fifth edge of the 2 ns train} -body {
    set figures [sizing::chainFigures [chainLog rising.log stageThree $denseTwo] tl_inv_1]
    lmap edge {fall rise} {format "%s %.0f" [dict get $figures ${edge}Run] [dict get $figures $edge]}
} -result {{2ns/5 225} {2ns/5 425}}

test sizing-worst-runs-first {the worst of the kept runs wins when it comes first, in the run from the DC state} -body {
    set figures [sizing::chainFigures [chainLog falling.log stageFalling $denseTwo] tl_inv_1]
    lmap edge {fall rise} {format "%s %.0f" [dict get $figures ${edge}Run] [dict get $figures $edge]}
} -result {{10ns/1 199} {10ns/1 399}}

test sizing-stage-swallowed {a 2 ns train swallowed at stage 3, or at stage 4 past the measured stage, moves the dense spacing to 4 ns} -body {
    lmap from {3 4} {
        set figures [sizing::chainFigures [chainLog swallowed$from.log stageThree [dict merge $denseTwo \
            [list 2ns [list fall $from]]]] tl_inv_1]
        list [dict keys [dict get $figures edges rise]] [dict get $figures swallowed] \
            [format "%s %.0f" [dict get $figures riseRun] [dict get $figures rise]]
    }
} -result {{{10ns/1 10ns/2 10ns/3 10ns/4 10ns/5 4ns/1 4ns/2 4ns/3 4ns/4 4ns/5} {1ns {rise 2 fall 2} 2ns {fall 3}} {4ns/5 445}}\
    {{10ns/1 10ns/2 10ns/3 10ns/4 10ns/5 4ns/1 4ns/2 4ns/3 4ns/4 4ns/5} {1ns {rise 2 fall 2} 2ns {fall 4}} {4ns/5 445}}}

test sizing-stage-swallowed-row {the row names the swallowed trains, and the row and the table give the runs of the dense train} -body {
    set figures [sizing::chainFigures [chainLog swallowed.log stageThree [dict merge $denseTwo {2ns {fall 2}}]] tl_inv_1]
    set result [dict merge [sizing::point {tl_inv_1 kit tt}] $figures {
        sum 620.0 imbalance 91.0 energies {static {energy 35.8 low 0 high 1.8}}
    }]
    list [regexp -inline {rise \(.*?\) ps, [^,]*, [^,]*, [^,]*,} [sizing::row $result]] \
        [lindex [split [lindex [split [sizing::table [list $result]] \n] 2] |] 9]
} -result {{{rise (10ns/1 401, 10ns/2 402, 10ns/3 403, 10ns/4 404, 10ns/5 405, 4ns/1 441, 4ns/2 442, 4ns/3 443, 4ns/4 444, 4ns/5 445) ps, the 1ns train from rise swallowed at stage 2, the 1ns train from fall swallowed at stage 2, the 2ns train from fall swallowed at stage 2,}}\
    { 10ns 401 / 402 / 403 / 404 / 405, 4ns 441 / 442 / 443 / 444 / 445 }}

test sizing-stage-no-dense {a chain that swallows every candidate keeps its 10 ns runs alone and says it has no dense spacing} -body {
    set figures [sizing::chainFigures [chainLog nodense.log stageThree [dict merge $denseTwo {2ns {rise 3} 4ns {fall 5}}]] \
        tl_inv_1]
    list [dict get $figures trains] [dict keys [dict get $figures edges fall]] [sizing::chainText $figures]
} -result {{10ns 10e-9} {10ns/1 10ns/2 10ns/3 10ns/4 10ns/5} {stage 3 worst fall 205 ps (10ns/5), worst rise 405 ps (10ns/5), no dense spacing, the 1ns train from rise swallowed at stage 2, the 1ns train from fall swallowed at stage 2, the 2ns train from rise swallowed at stage 3, the 4ns train from fall swallowed at stage 5}}

test sizing-stage-skipped {a chain log whose 4 ns trains did not run after its 2 ns trains passed reads at 2 ns, and one whose 2 ns trains did not run behind a swallowed 1 ns train fails} -body {
    set read [sizing::stageDelays [chainLog skipped.log stageThree $denseTwo {} {4ns}] tl_inv_1]
    list [dict get $read dense] [dict keys [dict get $read edges rise]] \
        [catch {sizing::stageDelays [chainLog behind.log stageThree $denseTwo {} {2ns 4ns}] tl_inv_1} message] \
        [file tail $message]
} -result {2ns {10ns/1 10ns/2 10ns/3 10ns/4 10ns/5 2ns/1 2ns/2 2ns/3 2ns/4 2ns/5} 1 {behind.log: the 2ns train did not run, and no denser one passed}}

test sizing-stage-text {the chain's words name its dense spacing} -body {
    sizing::chainText [sizing::chainFigures [chainLog chain.log stageThree $denseTwo] tl_inv_1]
} -result {stage 3 worst fall 225 ps (2ns/5), worst rise 425 ps (2ns/5), dense spacing 2ns, the 1ns train from rise swallowed at stage 2, the 1ns train from fall swallowed at stage 2}

test sizing-stage-swallowed-sparse {a chain log whose 10 ns train is swallowed at the last stage, past the measured one, fails} -body {
    sizing::stageDelays [chainLog sparse.log stageThree [dict merge $denseTwo {10ns {rise 5}}]] tl_inv_1
} -returnCodes error -match glob -result {*: the 10ns train from rise swallowed at stage 5, and a point must pass every edge of its 10 ns trains}

test sizing-stage-swallowed-dc {a chain log whose run from the DC state says passed=0 while its train passed fails} -body {
    set text [char::readText [chainLog chain.log stageThree $denseTwo] log]
    sizing::stageDelays [writeFile dc.log [regsub {passed=1 delay=\S+} $text "passed=0 delay=0"]] tl_inv_1
} -returnCodes error -match glob -result {*: stage 1 says passed=0 against the crossings of its train}

test sizing-stage-garbled {a chain log with a garbled delay fails} -body {
    set text [char::readText [chainLog chain.log stageThree $denseTwo] log]
    sizing::stageDelays [writeFile garbled.log [regsub {(== stage 3 \S+ \S+ \S+ passed=1) delay=\S+} $text {\1 delay=nan.}]] \
        tl_inv_1
} -returnCodes error -match glob -result {*stage 3: delay is 'nan.', which is no number}

test sizing-stage-garbled-count {a chain log whose crossings are no number fails} -body {
    set text [char::readText [chainLog chain.log stageThree $denseTwo] log]
    sizing::stageDelays [writeFile count.log [regsub {(== count 4 [^\n]*) crossings=5} $text {\1 crossings=many}]] tl_inv_1
} -returnCodes error -match glob -result {*count 4: crossings is 'many', which is no number}

test sizing-stage-missing {a missing chain log fails} -body {
    sizing::stageDelays [file join $scratch none.log] tl_inv_1
} -returnCodes error -match glob -result {no ngspice output*}

test sizing-stage-two-trains {a chain log of the 10 ns and 2 ns trains alone, without the other candidates, fails} -body {
    sizing::stageDelays [chainLog two.log stageThree {} {10ns 2ns}] tl_inv_1
} -returnCodes error -match glob -result {*: 24 of 48 counts}

test sizing-stage-other-order {a chain log whose trains ran in another order fails} -body {
    sizing::stageDelays [chainLog order.log stageThree {} {10ns 2ns 1ns 4ns}] tl_inv_1
} -returnCodes error -match glob -result {*count 13 is not of train 1ns}

test sizing-energy-read {an energy is per period of A in fJ} -body {
    sizing::energies [writeFile energy.log "== energy 1 run=symmetric periods=2 from=2e-07 to=4e-07\
        energy=2.6e-14 low=0.41 high=1.8\n"] 1
} -result {symmetric {energy 13.0 low 0.41 high 1.8}}

test sizing-energy-other-window {an energy over another window fails} -body {
    sizing::energies [writeFile energy.log "== energy 1 run=symmetric periods=2 from=2e-07 to=4.01e-07\
        energy=2.6e-14 low=0.41 high=1.8\n"] 1
} -returnCodes error -match glob -result {*expected 2 from 2e-07 to 4e-07 s}

test sizing-energy-missing {an energy log short of a clock set fails} -body {
    sizing::energies [writeFile energy.log "== energy 1 run=symmetric periods=2 from=2e-07 to=4e-07\
        energy=2.6e-14 low=0.41 high=1.8\n"] 2
} -returnCodes error -match glob -result {*1 of 2 energys}

# Probe join
puts "sizing: probe join"
set probeText "probe: tl_inv_1 schematic at ss, step 5p, in build/probe\n| wp | wn | wd | sym_high_V | sym_low_V\
    | unsym_high_V | unsym_low_V | static_high_V | static_low_V |\n|---|---|---|---|---|---|---|---|---|\n\
    | 1.26 | 0.65 | 6.96 | 1.796 | 0.5696 | 1.748 | 0.6144 | 1.8 | 0.4053 |\n"

test sizing-probe-join {a schematic point of the probe's widths takes its figures} -body {
    set probe [sizing::probeRows [writeFile probe.txt $probeText]]
    set point [sizing::point {tl_inv_1 schematic ss 1.26 0.65 0.42 6.96}]
    dict get [sizing::probeFigures $point [list $probe]] sym_low_V
} -result 0.5696

test sizing-probe-fingers {a point with D2 in fingers takes nothing from the probe's single D2} -body {
    set probe [sizing::probeRows [writeFile probe.txt $probeText]]
    sizing::probeFigures [sizing::point {tl_inv_1 schematic ss 1.26 0.65 0.42 4x1.74}] [list $probe]
} -result {}

test sizing-probe-other-d1 {a point with another D1 takes nothing} -body {
    set probe [sizing::probeRows [writeFile probe.txt $probeText]]
    sizing::probeFigures [sizing::point {tl_inv_1 schematic ss 1.26 0.65 0.5 6.96}] [list $probe]
} -result {}

test sizing-probe-other-corner {a point at another corner takes nothing} -body {
    set probe [sizing::probeRows [writeFile probe.txt $probeText]]
    sizing::probeFigures [sizing::point {tl_inv_1 schematic tt 1.26 0.65 0.42 6.96}] [list $probe]
} -result {}

test sizing-probe-garbled {a probe output with a figure that is no number fails} -body {
    sizing::probeRows [writeFile probe.txt [string map {0.5696 nan} $probeText]]
} -returnCodes error -match glob -result {*sym_low_V is 'nan', which is no number}

test sizing-probe-headless {a probe output without its first line fails} -body {
    sizing::probeRows [writeFile probe.txt [join [lrange [split $probeText \n] 1 end] \n]]
} -returnCodes error -match glob -result {*no 'probe: CELL KIND at CORNER' line first}

test sizing-table-figures {the table keeps two decimals of an energy and three of a probe level} -body {
    set result [dict merge [sizing::point {tl_inv_1 schematic ss 1.26 0.65 0.42 6.96}] {
        trains {10ns 1e-08 2ns 2e-09}
        edges {fall {10ns/1 193.0 10ns/2 213.0 10ns/3 214.0 10ns/4 213.4 10ns/5 214.0 2ns/1 193.0 2ns/2 212.6 2ns/3 230.0
            2ns/4 240.0 2ns/5 251.0} rise {10ns/1 375.0 10ns/2 316.0 10ns/3 331.0 10ns/4 330.0 10ns/5 331.0 2ns/1 375.0
            2ns/2 318.0 2ns/3 330.0 2ns/4 329.0 2ns/5 333.0}}
        fall 251.0 rise 375.0 sum 626.0 imbalance 49.4
        energies {symmetric {energy 8.6 low 0.4 high 1.8} unsymmetrical {energy 11.27 low 0.45 high 1.75}}
    }]
    lindex [split [sizing::table [list $result] [list [sizing::probeRows [writeFile probe.txt $probeText]]]] \n] 2
} -result {| tl_inv_1 | schematic | ss | 1.26 | 0.65 | 0.42 | 6.96 | 10ns 193 / 213 / 214 / 213 / 214, 2ns 193 / 213 / 230 / 240 / 251 | 10ns 375 / 316 / 331 / 330 / 331, 2ns 375 / 318 / 330 / 329 / 333 | 251 | 375 | 626 | 49 | 8.60 | 11.27 | - | 1.796 | 0.570 | 1.748 | 0.614 | 1.800 | 0.405 |}

# Command line
puts "sizing: command line"
test sizing-usage {a run with no points is a usage error} -body {
    catch {exec tclsh $runner -jobs 2} message options
    list [lindex [dict get $options -errorcode] end] [string match usage:* $message]
} -result {2 1}

test sizing-command-cell {a wrong cell fails before any run} -body {
    catch {exec tclsh $runner "tl_fill_1 kit tt"} message options
    list [lindex [dict get $options -errorcode] end] $message
} -result {1 {sizing: no sizing of tl_fill_1: cells are tl_inv_1, tl_nand2_1}}

test sizing-command-read {reading a point that was never run fails} -body {
    catch {exec tclsh $runner -read "tl_inv_1 schematic tt 9.99 0.65 0.42 6.96"} message options
    list [lindex [dict get $options -errorcode] end] [string match "sizing: no ngspice output *" $message]
} -result {1 1}

# Energy against a hand figure: the kit inverter charges 10 fF from VPWR once an input period, C Vdd^2 =
# 32.4 fJ, besides its own capacitance and crowbar current
test sizing-energy-kit {the kit inverter takes at least C Vdd^2 an input period, and less than twice that} -body {
    puts "sizing: running the kit inverter's energy deck at tt"
    set point [sizing::point {tl_inv_1 kit tt}]
    sizing::prepare $point
    set folder [file join [sizing::folder $point] energy]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message"
    }
    set energy [dict get [sizing::energies [file join $folder ngspice.log] 1] static energy]
    puts [format "sizing: kit inverter %.2f fJ an input period" $energy]
    expr {$energy >= 32.4 && $energy < 64.8}
} -result 1

cleanupTests
