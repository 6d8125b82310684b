# Routed path tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow path.tcl]
set cases [file join $root tests cases path]
source [file join $cases trains.tcl]
set scratch [makeDirectory path-scratch]
set small [dict create start a stages {u1/A u2/A} end y]

# Read a case file, an ngspice log with its bare carriage returns kept
proc caseText {name {translation auto}} {
    return [char::readText [file join $::cases $name] "case $name" $translation]
}

# Copy a case file into the scratch folder with edits, each of which must match exactly once
proc edited {name edits {target ""}} {
    set text [caseText $name [expr {$name eq "ngspice.log" ? "lf" : "auto"}]]
    foreach {from to} $edits {
        set at [string first $from $text]
        if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
            error "edit '$from' does not match once in $name"
        }
        set text [string map [list $from $to] $text]
    }
    if {$target eq ""} {
        set target [file join $::scratch $name]
    }
    char::writeText $target $text
    return $target
}

# Write the small block's deck from a SPEF and return its text
proc smallDeck {spef} {
    lindex [path::deck tt [file join $::cases small.v] $spef [file join $::cases small.sdc] $::small] 0
}

# Lay out a check folder with a corner's ngspice log and OpenSTA report, either of which may be left out
proc checkFolder {name {ngspice ngspice.log} {sta sta.log}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder tt]
    if {$ngspice ne ""} {
        file copy [file join $::cases $ngspice] [file join $folder tt ngspice.log]
    }
    if {$sta ne ""} {
        file copy [file join $::cases $sta] [file join $folder tt sta.log]
    }
    return $folder
}

# Path runs of one edge, 10ns/1 to 10ns/5 then 4ns/1 to 4ns/5, from ten delays
proc trainRuns {delays} {
    set runs {}
    foreach name [path::runNames {10ns 10e-9 4ns 4e-9}] delay $delays {
        dict set runs $name $delay
    }
    return $runs
}

# Figures of one corner: ngspice runs of each edge, and OpenSTA's arrivals
proc figures {rise fall late early {underated 1.0}} {
    set spice [dict create rise [trainRuns $rise] fall [trainRuns $fall]]
    set sta {}
    foreach edge {rise fall} {
        dict set sta late $edge arrival $late
        dict set sta early $edge arrival $early
        dict set sta underated $edge arrival $underated
    }
    return [list $spice $sta]
}

proc misses {rise fall late early} {
    lassign [figures $rise $fall $late $early] spice sta
    return [lindex [path::judge tt $spice $sta] 1]
}

# OpenSTA report with the arrival of one of its reports replaced
proc staArrival {text label edge value} {
    set at [string first "== $label $edge\n" $text]
    if {$at < 0} {
        error "no $label $edge report"
    }
    set next [string first "\n== " $text $at]
    if {$next < 0} {
        set next [string length $text]
    }
    set part [string range $text $at $next-1]
    if {![regexp {\s(\d+\.\d+)   data arrival time} $part -> old]} {
        error "no arrival in the $label $edge report"
    }
    set part [string map [list " $old   data arrival time" " $value   data arrival time" \
        "-$old   data arrival time" "-$value   data arrival time"] $part]
    return [string range $text 0 $at-1]$part[string range $text $next end]
}

# Write a corner's ngspice log made from the two-train log, the 1 ns and 2 ns trains swallowing as lost says
# (train -> stage, 0 where the train passes) and the candidates after the first that passes not run
proc madeLog {folder corner lost} {
    char::writeText [file join $folder $corner ngspice.log] \
        [pathlog::make [file join $::cases two_trains.log] $lost]
}

# Case ngspice log with regsub edits, each of which must match at least once
proc spiceEdited {folder edits} {
    set text [caseText ngspice.log lf]
    foreach {pattern replacement} $edits {
        if {![regsub -all -line $pattern $text $replacement text]} {
            error "edit '$pattern' matches nothing in ngspice.log"
        }
    }
    char::writeText [file join $folder tt ngspice.log] $text
}

# SPEF to SPICE
puts "path: SPEF to SPICE"
test path-spef-coupling {a coupling cap listed by both nets becomes one capacitor between them} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lsearch -all -inline -regexp [split $deck \n] {^c\d+ (u2_b n1_1|n1_1 u2_b) }
} -result {{c5 u2_b n1_1 3e-16}}

test path-spef-resistor {a resistor joins its two nodes} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lsearch -all -inline -regexp [split $deck \n] {^r\d+ .* (40|50)$}
} -result {{r3 u1_y n1_1 40} {r4 n1_1 u2_a 50}}

test path-spef-pin {a pin node is the instance's port, in the order of its subcircuit} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lsearch -all -inline -regexp [split $deck \n] {^x}
} -result {{xu1 u1_a u1_y phi phib vgnd tl_inv_1} {xu2 u2_a u2_b u2_y phi phib vgnd tl_nand2_1} {xload_y y load_y phi phib vgnd tl_inv_1}}

