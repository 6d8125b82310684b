# Chain derate tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char chain.tcl]
set cases [file join $root tests cases chain]
set scratch [makeDirectory chain-scratch]
set netlist [file join $root build extracted tl_inv_1.spice]
set ttLiberty [file join $root lib tolas__tt_025C_1v80.lib]

proc stage {corner output spice sta {chain fanout1} {cell tl_inv_1}} {
    return [dict create corner $corner cell $cell chain $chain output $output spice $spice sta $sta]
}

# Run one deck in its own folder and return the path of its output
proc runDeck {folder text} {
    char::writeText [file join $folder deck.sp] $text
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b deck.sp >$log 2>@1}
    cd $here
    return $log
}

# Time at which a sampled wave first crosses a level in one sense
proc crossing {times values level sense} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level)
                || ($sense eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no $sense crossing of $level"
}

# Fitting
puts "chain: fitting"
test chain-fit-larger-second {the larger ratio wins when it comes second} -body {
    set fit [chain::fit [list [stage tt rise 0.11 0.1] [stage tt rise 0.12 0.1 fanout4]]]
    list [dict get $fit tt rise derate] [dict get $fit tt rise stage chain]
} -result {1.20 fanout4}

test chain-fit-larger-first {the larger ratio wins when it comes first} -body {
    set fit [chain::fit [list [stage tt rise 0.12 0.1 fanout4] [stage tt rise 0.11 0.1]]]
    list [dict get $fit tt rise derate] [dict get $fit tt rise stage chain]
} -result {1.20 fanout4}

test chain-fit-groups {edges and corners are fitted apart} -body {
    set fit [chain::fit [list [stage tt rise 0.13 0.1] [stage tt fall 0.15 0.1] [stage ss rise 0.17 0.1]]]
    list [dict get $fit tt rise derate] [dict get $fit tt fall derate] [dict get $fit ss rise derate] \
        [dict exists $fit ss fall]
} -result {1.30 1.50 1.70 0}

test chain-fit-least-first {the least ratio sets the early derate when it comes first} -body {
    set fit [chain::fit [list [stage tt fall 0.0935 0.1] [stage tt fall 0.098 0.1 fanout4]]]
    list [dict get $fit tt fall early] [dict get $fit tt fall fastest chain]
} -result {0.93 fanout1}

test chain-fit-least-second {the least ratio sets the early derate when it comes second} -body {
    set fit [chain::fit [list [stage tt fall 0.098 0.1 fanout4] [stage tt fall 0.0935 0.1]]]
    list [dict get $fit tt fall early] [dict get $fit tt fall fastest chain]
} -result {0.93 fanout1}

test chain-fit-early-cap {an early derate never exceeds 1} -body {
    dict get [chain::fit [list [stage ss rise 0.12 0.1]]] ss rise early
} -result 1.0

test chain-round-down {a ratio rounds down to a hundredth, and an exact one stays} -body {
    list [chain::roundDown 0.9399] [chain::roundDown 0.93] [chain::roundDown 1.1] [chain::roundDown 0.9301]
} -result {0.93 0.93 1.10 0.93}

test chain-fit-below-one {a stage that OpenSTA overestimates gives a ratio below 1} -body {
    dict get [chain::fit [list [stage tt fall 0.094 0.1]]] tt fall derate
} -result 0.94

# Rounding
test chain-round-up {a ratio just past a hundredth rounds up} -body {
    list [chain::roundUp 1.001] [chain::roundUp 1.0101] [chain::roundUp 1.9532]
} -result {1.01 1.02 1.96}

test chain-round-exact {an exact hundredth stays} -body {
    list [chain::roundUp 1.00] [chain::roundUp 1.1] [chain::roundUp 1.01] [chain::roundUp 0.57]
} -result {1.00 1.10 1.01 0.57}

# Path check
proc path {name spice sta {bound late} {run dc}} {
    return [dict create corner tt name $name edge rise run $run bound $bound spice $spice sta $sta]
}

test chain-judge-equal {a late-derated delay equal to ngspice's passes} -body {
    lindex [chain::judge [list [path single 0.1354 0.1354]]] 1
} -result {}

