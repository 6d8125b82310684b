# Static characteriser tests

package require tcltest 2.5
tcltest::configure -verbose {body pass skip error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases char]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tolas-char-[pid]]
file mkdir $scratch

# Case helpers

proc casePath {name} {
    return [file join $::cases $name]
}

# Copy a Verilog model into a scratch folder of its own under the name its cell needs
proc copyModel {source folder name} {
    set target [file join $::scratch $folder]
    file delete -force $target
    file mkdir $target
    set path [file join $target $name]
    file copy $source $path
    return $path
}

# Turn every number of a list of lists into a double, so that formats compare equal
proc doubles {rows} {
    lmap row $rows {lmap value $row {expr {double($value)}}}
}

# A table of distinct values: base plus a step per row and a smaller one per column
proc table {base rowStep columnStep rows columns} {
    set table {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row [format %.6f [expr {$base + $i * $rowStep + $j * $columnStep}]]
        }
        lappend table $row
    }
    return $table
}

# A one-cell library dictionary in the shape char::writeLiberty and char::cellData give
proc smallLibrary {} {
    set slews {0.01 0.04 0.16}
    set loads {0.001 0.004 0.016}
    set arc [dict create related A sense negative_unate \
        cell_rise [table 0.030 0.020 0.004 3 3] rise_transition [table 0.015 0.010 0.008 3 3] \
        rise_power [table 0.0118 0.0004 -0.0030 3 3] \
        cell_fall [table 0.050 0.060 0.030 3 3] fall_transition [table 0.030 0.050 0.040 3 3] \
        fall_power [table -0.0015 -0.0002 0.0001 3 3]]
    set input [dict create pin A capacitance 0.003813 rise_capacitance 0.003619 fall_capacitance 0.004006]
    set output [dict create pin Y function !A arcs [list $arc]]
    set cell [dict create name tl_inv_1 area 11.2608 inputs [list $input] outputs [list $output] \
        leakage [list {when !A value 0.0101884} {when A value 0.256443}]]
    return [dict create name char_test condition tt_025C_1v80 title "Tolas char test library" \
        temp 25 vdd 1.8 low 0.72 high 1.62 slews $slews loads $loads cells [list $cell] \
        thresholds {50 66.67 50 80}]
}