test path-spef-ground {a ground cap goes to node 0 in farads} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lsearch -all -inline -regexp [split $deck \n] {^c\d+ n1_1 0 }
} -result {{c7 n1_1 0 8e-16}}

test path-spef-units {a SPEF in femtofarads and kilohms gives the same elements} -body {
    set section ""
    set lines {}
    foreach line [split [caseText small.spef] \n] {
        if {$line in {*CONN *CAP *RES *END}} {
            set section $line
        } elseif {[regexp {^(\*D_NET \S+) (\S+)$} $line -> head value]
                || ($section eq "*CAP" && [regexp {^(.*) (\S+)$} $line -> head value])} {
            set line "$head [expr {$value * 1000}]"
        } elseif {$section eq "*RES" && [regexp {^(.*) (\S+)$} $line -> head value]} {
            set line "$head [expr {$value / 1000.0}]"
        }
        lappend lines $line
    }
    set text [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF" "*R_UNIT 1 OHM" "*R_UNIT 1 KOHM"} [join $lines \n]]
    set path [file join $scratch units.spef]
    char::writeText $path $text
    expr {[smallDeck $path] eq [smallDeck [file join $cases small.spef]]}
} -result 1

test path-spef-missing {a missing SPEF fails} -body {
    smallDeck [file join $scratch none.spef]
} -returnCodes error -match glob -result "no SPEF *none.spef"

test path-spef-garbled {a garbled cap line fails with its line} -body {
    smallDeck [edited small.spef {"2 *3:1 0.0008" "2 *3:1 0.0008x"}]
} -returnCodes error -match glob -result "*small.spef line 53: unparsed '2 \\*3:1 0.0008x'"

test path-spef-total {caps that do not add up to the net's total fail} -body {
    smallDeck [edited small.spef {"*D_NET *3 0.0023" "*D_NET *3 0.0046"}]
} -returnCodes error -match glob -result "*capacitances of net n1 add up to 2.3e-15 F, not its total 4.6e-15 F"

test path-spef-node {a node of no net and no connection fails} -body {
    smallDeck [edited small.spef {"1 *6:Y y 10" "1 *6:Y z:1 10"}]
} -returnCodes error -match glob -result "*node z:1 is neither a port, a connected pin nor a node of a net"

test path-spef-coupling-unequal {a coupling cap that its two nets give unequal values fails} -body {
    smallDeck [edited small.spef [list "4 *6:B *3:1 0.0003" "4 *6:B *3:1 0.0002\n5 *3:1 0.0001"]]
} -returnCodes error -match glob -result "coupling cap between * is 3e-16 F in net b and 2e-16 F in net n1"

test path-spef-unconnected-pin {a netlist pin that its SPEF net does not connect fails} -body {
    smallDeck [edited small.spef [list "*I *6:A I *D tl_nand2_1\n" "" "3 *6:A 0.0005" "3 *3:2 0.0005" \
        "2 *3:1 *6:A 50" "2 *3:1 *3:2 50"]]
} -returnCodes error -result "pin u2/A on net n1 is not in the net's SPEF connections"

# Deck
puts "path: deck"

test path-deck-threads {the deck runs ngspice on one thread} -body {
    set deck [smallDeck [file join $cases small.spef]]
    regexp -line {^\.control\nset num_threads=1$} $deck
} -result 1

test path-deck-sides {the side input of the NAND is held at its high level and the path input starts low} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lsearch -all -inline -regexp [split $deck \n] {^v[ab] }
} -result {{va a 0 pwl(0 0.6 1 0.6)} {vb b 0 pwl(0 1.8 1 1.8)}}

test path-deck-runs {the path input runs eight trains (10, 1, 2 and 4 ns, from each edge in turn), each to 1 ns past its last edge and 1 ns more a stage} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lsearch -all -inline -regexp [split $deck \n] {^tran }
} -result [concat [lrepeat 2 {tran 1e-11 4.323333e-08 0 1e-09}] [lrepeat 2 {tran 1e-11 7.233333e-09 0 1e-09}] \
    [lrepeat 2 {tran 1e-11 1.123333e-08 0 1e-09}] [lrepeat 2 {tran 1e-11 1.923333e-08 0 1e-09}]]