test chain-judge-short {a late-derated delay just short of ngspice's is a miss with its figures} -body {
    lindex [chain::judge [list [path single 0.1354 0.1353]]] 1
} -result {{tt single input rise run dc: ngspice 0.1354 ns, late-derated OpenSTA 0.1353 ns, margin -0.1%}}

test chain-judge-early-equal {an early-derated delay equal to ngspice's passes} -body {
    lindex [chain::judge [list [path single 0.1354 0.1354 early]]] 1
} -result {}

test chain-judge-early-long {an early-derated delay just above ngspice's is a miss with its figures} -body {
    lindex [chain::judge [list [path single 0.1354 0.1355 early 10ns]]] 1
} -result {{tt single input rise run 10ns: ngspice 0.1354 ns, early-derated OpenSTA 0.1355 ns, margin -0.1%}}

test chain-judge-early-short {an early-derated delay below ngspice's passes} -body {
    lindex [chain::judge [list [path single 0.1354 0.1000 early]]] 1
} -result {}

test chain-judge-orders {a miss is named whether it comes first or last} -body {
    set good [path fanout1_5 1.0 1.2]
    set bad [path fanout1_3_load4 0.8 0.7]
    list [llength [lindex [chain::judge [list $good $bad]] 1]] [llength [lindex [chain::judge [list $bad $good]] 1]] \
        [string match "*fanout1_3_load4*" [lindex [chain::judge [list $bad $good]] 1]]
} -result {1 1 1}

test chain-judge-table {the table holds one row a path} -body {
    llength [split [string trim [lindex [chain::judge [list [path single 0.1 0.2] [path fanout1_5 1.0 1.2]]] 0]] \n]
} -result 4

# Misses against the pending list
test chain-settle-listed {a miss whose row is on the pending list is a listed miss} -body {
    set bad [dict create corner ss name fanout1_5 edge fall run 2ns bound late spice 0.86 sta 0.85]
    chain::settle [list [path single 0.1 0.2] $bad] {brief:derate:ss/fanout1_5/fall/2ns/late}
} -result {brief:derate:ss/fanout1_5/fall/2ns/late {} {}}

test chain-settle-unlisted {a miss with no row is unlisted, whichever path comes first} -body {
    set bad [path fanout1_5 0.86 0.85]
    list [chain::settle [list [path single 0.1 0.2] $bad] {}] [chain::settle [list $bad [path single 0.1 0.2]] {}]
} -result {{{} brief:derate:tt/fanout1_5/rise/dc/late {}} {{} brief:derate:tt/fanout1_5/rise/dc/late {}}}

test chain-settle-early {an early miss is keyed apart from the late bound of the same run} -body {
    chain::settle [list [path single 0.1 0.2 late] [path single 0.1 0.11 early]] {brief:derate:tt/single/rise/dc/late}
} -result {{} brief:derate:tt/single/rise/dc/early brief:derate:tt/single/rise/dc/late}

test chain-settle-stale {a row under which nothing misses is stale} -body {
    chain::settle [list [path single 0.1 0.2]] {brief:derate:tt/single/rise/dc/late}
} -result {{} {} brief:derate:tt/single/rise/dc/late}

test chain-pending-rows {only the derate rows of the pending list are read} -body {
    set pending [file join [makeDirectory chain-pending] pending]
    set out [open $pending w]
    puts $out "# rows\ntolas:spec:x  reason\nbrief:derate:tt/single/rise  listed miss, 0.13 against 0.14 ns\n"
    close $out
    chain::pendingRows $pending
} -result {brief:derate:tt/single/rise}

test chain-pending-missing {a missing pending list fails} -body {
    chain::pendingRows /nonexistent/pending
} -returnCodes error -match glob -result {no pending list*}

# OpenSTA report
puts "chain: OpenSTA report"
test chain-report-good {each stage and the arrival of both edges, late and early} -body {
    set paths [chain::parseReport [char::readText [file join $cases report.txt] report] 3]
    set result {}
    foreach type {max min} {
        foreach edge {rise fall} {
            lappend result $type $edge [dict get $paths $type $edge stages] [dict get $paths $type $edge arrival]
        }
    }
    set result
} -result {max rise {1 0.14602 2 0.09719 3 0.14262} 0.38582 max fall {1 0.07350 2 0.13695 3 0.09729} 0.30774 min rise {1 0.11682 2 0.07775 3 0.11410} 0.30866 min fall {1 0.05145 2 0.09586 3 0.06810} 0.21542}

