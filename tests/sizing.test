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

# Write a chain log as chain::deck records it, run by run, whose stage delays in ns are given by a command of the
# chain's input edge, run and position; a delay of "swallowed" records a stage that the run's opposite edge never
# reached
proc chainLog {name delay} {
    set text ""
    set stages 0
    set paths 0
    foreach first {rise fall} {
        foreach run {dc 2ns 10ns} {
            set passed 1
            for {set position 1} {$position <= 5} {incr position} {
                set value [{*}$delay $first $run $position]
                if {$value eq "swallowed"} {
                    set passed 0
                }
                set figures [expr {$passed ? "passed=1 delay=[expr {$value * 1e-9}]" : "passed=0 delay=0"}]
                append text "== stage [incr stages] run=$run edge=[chain::stageEdge $first $position]\
                    position=$position $figures\n"
            }
            append text "== path [incr paths] run=$run edge=$first passed=$passed delay=[expr {$passed ? 1e-9 : 0}]\n"
        }
    }
    return [writeFile $name $text]
}

# Give stage 3 a delay that names its input edge and run, and the other stages 0.1 ns
proc stageThree {first run position} {
    if {$position != 3} {
        return 0.1
    }
    return [expr {($first eq "rise" ? 0.2 : 0.4) + 0.01 * [lsearch {dc 2ns 10ns} $run]}]
}

# Swallow the 2 ns run of a falling chain input from a stage on
proc swallowing {from first run position} {
    if {$first eq "fall" && $run eq "2ns" && $position >= $from} {
        return swallowed
    }
    return [stageThree $first $run $position]
}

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
    sizing::worst {dc 0.2 2ns 0.3 10ns 0.5}
} -result {10ns 0.5}

test sizing-worst-first {the worst run wins when it comes first} -body {
    sizing::worst {dc 0.5 2ns 0.3 10ns 0.2}
} -result {dc 0.5}

test sizing-worst-none {no runs fail} -body {
    sizing::worst {}
} -returnCodes error -result {no runs to pick the worst of}

test sizing-balance-orders {the imbalance divides by the smaller edge in both orders} -body {
    list [sizing::balance 200.0 300.0] [sizing::balance 300.0 200.0]
} -result {{500.0 50.0} {500.0 50.0}}

test sizing-stage-edges {a rising chain input times stage 3 falling} -body {
    set edges [dict get [sizing::stageDelays [chainLog chain.log stageThree]] edges]
    dict map {edge runs} $edges {dict map {run delay} $runs {format %.1f $delay}}
} -result {fall {dc 200.0 2ns 210.0 10ns 220.0} rise {dc 400.0 2ns 410.0 10ns 420.0}}

test sizing-stage-swallowed {a run swallowed from stage 3 has no stage 3 delay, one from stage 4 has one} -body {
    lmap from {3 4} {
        set figures [sizing::chainFigures [chainLog swallowed$from.log [list swallowing $from]]]
        list [dict keys [dict get $figures edges rise]] [dict get $figures swallowed] \
            [format "%s %.1f" [dict get $figures riseRun] [dict get $figures rise]]
    }
} -result {{{dc 10ns} {fall {} rise {2ns 3}} {10ns 420.0}} {{dc 2ns 10ns} {fall {} rise {2ns 4}} {10ns 420.0}}}

test sizing-stage-swallowed-row {the row and the table name a run swallowed before stage 3} -body {
    set figures [sizing::chainFigures [chainLog swallowed.log {swallowing 2}]]
    set result [dict merge [sizing::point {tl_inv_1 kit tt}] $figures {
        sum 620.0 imbalance 91.0 energies {static {energy 35.8 low 0 high 1.8}}
    }]
    list [regexp -inline {rise \(.*?\) ps, [^,]*,} [sizing::row $result]] \
        [lindex [split [lindex [split [sizing::table [list $result]] \n] 2] |] 9]
} -result {{{rise (dc 400, 10ns 420) ps, rise 2ns swallowed from stage 2,}} { 400 / swallowed / 420 }}

test sizing-stage-swallowed-dc {a chain log whose run from the DC state is swallowed fails} -body {
    set text [char::readText [chainLog chain.log stageThree] log]
    sizing::stageDelays [writeFile dc.log [regsub {passed=1 delay=\S+} $text "passed=0 delay=0"]]
} -returnCodes error -match glob -result {*stage 1 swallowed a run from the DC state}

test sizing-stage-garbled {a chain log with a garbled delay fails} -body {
    set text [char::readText [chainLog chain.log stageThree] log]
    sizing::stageDelays [writeFile garbled.log [string map {delay=1e-9 delay=nan.} $text]]
} -returnCodes error -match glob -result {*delay is 'nan.', which is no number}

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
        edges {fall {dc 193.0 2ns 213.0 10ns 214.0} rise {dc 375.0 2ns 316.0 10ns 331.0}}
        fall 214.0 rise 375.0 sum 589.0 imbalance 75.2
        energies {symmetric {energy 8.6 low 0.4 high 1.8} unsymmetrical {energy 11.27 low 0.45 high 1.75}}
    }]
    lindex [split [sizing::table [list $result] [list [sizing::probeRows [writeFile probe.txt $probeText]]]] \n] 2
} -result {| tl_inv_1 | schematic | ss | 1.26 | 0.65 | 0.42 | 6.96 | 193 / 213 / 214 | 375 / 316 / 331 | 214 | 375 | 589 | 75 | 8.60 | 11.27 | - | 1.796 | 0.570 | 1.748 | 0.614 | 1.800 | 0.405 |}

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
