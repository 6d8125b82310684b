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
proc path {name spice sta} {
    return [dict create corner tt name $name edge rise spice $spice sta $sta]
}

test chain-judge-equal {a derated delay equal to ngspice's passes} -body {
    lindex [chain::judge [list [path single 0.1354 0.1354]]] 1
} -result {}

test chain-judge-short {a derated delay just short of ngspice's is a miss with its figures} -body {
    lindex [chain::judge [list [path single 0.1354 0.1353]]] 1
} -result {{tt single input rise: ngspice 0.1354 ns, derated OpenSTA 0.1353 ns, pessimism -0.1%}}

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
    set bad [dict create corner ss name fanout1_5 edge fall spice 0.86 sta 0.85]
    chain::settle [list [path single 0.1 0.2] $bad] {brief:derate:ss/fanout1_5/fall}
} -result {brief:derate:ss/fanout1_5/fall {} {}}

test chain-settle-unlisted {a miss with no row is unlisted, whichever path comes first} -body {
    set bad [path fanout1_5 0.86 0.85]
    list [chain::settle [list [path single 0.1 0.2] $bad] {}] [chain::settle [list $bad [path single 0.1 0.2]] {}]
} -result {{{} brief:derate:tt/fanout1_5/rise {}} {{} brief:derate:tt/fanout1_5/rise {}}}

test chain-settle-stale {a row under which nothing misses is stale} -body {
    chain::settle [list [path single 0.1 0.2]] {brief:derate:tt/single/rise}
} -result {{} {} brief:derate:tt/single/rise}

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
test chain-report-good {each stage and the arrival of both edges} -body {
    set paths [chain::parseReport [char::readText [file join $cases report.txt] report] 3]
    list [dict get $paths rise stages] [dict get $paths rise arrival] \
        [dict get $paths fall stages] [dict get $paths fall arrival]
} -result {{1 0.14602 2 0.09719 3 0.14262} 0.38582 {1 0.07350 2 0.13695 3 0.09729} 0.30774}

test chain-report-missing-stage {a missing stage fails} -body {
    chain::parseReport [char::readText [file join $cases missing_stage.txt] report] 3
} -returnCodes error -result {OpenSTA report: no stage 2 on the fall path}

test chain-report-garbled {a garbled line fails} -body {
    chain::parseReport [char::readText [file join $cases garbled.txt] report] 3
} -returnCodes error -match glob -result {OpenSTA report line 36: unparsed *}

test chain-large-derate-warning {warning 469 is dropped only where its line holds a factor above 2} -body {
    set folder [makeDirectory chain-warning]
    set sdc [file join $folder tolas_derate_tt.sdc]
    set out [open $sdc w]
    puts $out "# test derates\nset_timing_derate -late -cell_delay -rise 2.51 \[get_lib_cells */tl_inv_1\]"
    puts $out "set_timing_derate -late -cell_delay -fall 1.50 \[get_lib_cells */tl_inv_1\]"
    close $out
    set report "Warning 469: tolas_derate_tt.sdc line 2, derating factor greater than 2.0.\nStartpoint: in"
    set other "Warning 469: tolas_derate_tt.sdc line 3, derating factor greater than 2.0.\nStartpoint: in"
    list [chain::dropLargeDerateWarnings $report $sdc] [llength [split [chain::dropLargeDerateWarnings $other $sdc] \n]] \
        [llength [split [chain::dropLargeDerateWarnings $report ""] \n]]
} -result {{Startpoint: in} 2 2}

test chain-report-warning {a warning fails} -body {
    chain::parseReport [char::readText [file join $cases warning.txt] report] 3
} -returnCodes error -match glob -result {OpenSTA report line 1: 'Warning:*' before any path}

test chain-report-short {a report of fewer stages than the chain fails} -body {
    chain::parseReport [char::readText [file join $cases report.txt] report] 4
} -returnCodes error -result {OpenSTA report: no stage 4 on the rise path}

test chain-report-empty {an empty report fails} -body {
    chain::parseReport "" 3
} -returnCodes error -result {OpenSTA report: no path from in on rise}

# OpenSTA's derate flag
puts "chain: OpenSTA derate flag"
test chain-sta-flag {a late -rise derate doubles exactly the falling-output arcs} -body {
    set sdc [file join $scratch rise2.sdc]
    char::writeText $sdc "set_timing_derate -late -cell_delay -rise 2.0 \[get_lib_cells */tl_inv_1\]\n"
    set plain [chain::parseReport [chain::sta [file join $scratch plain] $ttLiberty stub [chain::make tl_inv_1 A {1 1 1}]] 3]
    set derated [chain::parseReport [chain::sta [file join $scratch derated] $ttLiberty stub [chain::make tl_inv_1 A {1 1 1}] $sdc] 3]
    set found {}
    foreach edge {rise fall} {
        dict for {position delay} [dict get $plain $edge stages] {
            set output [chain::flip [chain::stageEdge $edge $position]]
            set factor [expr {[dict get $derated $edge stages $position] / $delay}]
            lappend found $output [expr {abs($factor - 2) < 1e-3 ? 2 : abs($factor - 1) < 1e-3 ? 1 : $factor}]
        }
    }
    set found
} -result {fall 2 rise 1 fall 2 rise 1 fall 2 rise 1}

# ngspice delays
puts "chain: ngspice delays"
test chain-meas-wave {the meas delay of one stage agrees with its waveform within 1 ps} -body {
    set folder [file join $scratch wave]
    lassign [chain::deck tt single [chain::make tl_inv_1 A {1}] $netlist 1] text
    set delays [chain::spiceDelays [runDeck $folder $text] 1]
    set errors {}
    foreach edge {rise fall} {
        set times {}
        set inputs {}
        set outputs {}
        foreach line [split [string trim [char::readText [file join $folder wave_$edge.txt] wave]] \n] {
            lassign $line time input output
            lappend times $time
            lappend inputs $input
            lappend outputs $output
        }
        set wave [expr {[crossing $times $outputs 0.9 [chain::flip $edge]] - [crossing $times $inputs 0.9 $edge]}]
        set meas [dict get $delays stages $edge 1]
        puts "chain: input $edge meas [format %.3f [expr {$meas * 1e3}]] ps, wave [format %.3f [expr {$wave * 1e12}]] ps"
        lappend errors [expr {abs($wave * 1e9 - $meas) < 1e-3}]
    }
    set errors
} -result {1 1}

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
} -returnCodes error -match glob -result {*: 2 of 4 stages}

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

test chain-side-positive {a stage that does not invert fails} -body {
    set saved $char::cells
    dict set char::cells tl_inv_1 Y A
    set failed [catch {chain::sides tl_inv_1 A} message]
    set char::cells $saved
    list $failed $message
} -result {1 {tl_inv_1: the arc from A does not invert, and chains of such stages are not written yet}}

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
} -returnCodes error -match glob -result {OpenSTA report: no stage 1 on the rise path}

cleanupTests