test chain-report-missing-stage {a missing stage of an early path fails} -body {
    chain::parseReport [char::readText [file join $cases missing_stage.txt] report] 3
} -returnCodes error -result {OpenSTA report: no stage 2 on the min fall path}

test chain-report-no-min {a report of late paths only fails} -body {
    set text [char::readText [file join $cases report.txt] report]
    chain::parseReport [string range $text 0 [string first "Path Type: min" $text]-1] 3
} -returnCodes error -result {OpenSTA report: no min path from in on rise}

test chain-report-garbled {a garbled line fails} -body {
    chain::parseReport [char::readText [file join $cases garbled.txt] report] 3
} -returnCodes error -match glob -result {OpenSTA report line 36: unparsed *}

test chain-report-warning {a warning fails} -body {
    chain::parseReport [char::readText [file join $cases warning.txt] report] 3
} -returnCodes error -match glob -result {OpenSTA report line 1: 'Warning:*' before any path}

test chain-report-short {a report of fewer stages than the chain fails} -body {
    chain::parseReport [char::readText [file join $cases report.txt] report] 4
} -returnCodes error -result {OpenSTA report: no stage 4 on the max rise path}

test chain-report-empty {an empty report fails} -body {
    chain::parseReport "" 3
} -returnCodes error -result {OpenSTA report: no max path from in on rise}

# Derate limit
puts "chain: derate limit"
proc fits {inv nand} {
    return [chain::fitCells [list [stage tt rise $inv 1.0] [stage tt fall 0.9 1.0] \
        [stage tt rise $nand 1.0 fanout1 tl_nand2_1] [stage tt fall 0.9 1.0 fanout1 tl_nand2_1]]]
}

test chain-limit-below {late derates of 1.99 pass} -body {
    chain::limit [fits 1.99 1.99]
} -result {}

test chain-limit-reached {a late derate of 2.00 fails, whichever cell holds it} -body {
    list [catch {chain::limit [fits 2.00 1.99]} first] $first [catch {chain::limit [fits 1.99 2.00]} second] $second
} -result {1 {late derates reach 2.0: tl_inv_1 tt output rise 2.00} 1 {late derates reach 2.0: tl_nand2_1 tt output rise 2.00}}

test chain-limit-rounded {a ratio just above 1.99 rounds up to 2.00 and fails} -body {
    chain::limit [fits 1.9901 1.5]
} -returnCodes error -result {late derates reach 2.0: tl_inv_1 tt output rise 2.00}

test chain-committed-no-warning {OpenSTA reads both committed derate files after their Liberty with no warning} -body {
    set warnings {}
    foreach corner [dict keys $char::corners] {
        set library [chain::libertyPath [file join $root lib] $corner]
        set sdc [file join $root lib [chain::derateName $corner]]
        set report [chain::sta [file join $scratch committed_$corner] $library committed \
            [chain::make tl_nand2_1 A {1}] $sdc]
        puts "chain: read $sdc"
        lappend warnings {*}[lsearch -all -inline -regexp [split $report \n] {(?i)warning|error}]
        chain::parseReport $report 1
    }
    set warnings
} -result {}

# OpenSTA's derate flag
puts "chain: OpenSTA derate flag"
test chain-sta-flag {a late -rise derate doubles exactly the falling-output arcs} -body {
    set sdc [file join $scratch rise2.sdc]
    char::writeText $sdc "set_timing_derate -late -cell_delay -rise 2.0 \[get_lib_cells */tl_inv_1\]\n"
    set plain [chain::parseReport [chain::sta [file join $scratch plain] $ttLiberty stub [chain::make tl_inv_1 A {1 1 1}]] 3]
    set derated [chain::parseReport [chain::sta [file join $scratch derated] $ttLiberty stub [chain::make tl_inv_1 A {1 1 1}] $sdc] 3]
    set found {}
    foreach edge {rise fall} {
        dict for {position delay} [dict get $plain max $edge stages] {
            set output [chain::flip [chain::stageEdge $edge $position]]
            set factor [expr {[dict get $derated max $edge stages $position] / $delay}]
            lappend found $output [expr {abs($factor - 2) < 1e-3 ? 2 : abs($factor - 1) < 1e-3 ? 1 : $factor}]
        }
    }
    set found
} -result {fall 2 rise 1 fall 2 rise 1 fall 2 rise 1}