test path-deck-waves {each train makes five edges from the DC state of its first edge, at its own spacing, the train from a rise first at each spacing} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lmap line [lsearch -all -inline -regexp [split $deck \n] {^alter @va\[pwl\]}] {
        regexp {= \[ (.*) \]$} $line -> points
        regexp -inline -all {\S+ \S+} $points
    }
} -result {{{0 0.6} {1.000000e-10 0.6} {2.333333e-10 1.8} {1.010000e-08 1.8} {1.023333e-08 0.6} {2.010000e-08 0.6} {2.023333e-08 1.8} {3.010000e-08 1.8} {3.023333e-08 0.6} {4.010000e-08 0.6} {4.023333e-08 1.8} {1 1.8}}\
    {{0 1.8} {1.000000e-10 1.8} {2.333333e-10 0.6} {1.010000e-08 0.6} {1.023333e-08 1.8} {2.010000e-08 1.8} {2.023333e-08 0.6} {3.010000e-08 0.6} {3.023333e-08 1.8} {4.010000e-08 1.8} {4.023333e-08 0.6} {1 0.6}}\
    {{0 0.6} {1.000000e-10 0.6} {2.333333e-10 1.8} {1.100000e-09 1.8} {1.233333e-09 0.6} {2.100000e-09 0.6} {2.233333e-09 1.8} {3.100000e-09 1.8} {3.233333e-09 0.6} {4.100000e-09 0.6} {4.233333e-09 1.8} {1 1.8}}\
    {{0 1.8} {1.000000e-10 1.8} {2.333333e-10 0.6} {1.100000e-09 0.6} {1.233333e-09 1.8} {2.100000e-09 1.8} {2.233333e-09 0.6} {3.100000e-09 0.6} {3.233333e-09 1.8} {4.100000e-09 1.8} {4.233333e-09 0.6} {1 0.6}}\
    {{0 0.6} {1.000000e-10 0.6} {2.333333e-10 1.8} {2.100000e-09 1.8} {2.233333e-09 0.6} {4.100000e-09 0.6} {4.233333e-09 1.8} {6.100000e-09 1.8} {6.233333e-09 0.6} {8.100000e-09 0.6} {8.233333e-09 1.8} {1 1.8}}\
    {{0 1.8} {1.000000e-10 1.8} {2.333333e-10 0.6} {2.100000e-09 0.6} {2.233333e-09 1.8} {4.100000e-09 1.8} {4.233333e-09 0.6} {6.100000e-09 0.6} {6.233333e-09 1.8} {8.100000e-09 1.8} {8.233333e-09 0.6} {1 0.6}}\
    {{0 0.6} {1.000000e-10 0.6} {2.333333e-10 1.8} {4.100000e-09 1.8} {4.233333e-09 0.6} {8.100000e-09 0.6} {8.233333e-09 1.8} {1.210000e-08 1.8} {1.223333e-08 0.6} {1.610000e-08 0.6} {1.623333e-08 1.8} {1 1.8}}\
    {{0 1.8} {1.000000e-10 1.8} {2.333333e-10 0.6} {4.100000e-09 0.6} {4.233333e-09 1.8} {8.100000e-09 1.8} {8.233333e-09 0.6} {1.210000e-08 0.6} {1.223333e-08 1.8} {1.610000e-08 1.8} {1.623333e-08 0.6} {1 0.6}}}

test path-deck-records {the deck echoes a count for each node of each train and a stage and path record for each edge, and echoes those of the 2 ns and 4 ns trains again as not run} -body {
    set lines [split [smallDeck [file join $cases small.spef]] \n]
    list [lmap kind {count stage path} {
        llength [lsearch -all -regexp $lines "^echo \"== $kind .*passed=1 delay=\\S+\"$|^echo \"== $kind .*crossings=\\S+\"$"]
    }] [lmap kind {count stage path} {llength [lsearch -all -regexp $lines "^echo \"== $kind .* ran=0\"$"]}]
} -result {{24 80 40} {12 40 20}}

test path-deck-skip {the deck runs the 10 ns and 1 ns trains unconditionally and each of the 2 ns and 4 ns spacings only while no denser spacing has passed} -body {
    set lines [split [smallDeck [file join $cases small.spef]] \n]
    set transients [lsearch -all -regexp $lines {^tran }]
    set skips [lsearch -all -exact $lines "if dense = 0"]
    list [llength $skips] [expr {[lindex $transients 3] < [lindex $skips 0] && [lindex $skips 0] < [lindex $transients 4]}] \
        [expr {[lindex $transients 5] < [lindex $skips 1] && [lindex $skips 1] < [lindex $transients 6]}] \
        [llength [lsearch -all -exact $lines "if passed_rise and passed_fall"]]
} -result {2 1 1 3}

test path-deck-extracted {the deck includes the extracted netlists that match their parasitics} -body {
    set deck [smallDeck [file join $cases small.spef]]
    lsearch -all -inline -regexp [split $deck \n] {^\.include .*/build/extracted/}
} -match glob -result {{.include */build/extracted/tl_inv_1.spice} {.include */build/extracted/tl_nand2_1.spice}}

test path-deck-parasitics {a netlist whose resistors do not match its configured parasitics fails} -setup {
    set saved $char::config
    set char::config [file join $scratch capacitance.toml]
    char::writeText $char::config "\[library\]\nparasitics = \"c\"\n"
} -body {
    smallDeck [file join $cases small.spef]
} -cleanup {
    set char::config $saved
} -returnCodes error -match glob -result "*tl_inv_1.spice holds * wire resistors, but it is a capacitance-only netlist of tl_inv_1"