# Read a Liberty file with OpenSTA and return its status, its warning lines and what it read
proc staRead {path name} {
    set script [file join $::scratch $name.sta.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $path"
    puts $channel {foreach library [get_libs *] {
    foreach cell [get_lib_cells [get_name $library]/*] {
        puts "read [get_name $library]/[get_name $cell]"
    }
}}
    close $channel
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    foreach line [split $output \n] {
        puts "    sta: $line"
    }
    set lines [split $output \n]
    list $status [lsearch -all -inline -regexp $lines {(?i)warning|error}] \
        [lsearch -all -inline -glob $lines {read *}]
}

# Swap the characterisation grid for the length of one test
proc setGrid {slews loads} {
    set ::savedGrid [list $char::slews $char::loads]
    set char::slews $slews
    set char::loads $loads
}

proc restoreGrid {} {
    lassign $::savedGrid char::slews char::loads
}

# Read input levels from a case configuration for the length of one test
proc useLevels {name} {
    set ::savedConfig $char::config
    set char::config [casePath levels/$name]
    unset -nocomplain char::levelCache
}

proc restoreLevels {} {
    set char::config $::savedConfig
    unset -nocomplain char::levelCache
}

# Time at which a sampled wave first crosses a level in one sense, after a start time
proc crossing {times values level sense {after 0}} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $after} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level)
                || ($sense eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no $sense crossing of $level"
}

# Run a deck in a scratch folder of its own and return the folder
proc runDeck {name text} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    char::writeText [file join $folder deck.sp] $text
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp >ngspice.log 2>@1}
    cd $here
    return $folder
}

# ngspice reader

tcltest::test char-records-point {a good point log reads as one dictionary per point} -body {
    set records [char::records [casePath point_good.log] point 3]
    list [llength $records] [lindex $records 0] [dict get [lindex $records 2] delay]
} -result {3 {index 1 state none slew 0.01 load 0.0005 stop 2.173333e-09 delay 3.31327E-11 transition 1.64081E-11 qphi -7.41354E-15 middle 1.16667E-10} 5.07222E-11}

tcltest::test char-records-pins {a pins log reads as states and charges, with words kept} -body {
    set path [casePath pins_good.log]
    list [char::records $path state 2] [char::records $path charge 2]
} -result {{{index 1 vector A0 power 1.01884E-11} {index 2 vector A1 power 2.56443E-10}} {{index 1 pin A edge rise charge -6.51472E-15} {index 2 pin A edge fall charge 7.21146E-15}}}

tcltest::test char-records-missing {a missing log fails} -body {
    char::records [casePath no_such.log] point 3
} -returnCodes error -match glob -result {no ngspice output */no_such.log}

tcltest::test char-records-error {an Error line after good records fails} -body {
    char::records [casePath point_error.log] point 3
} -returnCodes error -match glob -result {ngspice: */point_error.log line 37: Error: no such vector v(y)}

tcltest::test char-records-meas-failed {a failed measure fails even when its record has values} -body {
    char::records [casePath point_meas_failed.log] point 3
} -returnCodes error -match glob -result {ngspice: * line 22: meas tran delay * failed!}

# Write a log whose progress line ends in bare carriage returns, as ngspice prints them
proc progressLog {name tail} {
    set path [file join $::scratch $name.log]
    file mkdir $::scratch
    set out [open $path w]
    fconfigure $out -translation lf
    puts -nonewline $out "Circuit: progress\n Reference value : 0.0\r Reference value : 1.0\r$tail\n"
    close $out
    return $path
}

tcltest::test char-records-progress {a record after a progress line's carriage return is read} -body {
    lmap record [char::records [progressLog progress "== point 1 delay=2.5e-10\n== point 2 delay=3e-10"] point 2] {
        dict get $record delay
    }
} -result {2.5e-10 3e-10}

tcltest::test char-records-progress-line {a failure after progress lines is named by its line in an editor} -body {
    char::records [progressLog progress_error "x\nError: no such vector v(y)"] point 1
} -returnCodes error -match glob -result {ngspice: */progress_error.log line 3: Error: no such vector v(y)}

tcltest::test char-records-timestep {a timestep too small fails} -body {
    char::records [casePath point_timestep.log] point 3
} -returnCodes error -match glob -result {ngspice: * line 31: doAnalyses: TRAN:  Timestep too small*}

tcltest::test char-records-unparsed-pair {a record field without '=' fails} -body {
    char::records [casePath point_unparsed.log] point 3
} -returnCodes error -match glob -result {* line 26: unparsed 'load'}

tcltest::test char-records-unparsed-index {a record whose index is no integer fails} -body {
    char::records [casePath point_index.log] point 3
} -returnCodes error -match glob -result {* line 26: unparsed '== point two *'}

tcltest::test char-records-empty {an empty value, as ngspice echoes a failed measure, fails} -body {
    char::records [casePath point_empty.log] point 3
} -returnCodes error -match glob -result {* line 26: point 2 has no value of delay}

tcltest::test char-records-word {a value with a unit stuck to it fails} -body {
    char::records [casePath point_word.log] point 3
} -returnCodes error -match glob -result {* line 26: point *: delay is '4.09497E-11s', which is no number}

tcltest::test char-records-nan {a delay of nan fails} -body {
    char::records [casePath point_nan.log] point 3
} -returnCodes error -match glob -result {* line 26: point *: delay is 'nan', which is no number}

tcltest::test char-records-order {records out of order fail} -body {
    char::records [casePath point_order.log] point 3
} -returnCodes error -match glob -result {* line 26: point 3 out of order}

tcltest::test char-records-one-more {three records where two are planned fail} -body {
    char::records [casePath point_good.log] point 2
} -returnCodes error -match glob -result {*point_good.log: 3 of 2 points}

tcltest::test char-records-one-fewer {three records where four are planned fail} -body {
    char::records [casePath point_good.log] point 4
} -returnCodes error -match glob -result {*point_good.log: 3 of 4 points}

# Input levels

tcltest::test char-levels-good {each input takes its levels from the configuration} -setup {
    useLevels good.toml
} -body {
    list [char::levels A] [char::levels b] [char::inputThreshold A] [char::outputThreshold tt]
} -cleanup {
    restoreLevels
} -result {{0.6 1.8} {0.6 1.8} 1.2 1.20006}

tcltest::test char-levels-committed {the committed configuration drives every input of every logic cell at 0.6 and 1.8 V} -body {
    set result {}
    foreach cell [dict keys $char::cells] {
        set netlist [file join $root cells $cell $cell.spice]
        lassign [char::cellPins $cell [char::ports $netlist $cell]] inputs
        foreach pin $inputs {
            lappend result $cell $pin [char::levels $pin]
        }
    }
    set result
} -result {tl_inv_1 A {0.6 1.8} tl_nand2_1 A {0.6 1.8} tl_nand2_1 B {0.6 1.8} tl_xor2_1 A {0.6 1.8} tl_xor2_1 B {0.6 1.8}}

tcltest::test char-levels-missing-pin {an input without levels fails} -setup {
    useLevels no_b.toml
} -body {
    char::levels B
} -cleanup {
    restoreLevels
} -returnCodes error -match glob -result {*/no_b.toml gives input B no levels}

tcltest::test char-levels-missing-key {a configuration without levels fails} -setup {
    useLevels no_levels.toml
} -body {
    char::levels A
} -cleanup {
    restoreLevels
} -returnCodes error -match glob -result {*/no_levels.toml has no levels in \[library\]}

tcltest::test char-levels-other-table {levels outside the library table are not read} -setup {
    useLevels outside_library.toml
} -body {
    char::levels A
} -cleanup {
    restoreLevels
} -returnCodes error -match glob -result {*/outside_library.toml has no levels in \[library\]}

tcltest::test char-levels-missing-file {a missing configuration fails} -setup {
    useLevels none.toml
} -body {
    char::levels A
} -cleanup {
    restoreLevels
} -returnCodes error -match glob -result {no sign-off configuration */none.toml}

foreach {name file message} {
    above high_1v81.toml {levels of input A, 0.6 and 1.81 V, are not a rising pair within 0 and 1.8 V}
    below low_negative.toml {levels of input A, -0.01 and 1.8 V, are not a rising pair within 0 and 1.8 V}
    falling falling.toml {levels of input A, 1.8 and 0.6 V, are not a rising pair within 0 and 1.8 V}
} {
    tcltest::test char-levels-$name "a level $name fails" -setup {
        useLevels $file
    } -body {
        char::levels A
    } -cleanup {
        restoreLevels
    } -returnCodes error -result $message
}

tcltest::test char-levels-rails {levels at 0 and 1.8 V pass} -setup {
    useLevels low_zero.toml
} -body {
    char::levels A
} -cleanup {
    restoreLevels
} -result {0 1.8}

tcltest::test char-levels-garbled {a pair without its comma fails} -setup {
    useLevels garbled.toml
} -body {
    char::levels A
} -cleanup {
    restoreLevels
} -returnCodes error -match glob -result {*/garbled.toml line 5: unparsed levels 'A = \[0.6 1.8\], *}

tcltest::test char-levels-word {a level that is no number fails} -setup {
    useLevels word.toml
} -body {
    char::levels A
} -cleanup {
    restoreLevels
} -returnCodes error -match glob -result {*/word.toml line 5: level 'low' of A is no number}

tcltest::test char-levels-formula {a level given as a formula, which signoff reads and the characteriser does not, fails} -setup {
    useLevels formula.toml
} -body {
    char::levels A
} -cleanup {
    restoreLevels
} -returnCodes error -match glob -result {*/formula.toml line 5: unparsed levels 'A = \["vdd - 1.2", 1.8\], *}

tcltest::test char-capacitance-swing {input capacitance is the charge over the 1.2 V swing, positive on both edges} -body {
    list [format %.4g [char::capacitance A fall 4.8e-15]] [format %.4g [char::capacitance A rise -4.8e-15]]
} -result {4e-15 4e-15}

tcltest::test char-ramp-levels {an input edge runs between the levels, 80 ps from 50 to 80% taking 266.7 ps} -body {
    list [char::ramp 0.08 rise A] [char::ramp 0.08 fall A]
} -result {{{0 0.6 1.000000e-10 0.6 3.666667e-10 1.8 1 1.8} 3.666666666666667e-10} {{0 1.8 1.000000e-10 1.8 3.666667e-10 0.6 1 0.6} 3.666666666666667e-10}}

tcltest::test char-hold-levels {a side input is held at 0.6 or 1.8 V} -body {
    list [string trim [char::hold B 0]] [string trim [char::hold B 1]]
} -result {{alter @vb[pwl] = [ 0 0.6 1 0.6 ]} {alter @vb[pwl] = [ 0 1.8 1 1.8 ]}}

tcltest::test char-deck-thresholds {an arc deck times input and output at 1.2 V and the slew from 0.9 to 1.44 V} -body {
    set netlist [file join $root build extracted tl_inv_1.spice]
    set arc [lindex [char::arcs {A} Y !A] 0]
    lassign [char::arcDeck tl_inv_1 tt $netlist {a y phi phib vgnd} {A} $arc] text
    list [lindex [regexp -all -inline -line {^meas tran delay .*$} $text] 0] \
        [lindex [regexp -all -inline -line {^meas tran transition .*$} $text] 0] \
        [regexp -line {^set num_threads=1$} $text]
} -result {{meas tran delay trig v(a) val=1.2 fall=1 targ v(y) val=1.20006 rise=1} {meas tran transition trig v(y) val=0.9 rise=1 targ v(y) val=1.44 rise=1} 1}

tcltest::test char-pins-leakage-inputs {leakage counts the power of the input sources at their levels, on one ngspice thread} -body {
    set netlist [file join $root build extracted tl_nand2_1.spice]
    lassign [char::pinsDeck tl_nand2_1 tt $netlist {a b y phi phib vgnd} {A B} {Y} {Y !(A&B)}] text
    list [regexp -all -inline -line {^let power = .*$} $text] [regexp -line {^set num_threads=1$} $text]
} -result {{{let power = -1.8 * i(vphi) - 0.6 * i(va) - 0.6 * i(vb)} {let power = -1.8 * i(vphi) - 0.6 * i(va) - 1.8 * i(vb)} {let power = -1.8 * i(vphi) - 1.8 * i(va) - 0.6 * i(vb)} {let power = -1.8 * i(vphi) - 1.8 * i(va) - 1.8 * i(vb)}} 1}

# One table point against a second simulation

tcltest::test char-point-second-simulation {a rise and a fall point equal a hand-drawn deck's crossings within 1 ps} -setup {
    setGrid {0.08} {0.016}
} -body {
    set netlist [file join $root build extracted tl_inv_1.spice]
    set result {}
    set hand [string map [list @HEADER@ [string trimright [char::header tt]] @NETLIST@ $netlist] \
        [char::readText [casePath tl_inv_1_point.sp] deck]]
    set folder [runDeck hand $hand]
    set columns {}
    foreach line [split [string trim [char::readText [file join $folder point.txt] waves]] \n] {
        foreach value $line index {0 1 2 3 4} {
            dict lappend columns $index $value
        }
    }
    set times [dict get $columns 0]
    foreach arc [char::arcs {A} Y !A] {
        set edge [dict get $arc edge]
        lassign [expr {$edge eq "rise" ? {1 2} : {3 4}}] in out
        set delay [expr {[crossing $times [dict get $columns $out] 1.2 $edge]
            - [crossing $times [dict get $columns $in] 1.2 [dict get $arc input]]}]
        lassign [expr {$edge eq "rise" ? {0.9 1.44} : {1.44 0.9}}] first second
        set slew [expr {[crossing $times [dict get $columns $out] $second $edge]
            - [crossing $times [dict get $columns $out] $first $edge]}]

        lassign [char::arcDeck tl_inv_1 tt $netlist {a y phi phib vgnd} {A} $arc] text count
        set record [lindex [char::records [file join [runDeck point_$edge $text] ngspice.log] point $count] 0]
        puts [format "    %s: characteriser %.2f ps delay, %.2f ps slew; hand deck %.2f ps, %.2f ps" $edge \
            [expr {[dict get $record delay] * 1e12}] [expr {[dict get $record transition] * 1e12}] \
            [expr {$delay * 1e12}] [expr {$slew * 1e12}]]
        lappend result $edge [expr {abs([dict get $record delay] - $delay) < 1e-12}] \
            [expr {abs([dict get $record transition] - $slew) < 1e-12}]
    }
    set result
} -cleanup {
    restoreGrid
} -result {rise 1 1 fall 1 1}

tcltest::test char-point-no-crossing {a point whose output never reaches 1.2 V fails} -setup {
    useLevels low_swing.toml
    setGrid {0.08} {0.016}
} -body {
    set netlist [file join $root build extracted tl_inv_1.spice]
    set arc [lindex [char::arcs {A} Y !A] 1]
    lassign [char::arcDeck tl_inv_1 tt $netlist {a y phi phib vgnd} {A} $arc] text count
    char::records [file join [runDeck nocross $text] ngspice.log] point $count
} -cleanup {
    restoreGrid
    restoreLevels
} -returnCodes error -match glob -result {ngspice: * line *: Error: measure  delay  trig(TARG) : out of interval}

# Liberty tables

tcltest::test char-table-no-index1 {a table without index_1 is refused} -body {
    liberty::tableText 4 cell_rise delay {} {0.002 0.004} {{0.1 0.2}} %.6f
} -returnCodes error -result {index cell_rise index_1 is missing}

tcltest::test char-table-no-index2 {a table without index_2 is refused} -body {
    liberty::tableText 4 cell_rise delay {0.01 0.02} {} {{} {}} %.6f
} -returnCodes error -result {index cell_rise index_2 is missing}

tcltest::test char-table-falling {a falling index is refused} -body {
    liberty::tableText 4 cell_rise delay {0.04 0.02} {0.002 0.004} {{0.1 0.2} {0.3 0.4}} %.6f
} -returnCodes error -result {index cell_rise index_1 is not rising at 0.02}

tcltest::test char-table-equal {an index with two equal neighbours is refused} -body {
    liberty::tableText 4 cell_rise delay {0.01 0.02} {0.002 0.004 0.004} {{0.1 0.2 0.3} {0.4 0.5 0.6}} %.6f
} -returnCodes error -result {index cell_rise index_2 is not rising at 0.004}

tcltest::test char-table-index-word {an index value that is no number is refused} -body {
    liberty::tableText 4 cell_rise delay {0.01 fast} {0.002 0.004} {{0.1 0.2} {0.3 0.4}} %.6f
} -returnCodes error -result {index cell_rise index_1 holds 'fast', which is no number}

tcltest::test char-table-value-word {a table value that is no number is refused} -body {
    liberty::tableText 4 cell_rise delay {0.01 0.02} {0.002 0.004} {{0.1 0.2} {0.3 slow}} %.6f
} -returnCodes error -result {table cell_rise holds 'slow', which is no number}

tcltest::test char-table-rows {one row too few is refused} -body {
    liberty::tableText 4 cell_rise delay {0.01 0.02 0.04} {0.002 0.004} {{0.1 0.2} {0.3 0.4}} %.6f
} -returnCodes error -result {table cell_rise has 2 rows for 3 index values}

tcltest::test char-table-row-length {a row one value short is refused} -body {
    liberty::tableText 4 cell_rise delay {0.01 0.02} {0.002 0.004} {{0.1 0.2} {0.3}} %.6f
} -returnCodes error -result {table cell_rise has a row of 1 values for 2 index values}

tcltest::test char-table-round-trip {a delay table reads back to the same numbers} -body {
    set index1 {0.01 0.02 0.04}
    set index2 {0.0005 0.002 0.004 0.008}
    set rows [table 0.033133 0.0231 0.007817 3 4]
    set text [liberty::tableText 16 cell_rise delay_7x7 $index1 $index2 $rows %.6f]
    puts $text
    lassign [liberty::table [lindex [liberty::parse $text] 0]] readIndex1 readIndex2 readRows
    list [expr {[doubles [list $readIndex1 $readIndex2]] eq [doubles [list $index1 $index2]]}] \
        [expr {[doubles $readRows] eq [doubles $rows]}]
} -result {1 1}

tcltest::test char-table-round-trip-energy {an energy table of small and negative values reads back the same} -body {
    set index1 {0.01 0.64}
    set index2 {0.0005 0.064}
    set rows {{0.0117243 -0.0159301} {-0.000439557 1.23456e-05}}
    set text [liberty::tableText 16 rise_power energy_7x7 $index1 $index2 $rows %.6g]
    lassign [liberty::table [lindex [liberty::parse $text] 0]] - - readRows
    expr {[doubles $readRows] eq [doubles $rows]}
} -result 1

# Liberty library

tcltest::test char-library-no-slews {a library without input slews is refused} -body {
    liberty::library [dict replace [smallLibrary] slews {}]
} -returnCodes error -result {index input slew is missing}

tcltest::test char-library-loads-falling {a library whose loads fall is refused} -body {
    liberty::library [dict replace [smallLibrary] loads {0.001 0.016 0.004}]
} -returnCodes error -result {index load is not rising at 0.004}

tcltest::test char-library-short-table {a cell table with a row too few is refused} -body {
    set data [smallLibrary]
    set cell [lindex [dict get $data cells] 0]
    set output [lindex [dict get $cell outputs] 0]
    set arc [lindex [dict get $output arcs] 0]
    dict set arc cell_fall [lrange [dict get $arc cell_fall] 0 1]
    dict set output arcs [list $arc]
    dict set cell outputs [list $output]
    liberty::library [dict replace $data cells [list $cell]]
} -returnCodes error -result {table cell_fall has 2 rows for 3 index values}

tcltest::test char-library-supplies {the library carries the supply pins, voltage maps and output levels} -body {
    set library [lindex [liberty::parse [liberty::library [smallLibrary]]] 0]
    set body [lindex $library 3]
    set maps [lmap node [liberty::find $body voltage_map complex] {lindex $node 2}]
    set cell [lindex [liberty::find $body cell group] 0]
    set pins {}
    foreach node [liberty::find [lindex $cell 3] pg_pin group] {
        lappend pins [lindex $node 2] [liberty::attr [lindex $node 3] pg_type]
    }
    set levels [lindex [liberty::find $body output_voltage group] 0]
    set output [lindex [liberty::find [lindex $cell 3] pin group] end]
    list $maps $pins [lindex $levels 2] [liberty::attr [lindex $levels 3] vol] \
        [liberty::attr [lindex $levels 3] voh] [liberty::attr [lindex $output 3] output_voltage]
} -result {{{PHI 1.8} {PHIB 0} {VGND 0}} {PHI primary_power PHIB primary_ground VGND pwell} tolas_output 0.72 1.62 tolas_output}

tcltest::test char-library-thresholds {the library times inputs at half their swing and outputs at two thirds of PHI} -body {
    set body [lindex [liberty::parse [liberty::library [smallLibrary]]] 0 3]
    lmap name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall} {liberty::attr $body $name}
} -result {50 50 66.67 66.67 50 80}

tcltest::test char-library-tables {the library's tables read back as the dictionary gave them} -body {
    set data [smallLibrary]
    set library [lindex [liberty::parse [liberty::library $data]] 0]
    set cell [lindex [liberty::find [lindex $library 3] cell group] 0]
    set output [lindex [liberty::find [lindex $cell 3] pin group] end]
    set timing [lindex [liberty::find [lindex $output 3] timing group] 0]
    set power [lindex [liberty::find [lindex $output 3] internal_power group] 0]
    set arc [lindex [dict get [lindex [dict get [lindex [dict get $data cells] 0] outputs] 0] arcs] 0]
    set result {}
    foreach {group name} {timing cell_rise timing fall_transition power rise_power power fall_power} {
        set node [lindex [liberty::find [lindex [set $group] 3] $name group] 0]
        lassign [liberty::table $node] index1 index2 rows
        lappend result $name [expr {[doubles $rows] eq [doubles [dict get $arc $name]]
            && [doubles [list $index1 $index2]] eq [doubles [list [dict get $data slews] [dict get $data loads]]]}]
    }
    return $result
} -result {cell_rise 1 fall_transition 1 rise_power 1 fall_power 1}

tcltest::test char-library-sta {OpenSTA reads the small library with no warning} -body {
    set path [file join $scratch char_test.lib]
    char::writeText $path [liberty::library [smallLibrary]]
    puts "    reading $path with OpenSTA"
    staRead $path small
} -result {0 {} {{read char_test/tl_inv_1}}}

tcltest::test char-library-sta-committed {OpenSTA reads both committed Liberty files, every logic cell in each, with no warning} -body {
    set result {}
    foreach name {tolas__tt_025C_1v80 tolas__ss_100C_1v80} {
        puts "    reading lib/$name.lib with OpenSTA"
        lappend result {*}[staRead [file join $root lib $name.lib] $name]
    }
    return $result
} -result [concat {*}[lmap name {tolas__tt_025C_1v80 tolas__ss_100C_1v80} {
    list 0 {} [lmap cell [dict keys $char::cells] {list read $name/$cell}]
}]]

# Split arcs in Liberty

# Tables of every arc of a two-input XOR, each arc's own: its index times 0.1 ns plus a small grid step
proc xorEntries {} {
    set entries {}
    set index 0
    foreach arc [char::arcs {A B} X {(A^B)}] {
        incr index
        set edge [dict get $arc edge]
        lappend entries $arc [dict create cell_$edge [table [expr {$index * 0.1}] 0.020 0.004 3 3] \
            ${edge}_transition [table [expr {$index * 0.01}] 0.010 0.008 3 3] \
            ${edge}_power [table [expr {$index * 0.001}] 0.0004 0.0001 3 3]]
    }
    return $entries
}

# The small library with a cell tl_xor2_1 beside its inverter, from xorEntries
proc xorLibrary {} {
    set data [smallLibrary]
    set inputs [lmap pin {A B} {dict create pin $pin capacitance 0.0038 rise_capacitance 0.0036 fall_capacitance 0.004}]
    set leakage [lmap vector [char::vectors {A B}] {dict create when [char::when $vector] value 0.3}]
    set output [dict create pin X function (A^B) arcs [char::timingGroups [xorEntries]]]
    set cell [dict create name tl_xor2_1 area 30.0288 inputs $inputs outputs [list $output] leakage $leakage]
    dict lappend data cells $cell
    return $data
}

# Each group of a pin as its related pin and the values of some attributes
proc groupSummary {pin kind names} {
    set result {}
    foreach node [liberty::find [lindex $pin 3] $kind group] {
        set body [lindex $node 3]
        lappend result [lmap name $names {
            expr {[llength [liberty::find $body $name attr]] ? [liberty::attr $body $name] : "-"}
        }]
    }
    return $result
}

proc xorPin {} {
    set library [lindex [liberty::parse [liberty::library [xorLibrary]]] 0]
    set cell [lindex [liberty::find [lindex $library 3] cell group] end]
    return [lindex [liberty::find [lindex $cell 3] pin group] end]
}

tcltest::test char-split-timing {an XOR output has a timing group for each related pin and when, with its sense and sdf_cond} -body {
    groupSummary [xorPin] timing {related_pin timing_sense when sdf_cond}
} -result {{A positive_unate !B {B == 1'b0}} {A negative_unate B {B == 1'b1}} {B positive_unate !A {A == 1'b0}} {B negative_unate A {A == 1'b1}}}

tcltest::test char-split-power {each internal_power group of an XOR output carries its timing group's when} -body {
    groupSummary [xorPin] internal_power {related_pin when sdf_cond}
} -result {{A !B -} {A B -} {B !A -} {B A -}}

tcltest::test char-split-tables {each group holds the tables of its own arcs} -body {
    set result {}
    set index 0
    foreach timing [liberty::find [lindex [xorPin] 3] timing group] {
        foreach name {cell_rise cell_fall} {
            incr index
            lassign [liberty::table [lindex [liberty::find [lindex $timing 3] $name group] 0]] - - rows
            lappend result [expr {[doubles $rows] eq [doubles [table [expr {$index * 0.1}] 0.020 0.004 3 3]]}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

tcltest::test char-split-unate {the timing groups of a NAND2 carry no when} -body {
    set entries {}
    foreach arc [char::arcs {A B} Y {!(A&B)}] {
        lappend entries $arc [dict create cell_[dict get $arc edge] {}]
    }
    lmap group [char::timingGroups $entries] {dict keys $group}
} -result {{related sense cell_rise cell_fall} {related sense cell_rise cell_fall}}

tcltest::test char-split-sense {two arcs of one group that differ in sense fail} -body {
    lassign [xorEntries] arc tables
    char::timingGroups [list $arc $tables [dict replace $arc sense negative_unate edge fall] $tables]
} -returnCodes error -result {arcs from A when '!B' differ in sense}

tcltest::test char-split-sta {OpenSTA reads a library with a split XOR with no warning} -body {
    set path [file join $scratch char_xor.lib]
    char::writeText $path [liberty::library [xorLibrary]]
    puts "    reading $path with OpenSTA"
    staRead $path xor
} -result {0 {} {{read char_test/tl_inv_1} {read char_test/tl_xor2_1}}}

# Split arcs in ngspice: one point of the XOR test fixture, a NOR2 stage and an AOI21 stage

tcltest::test char-split-decks {the decks of A's rise hold B at 0.6 V or 1.8 V and time the edge that each sense gives} -setup {
    setGrid {0.04} {0.004}
} -body {
    set netlist [casePath tl_xor2_1.spice]
    set result {}
    foreach arc [char::arcs {A B} X {(A^B)}] {
        if {[dict get $arc related] ne "A" || [dict get $arc edge] ne "rise"} {
            continue
        }
        lassign [char::arcDeck tl_xor2_1 tt $netlist {a b x phi phib vgnd} {A B} $arc] text count
        set record [lindex [char::records [file join [runDeck [dict get $arc name] $text] ngspice.log] point $count] 0]
        puts [format "    %s: %.2f ps delay, %.2f ps slew" [dict get $arc name] \
            [expr {[dict get $record delay] * 1e12}] [expr {[dict get $record transition] * 1e12}]]
        lappend result [dict get $arc name] [string trim [lindex [regexp -all -inline -line {^alter @vb.*$} $text] 0]] \
            [lindex [regexp -all -inline -line {^meas tran delay .*$} $text] 0] \
            [expr {[dict get $record delay] > 0 && [dict get $record transition] > 0}]
    }
    set result
} -cleanup {
    restoreGrid
} -result {A-X-rise-B0 {alter @vb[pwl] = [ 0 0.6 1 0.6 ]} {meas tran delay trig v(a) val=1.2 rise=1 targ v(x) val=1.20006 rise=1} 1 A-X-rise-B1 {alter @vb[pwl] = [ 0 1.8 1 1.8 ]} {meas tran delay trig v(a) val=1.2 fall=1 targ v(x) val=1.20006 rise=1} 1}

# Liberty parser

tcltest::test char-parse-good {the specify test Liberty parses as one library} -body {
    set library [liberty::parse [char::readText [casePath specify.lib] file]]
    list [llength $library] [lrange [lindex $library 0] 0 2]
} -result {1 {group library char_test}}

tcltest::test char-parse-unterminated {a string that is never closed fails} -body {
    liberty::parse [char::readText [casePath unterminated.lib] file]
} -returnCodes error -result {Liberty: unterminated string}

tcltest::test char-parse-open-brace {a file that ends inside a group fails} -body {
    liberty::parse [char::readText [casePath open_brace.lib] file]
} -returnCodes error -result {Liberty: the text ends early}

tcltest::test char-parse-close-brace {a closing brace too many fails} -body {
    liberty::parse [char::readText [casePath close_brace.lib] file]
} -returnCodes error -result "Liberty: unexpected '\}' after the last group"

# Timing arcs

proc arcSummary {arcs} {
    lmap arc $arcs {
        list [dict get $arc name] [dict get $arc input] [dict get $arc sense] [dict get $arc states]
    }
}

tcltest::test char-arcs-inverter {an inverter has two negative-unate arcs, output rise from input fall} -body {
    arcSummary [char::arcs {A} Y !A]
} -result {{A-Y-rise fall negative_unate {{}}} {A-Y-fall rise negative_unate {{}}}}

tcltest::test char-arcs-nand2 {a NAND2 arc from each input holds the other input high only} -body {
    arcSummary [char::arcs {A B} Y {!(A&B)}]
} -result {{A-Y-rise fall negative_unate {{B 1}}} {A-Y-fall rise negative_unate {{B 1}}} {B-Y-rise fall negative_unate {{A 1}}} {B-Y-fall rise negative_unate {{A 1}}}}

tcltest::test char-arcs-buffer {a buffer has two positive-unate arcs, output rise from input rise} -body {
    arcSummary [char::arcs {A} Y A]
} -result {{A-Y-rise rise positive_unate {{}}} {A-Y-fall fall positive_unate {{}}}}

tcltest::test char-arcs-or-plus {an OR written with Liberty's + holds the other input low only} -body {
    arcSummary [char::arcs {A B} Y {A+B}]
} -result {{A-Y-rise rise positive_unate {{B 0}}} {A-Y-fall fall positive_unate {{B 0}}} {B-Y-rise rise positive_unate {{A 0}}} {B-Y-fall fall positive_unate {{A 0}}}}

proc splitSummary {arcs} {
    lmap arc $arcs {
        list [dict get $arc name] [dict get $arc input] [dict get $arc sense] [dict get $arc states] \
            [dict get $arc when] [dict get $arc sdf_cond]
    }
}

tcltest::test char-arcs-xor {an XOR gives each input an arc of each sense and edge, under a when on the other input} -body {
    splitSummary [char::arcs {A B} X {(A^B)}]
} -result [list \
    {A-X-rise-B0 rise positive_unate {{B 0}} !B {B == 1'b0}} {A-X-fall-B0 fall positive_unate {{B 0}} !B {B == 1'b0}} \
    {A-X-rise-B1 fall negative_unate {{B 1}} B {B == 1'b1}} {A-X-fall-B1 rise negative_unate {{B 1}} B {B == 1'b1}} \
    {B-X-rise-A0 rise positive_unate {{A 0}} !A {A == 1'b0}} {B-X-fall-A0 fall positive_unate {{A 0}} !A {A == 1'b0}} \
    {B-X-rise-A1 fall negative_unate {{A 1}} A {A == 1'b1}} {B-X-fall-A1 rise negative_unate {{A 1}} A {A == 1'b1}}]

tcltest::test char-arcs-xor3 {a when allows every side state of its sense} -body {
    lrange [splitSummary [char::arcs {A B C} X {A^B^C}]] 0 2
} -result [list \
    {A-X-rise-B0_C0+B1_C1 rise positive_unate {{B 0 C 0} {B 1 C 1}} !B&!C|B&C {B == 1'b0 && C == 1'b0 || B == 1'b1 && C == 1'b1}} \
    {A-X-fall-B0_C0+B1_C1 fall positive_unate {{B 0 C 0} {B 1 C 1}} !B&!C|B&C {B == 1'b0 && C == 1'b0 || B == 1'b1 && C == 1'b1}} \
    {A-X-rise-B0_C1+B1_C0 fall negative_unate {{B 0 C 1} {B 1 C 0}} !B&C|B&!C {B == 1'b0 && C == 1'b1 || B == 1'b1 && C == 1'b0}}]

tcltest::test char-arcs-unate-no-when {a unate arc has no when, even with a side input} -body {
    lmap arc [char::arcs {A B} Y {!(A&B)}] {list [dict get $arc when] [dict get $arc sdf_cond]}
} -result {{{} {}} {{} {}} {{} {}} {{} {}}}

tcltest::test char-when-parse {a when reads back as the side states it allows} -body {
    list [char::parseWhen !B&!C|B&C] [char::parseWhen { B }]
} -result {{{B 0 C 0} {B 1 C 1}} {{B 1}}}

foreach {name condition} {
    empty {} trailing-and B& leading-or |B double-bar !!B space {B C} repeated B&!B word {B==1}
} {
    tcltest::test char-when-garbled-$name "a garbled when ($name) fails" -body {
        char::parseWhen $condition
    } -returnCodes error -result "when '$condition' is garbled"
}

tcltest::test char-when-no-state {a when or an SDF condition of no side state fails} -body {
    list [catch {char::whenStates {}} first] $first [catch {char::sdfCondition {}} second] $second
} -result {1 {no side state to write a when of} 1 {no side state to write a condition of}}

tcltest::test char-arcs-unknown-pin {a function that names an unknown pin fails} -body {
    char::arcs {A B} Y {!(A&C)}
} -returnCodes error -match glob -result {function '!(A&C)' names a pin outside *}

tcltest::test char-evaluate-nand2 {a NAND2 function gives its truth table} -body {
    lmap vector [char::vectors {A B}] {char::evaluate {!(A&B)} $vector}
} -result {1 1 1 0}

# Slowest side state

# Records of one arc over the whole grid in two side states, in the given order. The first named state
# (B0_C1 unless given) is the slower by 14 ps at odd points and the second at even points, and each state
# has its own transition.
proc sideRecords {order {first B0_C1} {second B1_C0}} {
    set delta [list $first 7e-12 $second -7e-12]
    set transitions [list $first 11e-12 $second 22e-12]
    set records {}
    foreach state $order {
        set point 0
        foreach slew $char::slews {
            foreach load $char::loads {
                set sign [expr {$point % 2 ? 1 : -1}]
                set delay [expr {(100 + $point) * 1e-12 + $sign * [dict get $delta $state]}]
                lappend records [dict create index [expr {[llength $records] + 1}] state $state \
                    slew $slew load $load stop 2.5e-9 delay $delay \
                    transition [dict get $transitions $state] qphi -1e-14 middle 1.2e-10]
                incr point
            }
        }
    }
    return $records
}

# The tables the slower state at each point gives
proc slowestTables {} {
    set delays {}
    set transitions {}
    set point 0
    foreach slew $char::slews {
        set delayRow {}
        set transitionRow {}
        foreach load $char::loads {
            lappend delayRow [expr {((100 + $point) * 1e-12 + 7e-12) * 1e9}]
            lappend transitionRow [expr {($point % 2 ? 11e-12 : 22e-12) * 1e9}]
            incr point
        }
        lappend delays $delayRow
        lappend transitions $transitionRow
    }
    return [list $delays $transitions]
}

proc sidePower {} {
    set power {}
    foreach vector [char::vectors {A B C}] {
        dict set power [char::stateName $vector] 1e-10
    }
    return $power
}

set orArc [lindex [char::arcs {A B C} Y {!(A&(B|C))}] 0]

foreach {name order} {first {B0_C1 B1_C0} second {B1_C0 B0_C1}} {
    tcltest::test char-slowest-$name "the slower side state wins at every point, B0_C1 read $name" -body {
        set tables [char::arcTables $orArc [sideRecords $order] [sidePower]]
        list [dict keys $tables] [expr {[list [dict get $tables cell_rise] [dict get $tables rise_transition]]
            eq [slowestTables]}]
    } -result {{cell_rise rise_transition rise_power} 1}
}

tcltest::test char-arc-missing-point {an arc with a grid point missing fails} -body {
    char::arcTables $orArc [lrange [sideRecords {B0_C1}] 0 end-1] [sidePower]
} -returnCodes error -result {arc A-Y-rise: no point at slew 0.64, load 0.064}

# The positive-unate arc of an XOR3 from A, whose when allows B0_C0 and B1_C1
set xorArc [lindex [char::arcs {A B C} X {A^B^C}] 0]

foreach {name order} {first {B0_C0 B1_C1} second {B1_C1 B0_C0}} {
    tcltest::test char-slowest-split-$name "the slower state that a when allows wins at every point, B0_C0 read $name" -body {
        set tables [char::arcTables $xorArc [sideRecords $order B0_C0 B1_C1] [sidePower]]
        expr {[list [dict get $tables cell_rise] [dict get $tables rise_transition]] eq [slowestTables]}
    } -result 1
}

tcltest::test char-arc-foreign-state {a point in a side state that the arc's when does not allow fails} -body {
    char::arcTables $xorArc [sideRecords {B0_C0 B0_C1} B0_C0 B0_C1] [sidePower]
} -returnCodes error -result {arc A-X-rise-B0_C0+B1_C1: point 50 is in state B0_C1, which is none of its side states}

tcltest::test char-arc-no-state {an arc with no side state fails, in its deck and in its tables} -body {
    set arc [dict replace $xorArc states {}]
    set netlist [casePath tl_xor2_1.spice]
    list [catch {char::arcDeck tl_xor2_1 tt $netlist {a b x phi phib vgnd} {A B C} $arc} deck] $deck \
        [catch {char::arcTables $arc [sideRecords {B0_C0} B0_C0 B1_C1] [sidePower]} tables] $tables
} -result {1 {arc A-X-rise-B0_C0+B1_C1 holds no side state} 1 {arc A-X-rise-B0_C0+B1_C1 holds no side state}}

# Energy at one point

# Hand figures with PA0 = 5e-8 W and PA1 = 2e-7 W:
#   rise  E = 1.8 * 1.32e-14 - 2e-7 * 2.2e-10 - 5e-8 * 2.28e-9 - 0.004e-12 * 1.8^2 = 0.010642 pJ
#   fall  E = 1.8 * 2.1e-15 - 5e-8 * 1.5e-10 - 2e-7 * 2.45e-9 = 0.0032825 pJ
tcltest::test char-energy-hand {rise and fall energy at one point equal the hand figures} -setup {
    setGrid {0.04} {0.004}
} -body {
    set power {A0 5e-8 A1 2e-7}
    set result {}
    foreach arc [char::arcs {A} Y !A] {
        if {[dict get $arc edge] eq "rise"} {
            set record {index 1 state none slew 0.04 load 0.004 stop 2.5e-9 delay 5.1e-11
                transition 3.4e-11 qphi -1.32e-14 middle 2.2e-10}
            set name rise_power
        } else {
            set record {index 1 state none slew 0.04 load 0.004 stop 2.6e-9 delay 1.46e-10
                transition 7.4e-11 qphi -2.1e-15 middle 1.5e-10}
            set name fall_power
        }
        set energy [lindex [dict get [char::arcTables $arc [list $record] $power] $name] 0 0]
        puts "    $name [format %.8g $energy] pJ"
        lappend result $name [format %.6g $energy]
    }
    return $result
} -cleanup {
    restoreGrid
} -result {rise_power 0.010642 fall_power 0.0032825}

# Specify writer

set specifyLib [casePath specify.lib]

tcltest::test char-specify-add {a model without a specify block gets the cell_rise and cell_fall entries at 0.04 ns, 0.004 pF} -body {
    set path [copyModel [casePath tl_inv_1_bare.v] add tl_inv_1.v]
    char::writeSpecify $specifyLib $path
    expr {[char::readText $path file] eq [char::readText [casePath tl_inv_1_specified.v] file] ? "as expected" : [char::readText $path file]}
} -result {as expected}

tcltest::test char-specify-replace {a written block is replaced, and a second run changes nothing} -body {
    set path [copyModel [file join $root cells tl_inv_1 tl_inv_1.v] replace tl_inv_1.v]
    char::writeSpecify $specifyLib $path
    set first [char::readText $path file]
    char::writeSpecify $specifyLib $path
    list [expr {$first eq [char::readText [casePath tl_inv_1_specified.v] file]}] [expr {[char::readText $path file] eq $first}]
} -result {1 1}

tcltest::test char-specify-no-cell {a Liberty without the model's cell fails and leaves the model alone} -body {
    set source [file join $root cells tl_tap_1 tl_tap_1.v]
    set path [copyModel $source nocell tl_tap_1.v]
    list [catch {char::writeSpecify $specifyLib $path} message] $message \
        [expr {[char::readText $path file] eq [char::readText $source file]}]
} -result {1 {no cell tl_tap_1 in the Liberty} 1}

tcltest::test char-specify-no-point {a cell_fall table without a load of 0.004 pF fails} -body {
    set path [copyModel [casePath tl_inv_1_bare.v] nopoint tl_inv_1.v]
    char::writeSpecify [casePath specify_nopoint.lib] $path
} -returnCodes error -result {table cell_fall has no point at slew 0.04, load 0.004}

tcltest::test char-specify-no-endmodule {a model without endmodule fails} -body {
    set path [copyModel [casePath tl_inv_1_noend.v] noend tl_inv_1.v]
    char::writeSpecify $specifyLib $path
} -returnCodes error -match glob -result {*/noend/tl_inv_1.v has no single endmodule}

tcltest::test char-specify-no-liberty {a missing Liberty fails} -body {
    set path [copyModel [casePath tl_inv_1_bare.v] nolib tl_inv_1.v]
    char::writeSpecify [casePath no_such.lib] $path
} -returnCodes error -match glob -result {no Liberty */no_such.lib}

tcltest::test char-specify-split {a split arc gives a conditional path for each when, from its own tables} -body {
    set library [liberty::parse [liberty::library [xorLibrary]]]
    regexp -all -inline -line {^.*=>.*$} [char::specifyBlock $library tl_xor2_1]
} -result {{        if (!B) (A => X) = (0.124, 0.224);} {        if (B) (A => X) = (0.324, 0.424);} {        if (!A) (B => X) = (0.524, 0.624);} {        if (A) (B => X) = (0.724, 0.824);} {        ifnone (A => X) = (0.324, 0.424);} {        ifnone (B => X) = (0.724, 0.824);}}

tcltest::test char-specify-ifnone-worst {an ifnone takes the slower rise and the slower fall of its paths, in either order} -body {
    set text [string map {0.124 0.924 0.424 0.024} [liberty::library [xorLibrary]]]
    set block [char::specifyBlock [liberty::parse $text] tl_xor2_1]
    regexp -all -inline -line {^.*ifnone.*$} $block
} -result {{        ifnone (A => X) = (0.924, 0.224);} {        ifnone (B => X) = (0.724, 0.824);}}

tcltest::test char-specify-unate-no-ifnone {a cell without a when has no ifnone} -body {
    regexp -all {ifnone} [char::specifyBlock [liberty::parse [char::readText $specifyLib file]] tl_inv_1]
} -result 0

tcltest::test char-specify-split-sum {a when of two products becomes a Verilog condition of two terms} -body {
    char::verilogCondition !B&!C|B&C
} -result {!B && !C || B && C}

tcltest::test char-specify-garbled-when {a garbled when fails} -body {
    set text [string map {{when : "B";} {when : "B&";}} [liberty::library [xorLibrary]]]
    char::specifyBlock [liberty::parse $text] tl_xor2_1
} -returnCodes error -result {when 'B&' is garbled}

tcltest::test char-specify-two-whens {a timing group with two whens fails} -body {
    set text [string map {{when : "B";} {when : "B"; when : "!B";}} [liberty::library [xorLibrary]]]
    char::specifyBlock [liberty::parse $text] tl_xor2_1
} -returnCodes error -result {tl_xor2_1 pin X: 2 whens in one timing group}

# Committed views

tcltest::test char-committed-specify {the specify block of tl_inv_1.v is the one the committed tt Liberty gives} -body {
    set library [liberty::parse [char::readText [file join $root lib tolas__tt_025C_1v80.lib] file]]
    set expected [char::specifyBlock $library tl_inv_1]
    set model [char::readText [file join $root cells tl_inv_1 tl_inv_1.v] file]
    if {![regexp {    // Specify block written by char/char.tcl.*?    endspecify\n} $model found]} {
        set found ""
    }
    puts -nonewline $expected
    expr {$found eq $expected ? "agree" : "cells/tl_inv_1/tl_inv_1.v holds:\n$found"}
} -result {agree}

file delete -force $scratch
tcltest::cleanupTests