test chain-sta-early-flag {an early -rise derate of 0.5 halves exactly the falling-output arcs of the early path} -body {
    set sdc [file join $scratch early.sdc]
    char::writeText $sdc "set_timing_derate -early -cell_delay -rise 0.5 \[get_lib_cells */tl_inv_1\]\n"
    set plain [chain::parseReport [chain::sta [file join $scratch early_plain] $ttLiberty stub [chain::make tl_inv_1 A {1 1 1}]] 3]
    set derated [chain::parseReport [chain::sta [file join $scratch early_derated] $ttLiberty stub [chain::make tl_inv_1 A {1 1 1}] $sdc] 3]
    set found {}
    foreach type {min max} {
        foreach edge {rise fall} {
            dict for {position delay} [dict get $plain $type $edge stages] {
                set output [chain::flip [chain::stageEdge $edge $position]]
                set factor [expr {[dict get $derated $type $edge stages $position] / $delay}]
                lappend found $type $output [expr {abs($factor - 0.5) < 1e-3 ? 0.5 : abs($factor - 1) < 1e-3 ? 1 : $factor}]
            }
        }
    }
    set found
} -result {min fall 0.5 min rise 1 min fall 0.5 min rise 1 min fall 0.5 min rise 1 max fall 1 max rise 1 max fall 1 max rise 1 max fall 1 max rise 1}

# ngspice delays
puts "chain: ngspice delays"
test chain-meas-wave {the meas delay of one stage agrees with its waveform within 1 ps in every run} -body {
    set folder [file join $scratch wave]
    lassign [chain::deck tt single [chain::make tl_inv_1 A {1}] $netlist 1] text
    set delays [chain::spiceDelays [runDeck $folder $text] 1]
    set input [char::inputThreshold A]
    set output [char::outputThreshold tt]
    set errors {}
    foreach edge {rise fall} {
        foreach run {dc 2ns 10ns} gap {0 2e-9 10e-9} {
            set times {}
            set inputs {}
            set outputs {}
            foreach line [split [string trim [char::readText [file join $folder wave_${edge}_$run.txt] wave]] \n] {
                lassign $line time in out
                lappend times $time
                lappend inputs $in
                lappend outputs $out
            }

            # Take the crossings of the measured edge, after the opposite edge of the gap runs
            set start [expr {$gap ? $char::edgeStart + $gap : 0}]
            set from [lsearch -sorted -real -bisect $times $start]
            set times [lrange $times $from end]
            set wave [expr {[crossing $times [lrange $outputs $from end] $output [chain::flip $edge]]
                - [crossing $times [lrange $inputs $from end] $input $edge]}]
            set meas [dict get $delays stages $edge $run 1]
            puts "chain: input $edge $run meas [format %.3f [expr {$meas * 1e3}]] ps,\
                wave [format %.3f [expr {$wave * 1e12}]] ps"
            lappend errors [expr {abs($wave * 1e9 - $meas) < 1e-3}]
        }
    }
    set errors
} -result {1 1 1 1 1 1}

test chain-deck-threads {a chain deck runs ngspice on one thread, set before its first transient} -body {
    lassign [chain::deck tt single [chain::make tl_nand2_1 B {1 4}] $netlist] text
    set threads [regexp -line -indices {^set num_threads=1$} $text at]
    set transient [string first "\ntran " $text]
    list $threads [expr {$threads && [lindex $at 0] < $transient}]
} -result {1 1}

test chain-input-wave {a gap run makes the opposite edge first and the measured edge a gap later, between the levels} -body {
    lassign [chain::inputWave A rise 2e-9] pwl end
    list $pwl [format %.4e $end]
} -result {{0 1.8 1.000000e-10 1.8 2.333333e-10 0.6 2.100000e-09 0.6 2.233333e-09 1.8 1 1.8} 2.2333e-09}

test chain-input-wave-dc {a run from the DC state makes the measured edge alone} -body {
    lindex [chain::inputWave A fall 0] 0
} -result {0 1.8 1.000000e-10 1.8 2.333333e-10 0.6 1 0.6}

