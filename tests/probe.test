# Sizing probe runner tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set runner [file join $root tests cases probe.tcl]
source $runner
set scratch [makeDirectory probe-scratch]

# Write a fake ngspice output
proc fakeOutput {name text} {
    set path [file join $::scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Find the time at which a sampled wave crosses a level in one sense
proc crossing {times values level sense after} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t1 <= $after} continue
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level)
                || ($sense eq "fall" && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no $sense crossing of $level after $after"
}

# Reader
test probe-rows-missing {a missing output fails} -body {
    probe::rows [file join $scratch none.out]
} -returnCodes error -match glob -result {no ngspice output*}

test probe-rows-empty {an output with no figures fails} -body {
    probe::rows [fakeOutput empty.out "Circuit: probe\nNo. of Data Rows : 8068\n"]
} -returnCodes error -match glob -result {no figures*}

test probe-rows-garbled {a figure that is not a number fails} -body {
    probe::rows [fakeOutput garbled.out "row wp=0.92 tf_ps=tf\n"]
} -returnCodes error -match glob -result {unparsed figure 'tf_ps=tf'}

test probe-rows-unpaired {a word with no value fails} -body {
    probe::rows [fakeOutput unpaired.out "row wp=0.92 tf_ps\n"]
} -returnCodes error -match glob -result {unparsed figure*}

test probe-rows-ngspice-error {an ngspice error fails even after good rows} -body {
    probe::rows [fakeOutput error.out "row wp=0.92 tf_ps=250\nError: no such vector tr_dc\n"]
} -returnCodes error -match glob -result {ngspice: Error*}

test probe-rows-model {a size with no model fails} -body {
    probe::rows [fakeOutput model.out "could not find a valid modelname\nrow wp=0.92\n"]
} -returnCodes error -match glob -result {ngspice: could not find*}

test probe-rows-order {rows keep their order and fields} -body {
    set rows [probe::rows [fakeOutput two.out "row wp=1.1 tf_ps=260\nnoise\nrow wp=0.92 tf_ps=250\n"]]
    list [llength $rows] [dict get [lindex $rows 0] wp] [dict get [lindex $rows 1] tf_ps]
} -result {2 1.1 250}

# Drawn widths
test probe-widths-drawn {the default widths are those of the cell's schematic} -body {
    probe::drawnWidths tl_inv_1 [file join $root cells tl_inv_1 tl_inv_1.spice]
} -result {0.92 0.42 10.44}

test probe-widths-missing {a schematic without D2 fails} -body {
    probe::drawnWidths tl_inv_1 [fakeOutput nod2.spice ".subckt tl_inv_1 A Y PHI PHIB VGND\nxpu Y A PHI PHI p w=0.92 l=0.15\nxpd Y A X VGND n w=1.74 l=0.15\n.ends\n"]
} -returnCodes error -result "no width of xd2 in [file join $scratch nod2.spice]"

test probe-widths-garbled {a width that is not a number fails} -body {
    probe::drawnWidths tl_inv_1 [fakeOutput badw.spice "xpu Y A PHI PHI p w=wide l=0.15\nxpd Y A X VGND n w=1.74\nxd2 X X PHIB VGND n w=3.48\n"]
} -returnCodes error -match glob -result {no width of xpu*}

# Command line
test probe-usage {a wrong corner is a usage error} -body {
    catch {exec tclsh $runner tl_inv_1 schematic ff} message options
    list [lindex [dict get $options -errorcode] end] [string match usage:* $message]
} -result {2 1}

test probe-usage-cell {a cell with no probe is a usage error} -body {
    catch {exec tclsh $runner tl_nor2_1 schematic tt} message options
    list [lindex [dict get $options -errorcode] end] [string match usage:* $message]
} -result {2 1}

test probe-widths-nand2 {the NAND2's widths are those of its pull-up A, pull-down A and D2} -body {
    probe::drawnWidths tl_nand2_1 [file join $root cells tl_nand2_1 tl_nand2_1.spice]
} -result {0.92 0.65 15.66}

test probe-netlist-missing {the extracted mode without a netlist fails} -body {
    set env(TOLAS_PROBE_NETLIST) [file join $scratch none.spice]
    catch {exec tclsh $runner tl_inv_1 extracted tt} message options
    unset env(TOLAS_PROBE_NETLIST)
    list [lindex [dict get $options -errorcode] end] [string match "*no *none.spice*" $message]
} -result {1 1}

# Second measurement of one point, from the written waveform
test probe-delays-interpolated {the deck's delays equal crossings read from its waveform} -body {
    puts "probe.test: running the schematic probe at tt"
    set ::probeOutput [probe::run tl_inv_1 schematic tt "" "" "" 5p ""]
    set row [lindex [probe::rows $::probeOutput] 0]
    set in [open [file join [file dirname $::probeOutput] fixture.txt]]
    set times {}
    set input {}
    set output {}
    foreach line [split [string trim [read $in]] \n] {
        lassign $line time inputValue - outputValue
        lappend times $time
        lappend input $inputValue
        lappend output $outputValue
    }
    close $in

    # The cell under test inverts: low before the first edge, high 9 ns later
    set before [lindex $output [lsearch -sorted -real -bisect $times 0.9e-9]]
    set after [lindex $output [lsearch -sorted -real -bisect $times 10e-9]]

    set rise [expr {([crossing $times $output 0.9 rise 0] - [crossing $times $input 0.9 fall 0]) * 1e12}]
    set fall [expr {([crossing $times $output 0.9 fall 5e-9] - [crossing $times $input 0.9 rise 5e-9]) * 1e12}]
    list [expr {$before < 0.72}] [expr {$after > 1.62}] \
        [expr {abs($rise - [dict get $row tr_dc_ps]) < 0.5}] \
        [expr {abs($fall - [dict get $row tf_ps]) < 0.5}] \
        [expr {$rise > 50 && $fall > 50}]
} -result {1 1 1 1 1}

test probe-threads {the probe's set-up and deck run ngspice on one thread} -body {
    set folder [file dirname $::probeOutput]
    set setup [open [file join $folder probe_setup.spice]]
    set setupText [read $setup]
    close $setup
    set deck [open [file join $folder probe.sp]]
    set deckText [read $deck]
    close $deck
    list [regexp -line {^set num_threads=1$} $setupText] [regexp -line {^set num_threads=1$} $deckText]
} -result {1 1}

# Hand figure: a high output follows PHI through the open pull-up, so at a PHI crest
# it lies within 10 mV of the crest, 1.8 V symmetric and 1.74906 V unsymmetrical
test probe-swing-high-at-crest {a high output sampled at a PHI crest equals the crest} -body {
    set row [lindex [probe::rows $::probeOutput] 0]
    list [expr {abs([dict get $row sym_high_V] - 1.8) < 0.01}] \
        [expr {abs([dict get $row unsym_high_V] - 1.74906) < 0.01}]
} -result {1 1}

cleanupTests
