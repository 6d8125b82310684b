# Routed path tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow path.tcl]
set cases [file join $root tests cases path]
set scratch [makeDirectory path-scratch]
set small [dict create start a stages {u1/A u2/A} end y]

# Read a case file
proc caseText {name} {
    return [char::readText [file join $::cases $name] "case $name"]
}

# Copy a case file into the scratch folder with edits, each of which must match exactly once
proc edited {name edits {target ""}} {
    set text [caseText $name]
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

# Figures of one corner: ngspice runs of each edge, and OpenSTA's arrivals
proc figures {rise fall late early {underated 1.0}} {
    set spice [dict create rise $rise fall $fall]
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

test path-deck-runs {each edge runs from the DC state and 2 ns and 10 ns after the opposite edge} -body {
    set deck [smallDeck [file join $cases small.spef]]
    llength [lsearch -all -regexp [split $deck \n] {^tran }]
} -result 6

test path-deck-slew {an input transition other than the chain runs' fails} -body {
    set sdc [edited small.sdc {"set_input_transition 0.04" "set_input_transition 0.08"}]
    path::deck tt [file join $cases small.v] [file join $cases small.spef] $sdc $small
} -returnCodes error -match glob -result "input transition 0.08 ns of * differs from the chain runs' 0.04 ns*"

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

# Check, on a recorded run of the block's longest path, from a[3] through the tl_xor2_1 c2_s7 to y[2]
puts "path: check"
test path-late-equal {a late-derated delay equal to ngspice's worst run passes} -body {
    misses {dc 2.0 2ns 2.1 10ns 2.05} {dc 1.9 2ns 2.0 10ns 1.95} 2.1 1.9
} -result {}

test path-late-short {a late-derated delay just below ngspice's worst run fails} -body {
    misses {dc 2.0 2ns 2.1 10ns 2.05} {dc 1.9 2ns 2.0 10ns 1.95} 2.0999 1.9
} -result {{tt input rise: late-derated OpenSTA 2.0999 ns is below ngspice's worst 2.1000 ns}}

test path-early-equal {an early-derated delay equal to ngspice's least run passes} -body {
    misses {dc 2.0 2ns 2.1 10ns 2.05} {dc 1.9 2ns 2.0 10ns 1.95} 2.2 1.9
} -result {}

test path-early-long {an early-derated delay just above ngspice's least run fails} -body {
    misses {dc 2.0 2ns 2.1 10ns 2.05} {dc 1.9 2ns 2.0 10ns 1.95} 2.2 1.9001
} -result {{tt input fall: early-derated OpenSTA 1.9001 ns is above ngspice's least 1.9000 ns}}

test path-worst-orders {the worst run is found whether it comes first or last} -body {
    lassign [figures {dc 2.2 2ns 2.0 10ns 2.1} {dc 2.0 2ns 2.1 10ns 2.2} 2.19 1.0] spice sta
    lmap row [lindex [path::judge tt $spice $sta] 0] {dict get $row worst}
} -result {2.2 2.2}

test path-least-orders {the least run is found whether it comes first or last} -body {
    lassign [figures {dc 2.0 2ns 2.2 10ns 2.1} {dc 2.2 2ns 2.1 10ns 2.0} 3.0 2.01] spice sta
    set result [lindex [path::judge tt $spice $sta] 0]
    list [lmap row $result {dict get $row least}] [llength [lindex [path::judge tt $spice $sta] 1]]
} -result {{2.0 2.0} 2}

test path-pessimism {the pessimism is the late delay's excess over the worst run and the early delay's shortfall under the least} -body {
    lassign [figures {dc 2.0 2ns 1.6 10ns 1.8} {dc 2.0 2ns 1.6 10ns 1.8} 2.5 1.2] spice sta
    set row [lindex [path::judge tt $spice $sta] 0 0]
    format "%.1f %.1f" [dict get $row latePct] [dict get $row earlyPct]
} -result {25.0 25.0}

test path-check-cases {the chain block's logs at tt pass and give the table} -body {
    set folder [checkFolder good]
    path::check $folder tt
    llength [split [string trim [char::readText [file join $folder paths.md] table]] \n]
} -result 23

test path-check-no-corner {a check of no corner fails} -body {
    path::check [checkFolder nocorner] {}
} -returnCodes error -result "no corner to check"

test path-check-missing-ngspice {a missing ngspice log fails} -body {
    path::check [checkFolder nospice "" sta.log] tt
} -returnCodes error -match glob -result "no ngspice output *ngspice.log"

test path-check-garbled-ngspice {an ngspice log whose measurement failed fails} -body {
    set folder [checkFolder garbledspice]
    edited ngspice.log {"== path 2 run=2ns edge=rise passed=1 delay=1.93659E-09" "== path 2 run=2ns edge=rise passed=1 delay=failed"} \
        [file join $folder tt ngspice.log]
    path::check $folder tt
} -returnCodes error -match glob -result "ngspice: *line 97: == path 2 run=2ns edge=rise passed=1 delay=failed"

test path-check-short-ngspice {an ngspice log that stops after five paths fails} -body {
    set folder [checkFolder shortspice]
    set text [caseText ngspice.log]
    char::writeText [file join $folder tt ngspice.log] [string range $text 0 [string first "== stage 41 " $text]-1]
    path::check $folder tt
} -returnCodes error -match glob -result "*40 of 48 stages"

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
    set at [string first "v c2_s6/B (tl_nand2_1)" $text]
    set text [string replace $text $at [expr {$at + 21}] "v c2_s6/A (tl_nand2_1)"]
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

test path-check-miss {a late bound missed by a tenth of a picosecond fails the check} -body {
    set folder [checkFolder miss]
    set text [caseText sta.log]
    set at [string first "== late rise" $text]
    set tail [string map {" 2.6177   data arrival time" " 1.9962   data arrival time"
        "-2.6177   data arrival time" "-1.9962   data arrival time"} [string range $text $at end]]
    char::writeText [file join $folder tt sta.log] [string range $text 0 $at-1]$tail
    path::check $folder tt
} -returnCodes error -match glob -result "1 bounds missed:\ntt input rise: late-derated OpenSTA 1.9962 ns is below ngspice's worst 1.9963 ns"

removeDirectory path-scratch
cleanupTests