test chain-spice-run-order {a record of the wrong run fails} -body {
    set log [file join $scratch wave ngspice.log]
    set text [string map {"run=2ns edge=fall" "run=10ns edge=fall"} [char::readText $log log]]
    set bad [file join $scratch wave_order ngspice.log]
    char::writeText $bad $text
    chain::spiceDelays $bad 1
} -returnCodes error -match glob -result {*: stage 5 belongs to run 10ns, expected 2ns}

test chain-spice-missing {a missing ngspice output fails} -body {
    chain::spiceDelays [file join $scratch none ngspice.log] 1
} -returnCodes error -match glob -result {no ngspice output*}

test chain-spice-include {a deck whose netlist is missing fails} -body {
    lassign [chain::deck tt single [chain::make tl_inv_1 A {1}] [file join $scratch nokit.spice] 0] text
    chain::spiceDelays [runDeck [file join $scratch include] $text] 1
} -returnCodes error -match glob -result {ngspice: *line *: *Could not find include file*}

test chain-spice-short {a run that stops before the output crosses fails} -body {
    set saved [list $chain::tailFixed $chain::tailPerStage]
    set chain::tailFixed 1e-11
    set chain::tailPerStage 0
    lassign [chain::deck tt single [chain::make tl_inv_1 A {1}] $netlist 0] text
    lassign $saved chain::tailFixed chain::tailPerStage
    chain::spiceDelays [runDeck [file join $scratch short] $text] 1
} -returnCodes error -match glob -result {ngspice: *measure*}

test chain-spice-count {an output of fewer stages than the chain fails} -body {
    set log [file join $scratch wave ngspice.log]
    chain::spiceDelays $log 2
} -returnCodes error -match glob -result {*: 6 of 12 stages}

# Chains of every logic cell
puts "chain: chains of each cell"
test chain-make-count {a pin list that does not match the stages fails} -body {
    chain::make tl_nand2_1 {A B} {1 1 1}
} -returnCodes error -result {chain of tl_nand2_1: 2 pins for 3 stages}

test chain-plan-cells {each input of each cell has the fitting chains, and a cell of two inputs a mixed one} -body {
    set plan [chain::plan]
    list [llength [dict keys [dict get $plan fitting] tl_inv_1/*]] \
        [llength [dict keys [dict get $plan fitting] tl_nand2_1/A/*]] \
        [llength [dict keys [dict get $plan fitting] tl_nand2_1/B/*]] \
        [dict get $plan unfitted tl_nand2_1/AB/fanout1_mixed pins] \
        [llength [dict keys [dict get $plan unfitted] tl_inv_1/*]]
} -result {4 4 4 {A B A B A B} 4}

test chain-side-tied {the other input of a NAND stage is tied to PHI in SPICE and to 1 in Verilog} -body {
    set chain [chain::make tl_nand2_1 B {1 2}]
    list [chain::spiceInstances $chain] [regexp -all -inline -line {^  tl_nand2_1 .*$} [chain::verilog x $chain]]
} -result {{xs1 phi in n1 phi phib vgnd tl_nand2_1
xs2 phi n1 out phi phib vgnd tl_nand2_1
xl2_1 phi out l2_1 phi phib vgnd tl_nand2_1
xl2_2 phi out l2_2 phi phib vgnd tl_nand2_1
} {{  tl_nand2_1 s1 (.A(1'b1), .B(in), .Y(n1));} {  tl_nand2_1 s2 (.A(1'b1), .B(n1), .Y(out));} {  tl_nand2_1 l2_1 (.A(1'b1), .B(out), .Y());} {  tl_nand2_1 l2_2 (.A(1'b1), .B(out), .Y());}}}

test chain-load-pin {the loads of a stage take the next stage's input, and the last stage's its own} -body {
    chain::spiceInstances [chain::make tl_nand2_1 {A B} {2 1}]
} -result {xs1 in phi n1 phi phib vgnd tl_nand2_1
xl1_1 phi n1 l1_1 phi phib vgnd tl_nand2_1
xs2 phi n1 out phi phib vgnd tl_nand2_1
xl2_1 phi out l2_1 phi phib vgnd tl_nand2_1
}

test chain-side-positive {a stage that follows its input is a positive-unate stage with no side input} -body {
    set saved $char::cells
    dict set char::cells tl_inv_1 Y A
    set chain [chain::make tl_inv_1 A {1 1}]
    set char::cells $saved
    list [dict get $chain states] [dict get $chain senses]
} -result {{{} {}} {positive_unate positive_unate}}

test chain-fit-cells {each cell is fitted apart, whichever comes first} -body {
    set inv [stage tt rise 0.15 0.1]
    set nand [stage tt rise 0.12 0.1 fanout1 tl_nand2_1]
    set first [chain::fitCells [list $inv $nand]]
    set second [chain::fitCells [list $nand $inv]]
    list [dict get $first tl_inv_1 tt rise derate] [dict get $first tl_nand2_1 tt rise derate] \
        [dict get $second tl_inv_1 tt rise derate] [dict get $second tl_nand2_1 tt rise derate]
} -result {1.50 1.20 1.50 1.20}

test chain-derate-cells {the derate file holds the late and early lines of every cell} -body {
    set fits [chain::fitCells [list [stage tt rise 0.15 0.1] [stage tt fall 0.12 0.1] \
        [stage tt rise 0.13 0.1 fanout1 tl_nand2_1] [stage tt fall 0.11 0.1 fanout1 tl_nand2_1]]]
    regexp -all -inline -line {^set_timing_derate -late .*$} [chain::derateText tt $fits lib]
} -result {{set_timing_derate -late -cell_delay -rise 1.20 [get_lib_cells */tl_inv_1]} {set_timing_derate -late -cell_delay -fall 1.50 [get_lib_cells */tl_inv_1]} {set_timing_derate -late -cell_delay -rise 1.10 [get_lib_cells */tl_nand2_1]} {set_timing_derate -late -cell_delay -fall 1.30 [get_lib_cells */tl_nand2_1]}}