test path-trains-every {a path trains at 10 ns and at every candidate dense spacing, whatever its cells} -body {
    list [path::trains {tl_inv_1}] [path::trains {tl_xor2_1 tl_inv_1}] [path::trains {tl_inv_1 tl_nand2_1}]
} -result [lrepeat 3 {10ns 10e-9 1ns 1e-9 2ns 2e-9 4ns 4e-9}]

test path-trains-none {a path of no stage fails} -body {
    path::trains {}
} -returnCodes error -result "a path of no stage has no trains"

test path-trains-chain {the chain block's path trains at 10 ns and at 1, 2 and 4 ns} -body {
    set netlist [path::readVerilog [dict get [path::inputs] netlist]]
    set cells [path::pathCells $netlist [dict get [path::sides $netlist [path::route]] walk]]
    list [lsort -unique $cells] [path::trains $cells]
} -result {{tl_inv_1 tl_nand2_1 tl_xor2_1} {10ns 10e-9 1ns 1e-9 2ns 2e-9 4ns 4e-9}}

test path-deck-slew {an input transition other than the chain trains' fails} -body {
    set sdc [edited small.sdc {"set_input_transition 0.04" "set_input_transition 0.08"}]
    path::deck tt [file join $cases small.v] [file join $cases small.spef] $sdc $small
} -returnCodes error -match glob -result "input transition 0.08 ns of * differs from the chain trains' 0.04 ns*"

test path-deck-broken-route {a path whose pins do not follow one another fails} -body {
    path::deck tt [file join $cases small.v] [file join $cases small.spef] [file join $cases small.sdc] \
        [dict create start a stages {u1/A u2/B} end y]
} -returnCodes error -result "path pin u2/B is on net b, not on n1"

test path-sides-chain {in the chain block a[2] low and a[0] high let a[3] through, and a[2] high holds c2_s3/Y} -body {
    set sides [path::sides [path::readVerilog [dict get [path::inputs] netlist]] [path::route]]
    set state [join [lmap {port value} [dict get $sides state] {string cat $port = $value}]]
    list $state [lsearch -inline -exact [dict get $sides report] "a\[2\]=1 a\[1\]=0 a\[0\]=0: c2_s3/Y holds"] \
        [path::stageSenses $sides]
} -result {{a[2]=0 a[1]=0 a[0]=1} {a[2]=1 a[1]=0 a[0]=0: c2_s3/Y holds} {negative_unate negative_unate negative_unate negative_unate negative_unate negative_unate negative_unate positive_unate}}

# Chain block deck against its SPEF: the deck's capacitors on the path net n0[6], found through the deck's
# resistors from the driver pin, must add up to the SPEF's total for the net
test path-chain-net-cap {the deck's capacitors on n0[6] add up to the SPEF's total wire cap of the net} -body {
    set inputs [path::inputs]
    set deck [lindex [path::deck tt [dict get $inputs netlist] [dict get $inputs spef] \
        [dict get $inputs constraints] [path::route]] 0]
    set lines [split $deck \n]
    set nodes [list c0_s5_y]
    set grown 1
    while {$grown} {
        set grown 0
        foreach line [lsearch -all -inline -regexp $lines {^r\d+ }] {
            lassign $line name one two
            if {($one in $nodes) != ($two in $nodes)} {
                lappend nodes [expr {$one in $nodes ? $two : $one}]
                set grown 1
            }
        }
    }
    set sum 0.0
    foreach line [lsearch -all -inline -regexp $lines {^c\d+ }] {
        lassign $line name one two value
        if {$one in $nodes || $two in $nodes} {
            set sum [expr {$sum + $value}]
        }
    }
    set spef [char::readText [dict get $inputs spef] SPEF]
    regexp -line {^(\*\d+) n0\[6\]$} $spef -> index
    regexp -line "^\\*D_NET \\$index (\\S+)$" $spef -> total
    puts "  n0\[6\]: nodes [lsort $nodes], deck [format %.4f [expr {$sum * 1e15}]] fF, SPEF [expr {$total * 1e3}] fF"
    expr {abs($sum * 1e12 / $total - 1) < 0.01}
} -result 1

# Check. tests/cases/path/two_trains.log and sta.log are the tt logs of `make -j2 path` in the working tree on
# commit 1cd2ea8 with the resistive netlists, trains of 10 ns and 4 ns, and the Liberty and derates characterised
# on them. tests/cases/path/ngspice.log is made from two_trains.log by tests/cases/path/trains.tcl in the deck's
# order, both first edges of a spacing together: it adds 1 ns and 2 ns trains, copies of the 4 ns records, that
# swallow at stage 8, so its dense spacing is 4 ns and no train is skipped. Each train from one first edge holds
# 9 counts, 40 stages and 5 paths; the 4 ns train from a rise holds counts 55 to 63, stages 241 to 280 and paths 31
# to 35. Its worst runs are 2.71999 ns rising (4ns/5) and 2.64779 ns falling (4ns/3), its least 2.05884 ns rising
# (10ns/1) and 2.08779 ns falling (4ns/2).
puts "path: check"
set rise {2.0 2.1 2.05 2.0 2.0 2.0 2.0 2.0 2.0 2.0}
set fall {1.9 2.0 1.95 1.9 1.9 1.9 1.9 1.9 1.9 1.9}