test chain-report-output {a stage is read at the cell's output pin only} -body {
    set text [char::readText [file join $cases report.txt] report]
    chain::parseReport $text 3 X
} -returnCodes error -match glob -result {OpenSTA report: no stage 1 on the max rise path}

# Chains of a cell whose output follows an input for some side states: the XOR test fixture, a NOR2 stage and
# an AOI21 stage drawn as a schematic
puts "chain: chains of a split cell"
set xorNetlist [file join $root tests cases char tl_xor2_1.spice]
set xorLiberty [file join $root tests cases char tl_xor2_1.lib]

# Take the fixture as a logic cell for the length of one test
proc useXor {} {
    set ::savedCells $char::cells
    dict set char::cells tl_xor2_1 {X (A^B)}
    dict set chain::schematics tl_xor2_1 $::xorNetlist
}

proc restoreCells {} {
    set char::cells $::savedCells
    dict unset chain::schematics tl_xor2_1
}

test chain-plan-split {an XOR input has the fitting and unfitted chains in each side state, and the mixed chain one of each sense} -setup {
    useXor
} -body {
    set plan [chain::plan]
    list [dict keys [dict get $plan fitting] tl_xor2_1/*/fanout4] \
        [dict keys [dict get $plan unfitted] tl_xor2_1/*/single] \
        [dict get $plan unfitted tl_xor2_1/AB/positive/fanout1_mixed states] \
        [dict get $plan unfitted tl_xor2_1/AB/negative/fanout1_mixed senses] \
        [llength [dict keys [dict get $plan fitting] tl_inv_1/*]]
} -cleanup {
    restoreCells
} -result {{tl_xor2_1/A/B0/fanout4 tl_xor2_1/A/B1/fanout4 tl_xor2_1/B/A0/fanout4 tl_xor2_1/B/A1/fanout4} {tl_xor2_1/A/B0/single tl_xor2_1/A/B1/single tl_xor2_1/B/A0/single tl_xor2_1/B/A1/single} {{B 0} {A 0} {B 0} {A 0} {B 0} {A 0}} {negative_unate negative_unate negative_unate negative_unate negative_unate negative_unate} 4}

test chain-split-senses {a chain holding B at 0 follows its input, and one holding B at 1 inverts} -setup {
    useXor
} -body {
    list [dict get [chain::make tl_xor2_1 A {1 1} [list {B 0}]] senses] \
        [dict get [chain::make tl_xor2_1 A {1 1} [list {B 1}]] senses]
} -cleanup {
    restoreCells
} -result {{positive_unate positive_unate} {negative_unate negative_unate}}

test chain-split-no-state {an XOR chain without side states fails} -setup {
    useXor
} -body {
    chain::make tl_xor2_1 A {1 1}
} -cleanup {
    restoreCells
} -returnCodes error -result {tl_xor2_1: input A moves the output both ways, so each stage needs its side state}

test chain-split-state-count {side states that do not match the stages fail} -setup {
    useXor
} -body {
    chain::make tl_xor2_1 A {1 1 1} [list {B 0} {B 1}]
} -cleanup {
    restoreCells
} -returnCodes error -result {chain of tl_xor2_1: 2 side states for 3 stages}

test chain-split-dead-state {a side state in which the input moves nothing fails} -body {
    chain::make tl_nand2_1 A {1} [list {B 0}]
} -returnCodes error -result {tl_nand2_1: input A moves no output in side state B0}

test chain-split-low {a side input held at 0 sits on a 0.6 V source in SPICE and on 1'b0 in Verilog} -setup {
    useXor
} -body {
    set chain [chain::make tl_xor2_1 {A B} {1 1} [list {B 0} {A 0}]]
    list [chain::lowSources $chain] [chain::spiceInstances $chain] \
        [regexp -all -inline -line {^  tl_xor2_1 .*$} [chain::verilog x $chain]]
} -cleanup {
    restoreCells
} -result {{vlow_b low_b 0 0.6
vlow_a low_a 0 0.6
} {xs1 in low_b n1 phi phib vgnd tl_xor2_1
xs2 low_a n1 out phi phib vgnd tl_xor2_1
xl2_1 low_a out l2_1 phi phib vgnd tl_xor2_1
} {{  tl_xor2_1 s1 (.A(in), .B(1'b0), .X(n1));} {  tl_xor2_1 s2 (.A(1'b0), .B(n1), .X(out));} {  tl_xor2_1 l2_1 (.A(1'b0), .B(out), .X());}}}

test chain-split-high-only {an inverting chain has no low source} -body {
    chain::lowSources [chain::make tl_nand2_1 B {1 4}]
} -result {}

test chain-stage-edges {stages take the chain's edge until an inverting stage turns it} -body {
    set senses {positive_unate negative_unate positive_unate}
    list [lmap position {1 2 3 4} {chain::stageEdge rise $position $senses}] \
        [lmap position {1 2 3 4} {chain::stageEdge fall $position}]
} -result {{rise rise fall fall} {fall rise fall rise}}

# Run one fixture chain of two fanout-1 stages with B held in a state and return its ngspice output
proc xorRun {state} {
    set chain [chain::make tl_xor2_1 A {1 1} [list $state]]
    lassign [chain::deck tt xor $chain $::xorNetlist] text
    return [list $chain [runDeck [file join $::scratch xor_[char::stateName $state]] $text]]
}

test chain-split-spice {a chain of non-inverting stages times every stage on the chain's edge, and an inverting one alternates} -setup {
    useXor
} -body {
    set result {}
    foreach state {{B 0} {B 1}} {
        lassign [xorRun $state] chain log
        set edges {}
        set positive 1
        foreach line [split [char::readText $log log] \n] {
            if {[regexp {^== stage \d+ run=dc edge=(\S+) position=\d+ delay=(\S+)} $line -> edge delay]} {
                lappend edges $edge
                set positive [expr {$positive && $delay > 0}]
            }
        }
        set delays [chain::spiceDelays $log 2 [dict get $chain senses]]
        puts "chain: B[dict get $state B] input rise dc [format %.4f [dict get $delays paths rise dc]] ns,\
            fall dc [format %.4f [dict get $delays paths fall dc]] ns"
        lappend result [char::stateName $state] $edges $positive
    }
    set result
} -cleanup {
    restoreCells
} -result {B0 {rise rise fall fall} 1 B1 {rise fall fall rise} 1}

test chain-split-spice-sense {a non-inverting chain's output read as an inverting chain's fails} -setup {
    useXor
} -body {
    chain::spiceDelays [file join $scratch xor_B0 ngspice.log] 2
} -cleanup {
    restoreCells
} -returnCodes error -match glob -result {*: stage 2 has input edge rise, expected fall}

test chain-split-sta {OpenSTA times each stage of a B0 chain on the chain's edge and of a B1 chain on alternate edges} -setup {
    useXor
} -body {
    set result {}
    foreach state {{B 0} {B 1}} {
        set chain [chain::make tl_xor2_1 A {1 1 1} [list $state]]
        set name xor_sta_[char::stateName $state]
        set report [chain::sta [file join $scratch $name] $xorLiberty $name $chain]
        set paths [chain::parseReport $report 3 X [dict get $chain senses]]
        set signs [regexp -all -inline -line {^.*[v^] s[0-9]/X .*$} $report]
        lappend result [char::stateName $state] [lmap line [lrange $signs 0 2] {lindex $line 2}] \
            [lsearch -all -inline [split $report \n] *arning*]
    }
    set result
} -cleanup {
    restoreCells
} -result {B0 {^ ^ ^} {} B1 {v ^ v} {}}

test chain-split-sta-sense {a B0 report read as an inverting chain's fails} -setup {
    useXor
} -body {
    set report [char::readText [file join $scratch xor_sta_B0 sta.log] report]
    chain::parseReport $report 3 X
} -cleanup {
    restoreCells
} -returnCodes error -match glob -result {OpenSTA report line *: stage 1 output does not fall}

# Fits of an inverter and an XOR whose output rise and fall derates differ
proc splitFits {riseRatio fallRatio} {
    return [chain::fitCells [list [stage tt rise 0.15 0.1] [stage tt fall 0.12 0.1] \
        [stage tt rise $riseRatio 1.0 fanout1 tl_xor2_1] [stage tt fall $fallRatio 1.0 fanout1 tl_xor2_1]]]
}

test chain-derate-split {each input edge of an XOR takes the larger late and the smaller early derate of its two outputs, whichever edge holds it} -setup {
    useXor
} -body {
    set result {}
    foreach {rise fall} {1.30 0.90 0.90 1.30} {
        set text [chain::derateText tt [splitFits $rise $fall] lib]
        lappend result [regexp -all -inline -line {^set_timing_derate .*tl_xor2_1.*$} $text]
    }
    list {*}$result [llength [regexp -all -inline -line {^# An input edge of tl_xor2_1 gives both output edges} $text]]
} -cleanup {
    restoreCells
} -result {{{set_timing_derate -late -cell_delay -rise 1.30 [get_lib_cells */tl_xor2_1]} {set_timing_derate -late -cell_delay -fall 1.30 [get_lib_cells */tl_xor2_1]} {set_timing_derate -early -cell_delay -rise 0.90 [get_lib_cells */tl_xor2_1]} {set_timing_derate -early -cell_delay -fall 0.90 [get_lib_cells */tl_xor2_1]}} {{set_timing_derate -late -cell_delay -rise 1.30 [get_lib_cells */tl_xor2_1]} {set_timing_derate -late -cell_delay -fall 1.30 [get_lib_cells */tl_xor2_1]} {set_timing_derate -early -cell_delay -rise 0.90 [get_lib_cells */tl_xor2_1]} {set_timing_derate -early -cell_delay -fall 0.90 [get_lib_cells */tl_xor2_1]}} 1}

test chain-derate-inverting-kept {an inverter's input edge takes its one output's derates, and the file has no split note} -body {
    set text [chain::derateText tt [chain::fitCells [list [stage tt rise 0.15 0.1] [stage tt fall 0.12 0.1]]] lib]
    list [regexp -all -inline -line {^set_timing_derate -.*$} $text] [regexp -line {give both} $text]
} -result {{{set_timing_derate -late -cell_delay -rise 1.20 [get_lib_cells */tl_inv_1]} {set_timing_derate -late -cell_delay -fall 1.50 [get_lib_cells */tl_inv_1]} {set_timing_derate -early -cell_delay -rise 1.00 [get_lib_cells */tl_inv_1]} {set_timing_derate -early -cell_delay -fall 1.00 [get_lib_cells */tl_inv_1]}} 0}

cleanupTests