test path-late-equal {a late-derated delay equal to ngspice's worst run passes} -body {
    misses $rise $fall 2.1 1.9
} -result {}

test path-late-short {a late-derated delay just below ngspice's worst run fails} -body {
    misses $rise $fall 2.0999 1.9
} -result {{tt input rise: late-derated OpenSTA 2.0999 ns is below ngspice's worst 2.1000 ns (10ns/2)}}

test path-early-equal {an early-derated delay equal to ngspice's least run passes} -body {
    misses $rise $fall 2.2 1.9
} -result {}

test path-early-long {an early-derated delay just above ngspice's least run fails} -body {
    misses $rise $fall 2.2 1.9001
} -result {{tt input fall: early-derated OpenSTA 1.9001 ns is above ngspice's least 1.9000 ns (10ns/1)}}

test path-worst-orders {the worst run is found whether it comes first or last among the train runs} -body {
    lassign [figures {2.2 2.0 2.1 2.0 2.0 2.0 2.0 2.0 2.0 2.1} {2.0 2.1 2.0 2.0 2.0 2.0 2.0 2.0 2.1 2.2} 2.19 1.0] spice sta
    lmap row [lindex [path::judge tt $spice $sta] 0] {list [dict get $row worst] [dict get $row worstRun]}
} -result {{2.2 10ns/1} {2.2 4ns/5}}

test path-least-orders {the least run is found whether it comes first or last among the train runs} -body {
    lassign [figures {2.0 2.2 2.1 2.2 2.2 2.2 2.2 2.2 2.2 2.1} {2.2 2.1 2.2 2.2 2.2 2.2 2.2 2.2 2.1 2.0} 3.0 2.01] spice sta
    set result [path::judge tt $spice $sta]
    list [lmap row [lindex $result 0] {list [dict get $row least] [dict get $row leastRun]}] [llength [lindex $result 1]]
} -result {{{2.0 10ns/1} {2.0 4ns/5}} 2}

test path-pessimism {the pessimism is the late delay's excess over the worst run and the early delay's shortfall under the least} -body {
    lassign [figures {2.0 1.6 1.8 1.6 1.6 1.6 1.6 1.6 1.6 1.6} {2.0 1.6 1.8 1.6 1.6 1.6 1.6 1.6 1.6 1.6} 2.5 1.2] spice sta
    set row [lindex [path::judge tt $spice $sta] 0 0]
    format "%.1f %.1f" [dict get $row latePct] [dict get $row earlyPct]
} -result {25.0 25.0}

test path-no-runs {an edge without runs fails} -body {
    lassign [figures $rise $fall 2.1 1.9] spice sta
    dict set spice fall {}
    path::judge tt $spice $sta
} -returnCodes error -result "tt: no figures for the fall edge"

test path-ordered-missing {a path run missing from the trains fails} -body {
    set paths [dict create rise [trainRuns $rise] fall [dict remove [trainRuns $fall] 4ns/3]]
    path::ordered $paths [path::runNames {10ns 10e-9 4ns 4e-9}]
} -returnCodes error -result "no run 4ns/3 of the fall edge"

test path-ordered-extra {a path run of no train fails} -body {
    set paths [dict create rise [dict merge [trainRuns $rise] {2ns/1 2.0}] fall [trainRuns $fall]]
    path::ordered $paths [path::runNames {10ns 10e-9 4ns 4e-9}]
} -returnCodes error -match glob -result "run 2ns/1 of the rise edge is none of 10ns/1, *, 4ns/5"

# Give a table row of one edge whose runs are named by the trains; the table copies the other figures as they are
proc tableRow {edge trains delays} {
    set names [path::runNames $trains]
    set runs {}
    foreach name $names delay $delays {
        dict set runs $name $delay
    }
    return [dict create corner tt edge $edge runs $runs names $names worstRun [lindex $names end] \
        leastRun [lindex $names 0] underated 2.0 late 2.5 early 1.5 latePct 10.0 earlyPct 10.0]
}

test path-table-empty {a table of no rows fails} -body {
    path::table {} {}
} -returnCodes error -result "no path runs to tabulate"

test path-table-uneven {a row with fewer runs than the first row fails} -body {
    path::table [list [tableRow rise {10ns 10e-9 2ns 2e-9} $rise] [tableRow fall {10ns 10e-9} [lrange $fall 0 4]]] {}
} -returnCodes error -result "tt input fall: 5 runs against 10"

test path-table-missing-run {a row that names a run it does not hold fails} -body {
    set row [tableRow rise {10ns 10e-9 2ns 2e-9} $rise]
    dict unset row runs 2ns/4
    path::table [list $row] {}
} -returnCodes error -result "tt input rise: no run 2ns/4"

test path-table-spacings {rows of different dense spacings share the dense columns and name their spacing} -body {
    set text [path::table [list [tableRow rise {10ns 10e-9 1ns 1e-9} $rise] [tableRow fall {10ns 10e-9 4ns 4e-9} $fall]] {}]
    lmap line [lrange [split $text \n] 2 3] {lmap column [lrange [split $line |] 1 13] {string trim $column}}
} -result {{tt rise 1ns 2.0000 2.1000 2.0500 2.0000 2.0000 2.0000 2.0000 2.0000 2.0000 2.0000}\
    {tt fall 4ns 1.9000 2.0000 1.9500 1.9000 1.9000 1.9000 1.9000 1.9000 1.9000 1.9000}}

test path-case-log {the committed four-train log is the one that trains.tcl makes from the two-train log} -body {
    expr {[caseText ngspice.log lf] eq [pathlog::make [file join $cases two_trains.log] $pathlog::lost]}
} -result 1

test path-check-cases {the chain block's logs at tt pass the check at a 4 ns dense spacing and give the table} -body {
    set folder [checkFolder good]
    set code [catch {path::check $folder tt} message]
    set lines [split [string trim [char::readText [file join $folder paths.md] table]] \n]
    list $code $message [llength $lines] [lindex $lines 2] [lindex $lines 3] [lindex $lines 7] [lindex $lines end]
} -output {*path: tt dense spacing 4ns*} -match glob -result {0 {} 23 {| tt | rise | 4ns | 2.0588 | 2.1488 | 2.6710 | 2.6696 | 2.6729 | 2.0588 | 2.1146 | 2.7163 | 2.7137 | 2.7200 | 4ns/5 | 10ns/1 | 2.6482 | 3.9313 | 1.1137 | +44.5 | +45.9 |} {| tt | fall | 4ns | 2.0936 | 2.1368 | 2.6242 | 2.6214 | 2.6220 | 2.0936 | 2.0878 | 2.6478 | 2.6417 | 2.6448 | 4ns/3 | 4ns/2 | 2.7230 | 3.7327 | 1.2883 | +41.0 | +38.3 |} {| tt | rise | 4ns/5 | 1 | 0.1409 | 0.0918 | 0.1559 |} {| tt | fall | 4ns/3 | 8 | 0.7431 | 0.8644 | 1.4433 |}}

test path-check-header {the table names the sparse and dense runs and gives a dense spacing column after the input edge} -body {
    set folder [checkFolder header]
    path::check $folder tt
    lrange [split [lindex [split [char::readText [file join $folder paths.md] table] \n] 0] |] 1 end-1
} -output {*every derated bound holds*} -match glob -result {{ corner } { input edge } { dense spacing }\
    { ngspice sparse/1 (ns) } { ngspice sparse/2 (ns) } { ngspice sparse/3 (ns) } { ngspice sparse/4 (ns) }\
    { ngspice sparse/5 (ns) } { ngspice dense/1 (ns) } { ngspice dense/2 (ns) } { ngspice dense/3 (ns) }\
    { ngspice dense/4 (ns) } { ngspice dense/5 (ns) } { worst run } { least run } { OpenSTA underated (ns) }\
    { late (ns) } { early (ns) } { late pessimism (%) } { early pessimism (%) }}

test path-check-two-trains {a log of the 10 ns and 4 ns trains alone fails} -body {
    path::check [checkFolder twotrains two_trains.log] tt
} -returnCodes error -match glob -result "*ngspice.log: 36 of 72 counts"

test path-check-densest {the dense spacing is the densest that passes, at 1 ns or at 2 ns, in a log whose sparser candidates did not run} -body {
    set found {}
    foreach lost {{1ns 0 2ns 8} {1ns 8 2ns 0}} {
        set folder [checkFolder densest ""]
        madeLog $folder tt $lost
        path::check $folder tt
        set row [lindex [split [char::readText [file join $folder paths.md] table] \n] 2]
        set skipped [regexp -all -inline -line {^== count \d+ train=(\S+) first=rise node=0 crossings=0 ran=0$} \
            [char::readText [file join $folder tt ngspice.log] log lf]]
        lappend found [lmap column [lrange [split $row |] 3 15] {string trim $column}] [lmap {- label} $skipped {set label}]
    }
    set found
} -output {*path: tt dense spacing 1ns*path: tt dense spacing 2ns*} -match glob -result {{1ns 2.0588 2.1488 2.6710 2.6696 2.6729 2.0588 2.1146 2.7163 2.7137 2.7200 1ns/5 10ns/1} {2ns 4ns}\
    {2ns 2.0588 2.1488 2.6710 2.6696 2.6729 2.0588 2.1146 2.7163 2.7137 2.7200 2ns/5 10ns/1} 4ns}

test path-check-corner-spacings {each corner takes its own dense spacing, and the table gives it on the corner's rows} -body {
    set folder [checkFolder corners]
    file mkdir [file join $folder ss]
    file copy [file join $cases sta.log] [file join $folder ss sta.log]
    madeLog $folder ss {1ns 8 2ns 0}
    path::check $folder {tt ss}
    set lines [split [char::readText [file join $folder paths.md] table] \n]
    set rows [lmap line [lrange $lines 2 5] {lmap column [lrange [split $line |] 1 3] {string trim $column}}]
    set worst [lmap line $lines {
        if {![regexp {^\| ss \| \w+ \| (\S+) \| \d \|} $line -> run]} {
            continue
        }
        set run
    }]
    list $rows [lsort -unique $worst]
} -output {*path: tt dense spacing 4ns*path: ss dense spacing 2ns*} -match glob -result {{{tt rise 4ns} {tt fall 4ns} {ss rise 2ns} {ss fall 2ns}} {2ns/3 2ns/5}}

test path-check-held {late and early arrivals just past the worst and least runs pass the check} -body {
    set folder [checkFolder held]
    set text [staArrival [caseText sta.log] late rise 2.7200]
    set text [staArrival $text late fall 2.6478]
    set text [staArrival $text early rise 2.0588]
    set text [staArrival $text early fall 2.0877]
    char::writeText [file join $folder tt sta.log] $text
    path::check $folder tt
} -output {*every derated bound holds*} -match glob -result {}

test path-check-miss {a late bound missed by a tenth of a picosecond fails the check} -body {
    set folder [checkFolder miss]
    set text [staArrival [caseText sta.log] late rise 2.7200]
    char::writeText [file join $folder tt sta.log] [staArrival $text late fall 2.6477]
    path::check $folder tt
} -returnCodes error -result "1 bounds missed:\ntt input fall: late-derated OpenSTA 2.6477 ns is below ngspice's worst 2.6478 ns (4ns/3)"

test path-check-early-miss {an early bound missed by a tenth of a picosecond fails the check} -body {
    set folder [checkFolder earlymiss]
    set text [staArrival [caseText sta.log] late rise 2.7200]
    char::writeText [file join $folder tt sta.log] [staArrival $text early fall 2.0879]
    path::check $folder tt
} -returnCodes error -result "1 bounds missed:\ntt input fall: early-derated OpenSTA 2.0879 ns is above ngspice's least 2.0878 ns (4ns/2)"

test path-check-no-corner {a check of no corner fails} -body {
    path::check [checkFolder nocorner] {}
} -returnCodes error -result "no corner to check"

test path-check-missing-ngspice {a missing ngspice log fails} -body {
    path::check [checkFolder nospice "" sta.log] tt
} -returnCodes error -match glob -result "no ngspice output *ngspice.log"

test path-check-garbled-ngspice {an ngspice log whose path measurement failed fails} -body {
    set folder [checkFolder garbledspice]
    edited ngspice.log {"== path 33 run=4ns/3 edge=rise passed=1 delay=2.71627E-09" "== path 33 run=4ns/3 edge=rise passed=1 delay=failed"} \
        [file join $folder tt ngspice.log]
    path::check $folder tt
} -returnCodes error -match glob -result "ngspice: *line 499: == path 33 run=4ns/3 edge=rise passed=1 delay=failed"

test path-check-garbled-count {a crossing count that is no number fails} -body {
    set folder [checkFolder garbledcount]
    spiceEdited $folder {{^== count 59 (.*) crossings=5$} {== count 59 \1 crossings=five}}
    path::check $folder tt
} -returnCodes error -match glob -result "*ngspice.log line *: crossings is 'five', which is no number"

test path-check-wrong-train {a count record of another train fails} -body {
    set folder [checkFolder wrongtrain]
    spiceEdited $folder {{^== count 55 train=4ns } {== count 55 train=2ns }}
    path::check $folder tt
} -returnCodes error -match glob -result "*ngspice.log: count 55 is not of train 4ns"

test path-check-garbled-passed {a stage record that says neither passed nor not fails} -body {
    set folder [checkFolder garbledpassed]
    spiceEdited $folder {{^(== stage 245 \S+ \S+ \S+) passed=1 } {\1 passed=2 }}
    path::check $folder tt
} -returnCodes error -match glob -result "*ngspice.log: stage 245 says neither passed=1 nor passed=0"

test path-check-missing-count {a log without one of its count records fails} -body {
    set folder [checkFolder missingcount]
    spiceEdited $folder {{^== count 10 .*\n} {}}
    path::check $folder tt
} -returnCodes error -match glob -result "*ngspice.log line *: count 11 out of order"

test path-check-missing-path {a log without one of its path records fails} -body {
    set folder [checkFolder missingpath]
    spiceEdited $folder {{^== path 40 .*\n} {}}
    path::check $folder tt
} -returnCodes error -match glob -result "*ngspice.log: 39 of 40 paths"

test path-check-short-ngspice {an ngspice log that stops after the first train fails} -body {
    set folder [checkFolder shortspice]
    set text [caseText ngspice.log lf]
    char::writeText [file join $folder tt ngspice.log] [string range $text 0 [string first "== count 10 " $text]-1]
    path::check $folder tt
} -returnCodes error -match glob -result "*ngspice.log: 9 of 72 counts"

test path-check-swallowed {a 4 ns train that swallowed at the last stage from one edge, with the denser trains, leaves no dense spacing and fails} -body {
    set folder [checkFolder swallowed]
    spiceEdited $folder {
        {^== count 63 (.*) crossings=5$} {== count 63 \1 crossings=3}
        {^== stage (248|256|264|272|280) (\S+ \S+ position=8) passed=1 delay=\S+$} {== stage \1 \2 passed=0 delay=0}
        {^== path (31|32|33|34|35) (\S+ \S+) passed=1 delay=\S+$} {== path \1 \2 passed=0 delay=0}
    }
    path::check $folder tt
} -returnCodes error -result "tt: the path has no delay where a train swallowed an edge (the 1ns train from rise\
    swallowed at stage 8, the 1ns train from fall swallowed at stage 8, the 2ns train from rise swallowed at stage 8,\
    the 2ns train from fall swallowed at stage 8, the 4ns train from rise swallowed at stage 8)"

test path-check-swallowed-sparse {a 10 ns train that swallowed at the last stage fails, though the 4 ns trains pass} -body {
    set folder [checkFolder swallowedsparse]
    spiceEdited $folder {
        {^== count 18 (.*) crossings=5$} {== count 18 \1 crossings=3}
        {^== stage (48|56|64|72|80) (\S+ \S+ position=8) passed=1 delay=\S+$} {== stage \1 \2 passed=0 delay=0}
        {^== path (6|7|8|9|10) (\S+ \S+) passed=1 delay=\S+$} {== path \1 \2 passed=0 delay=0}
    }
    path::check $folder tt
} -returnCodes error -result "tt: the path has no delay where a train swallowed an edge (the 10ns train from fall\
    swallowed at stage 8, the 1ns train from rise swallowed at stage 8, the 1ns train from fall swallowed at stage 8,\
    the 2ns train from rise swallowed at stage 8, the 2ns train from fall swallowed at stage 8)"

test path-check-swallowed-unmarked {a swallowing node whose records still say passed fails} -body {
    set folder [checkFolder unmarked]
    spiceEdited $folder {{^== count 63 (.*) crossings=5$} {== count 63 \1 crossings=3}}
    path::check $folder tt
} -returnCodes error -match glob -result "*ngspice.log: stage 248 says passed=1 against the crossings of its train"

test path-check-missing-sta {a missing OpenSTA report fails} -body {
    path::check [checkFolder nosta ngspice.log ""] tt
} -returnCodes error -match glob -result "no OpenSTA report *sta.log"

test path-check-garbled-sta {an unknown line in the OpenSTA report fails} -body {
    set folder [checkFolder garbledsta]
    edited sta.log [list "== early rise\n" "== early rise\nWarning: no paths\n"] [file join $folder tt sta.log]
    path::check $folder tt
} -returnCodes error -result "OpenSTA report line 132: unparsed 'Warning: no paths'"

test path-check-other-path {an OpenSTA report through another pin fails} -body {
    set folder [checkFolder otherpath]
    set text [caseText sta.log]
    set at [string first "== late rise" $text]
    set text [string range $text 0 $at-1][string map {"^ c2_s6/B (tl_nand2_1)" "^ c2_s6/A (tl_nand2_1)"} \
        [string range $text $at end]]
    char::writeText [file join $folder tt sta.log] $text
    path::check $folder tt
} -returnCodes error -match glob -result "OpenSTA report: the late rise report runs through *c2_s6/A*, not along the path"

test path-check-longest-elsewhere {a block whose longest path runs through another pin fails} -body {
    set folder [checkFolder longest]
    set text [caseText sta.log]
    set at [string first "c2_s6/B (tl_nand2_1)" $text [string first "== longest" $text]]
    set text [string replace $text $at [expr {$at + 6}] "c2_s6/A"]
    char::writeText [file join $folder tt sta.log] $text
    path::check $folder tt
} -returnCodes error -match glob -result "OpenSTA report: the longest report runs through *c2_s6/A*, not along the path"

test path-check-no-arrival {an OpenSTA report without an arrival fails} -body {
    set folder [checkFolder noarrival]
    set text [caseText sta.log]
    set at [string first "== underated fall" $text]
    char::writeText [file join $folder tt sta.log] [string range $text 0 $at-1]
    path::check $folder tt
} -returnCodes error -result "OpenSTA report: the underated fall report has no arrival"

removeDirectory path-scratch
cleanupTests
