# Derated SDF writer tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sdf]
source [file join $root char sdf.tcl]
set scratch [makeDirectory sdf-scratch]
set liberty [file join $root lib tolas__tt_025C_1v80.lib]

# Write a scratch file from text
proc scratchFile {name text} {
    set path [file join $::scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Derate the case SDF with a derate text and return the IOPATH line
proc derated {derateText} {
    set derates [scratchFile derate.sdc $derateText]
    set output [file join $::scratch out.sdf]
    sdf::derate [file join $::cases chain.sdf] $::liberty $derates $output
    set text [char::readText $output SDF]
    regexp -line {^\s*\(IOPATH.*$} $text line
    return [string trim $line]
}

set good [char::readText [file join $cases derate.sdc] derates]

test sdf-edges {an inverter's output rise takes the input-fall factors and its fall the input-rise factors} -body {
    derated $good
} -result {(IOPATH A Y (0.0900::0.3000) (0.0400::0.0750))}

test sdf-edges-swapped {swapping the two late factors swaps the scaled maxima} -body {
    derated [string map {"-late -cell_delay -fall 1.5" "-late -cell_delay -fall 1.25"
        "-late -cell_delay -rise 1.25" "-late -cell_delay -rise 1.5"} $good]
} -result {(IOPATH A Y (0.0900::0.2500) (0.0400::0.0900))}

test sdf-early-swapped {swapping the two early factors swaps the scaled minima} -body {
    derated [string map {"-early -cell_delay -fall 0.9" "-early -cell_delay -fall 0.8"
        "-early -cell_delay -rise 0.8" "-early -cell_delay -rise 0.9"} $good]
} -result {(IOPATH A Y (0.0800::0.3000) (0.0450::0.0750))}

test sdf-early-both {an early derate without an edge scales both minima} -body {
    derated [string map {"-early -cell_delay -fall 0.9" "-early -cell_delay 0.7"} \
        [join [lsearch -all -inline -not [split $good \n] {*-early -cell_delay -rise*}] \n]]
} -result {(IOPATH A Y (0.0700::0.3000) (0.0350::0.0750))}

test sdf-late-below-one {a late derate below 1 scales the maximum down} -body {
    derated [string map {"-late -cell_delay -rise 1.25" "-late -cell_delay -rise 0.93"} $good]
} -result {(IOPATH A Y (0.0900::0.3000) (0.0400::0.0558))}

test sdf-early-above-late {an early derate just above the late one fails} -body {
    derated [string map {"-late -cell_delay -rise 1.25" "-late -cell_delay -rise 0.79"} $good]
} -returnCodes error -match glob -result {*the early rise derate of tl_inv_1 exceeds its late derate}

test sdf-early-equal-late {an early derate equal to the late one passes} -body {
    derated [string map {"-late -cell_delay -rise 1.25" "-late -cell_delay -rise 0.8"} $good]
} -result {(IOPATH A Y (0.0900::0.3000) (0.0400::0.0480))}

test sdf-interconnect {wire delays are left as they are} -body {
    derated $good
    regexp -inline {\(INTERCONNECT[^\n]*} [char::readText [file join $scratch out.sdf] SDF]
} -result {{(INTERCONNECT c0_s0/Y c0_s1/A (0.0010::0.0010) (0.0010::0.0010))}}

test sdf-unparsed {an unparsed derate line fails} -body {
    derated "$good\nset_timing_derate -late 1.5\n"
} -returnCodes error -match glob -result {*unparsed*}

test sdf-zero {a late derate of 0 fails} -body {
    derated [string map {"-late -cell_delay -rise 1.25" "-late -cell_delay -rise 0"} $good]
} -returnCodes error -match glob -result {*late derate '0' is no positive number}

test sdf-missing-edge {a cell with one edge's late derate only fails} -body {
    derated [join [lsearch -all -inline -not [split $good \n] {*-late -cell_delay -rise*}] \n]
} -returnCodes error -match glob -result {*no late rise derate of tl_inv_1}

test sdf-missing-early {a cell without an early derate fails} -body {
    derated [join [lsearch -all -inline -not [split $good \n] {*-early*}] \n]
} -returnCodes error -match glob -result {*no early rise derate of tl_inv_1}

test sdf-late-no-edge {a late derate without its edge fails} -body {
    derated "$good\nset_timing_derate -late -cell_delay 1.5 \[get_lib_cells */tl_inv_1\]\n"
} -returnCodes error -match glob -result {*a late derate without its edge}

test sdf-missing-file {a missing derate file fails} -body {
    sdf::derate [file join $cases chain.sdf] $liberty [file join $scratch none.sdc] [file join $scratch out.sdf]
} -returnCodes error -match glob -result {no derate file*}

test sdf-unknown-arc {an IOPATH that Liberty does not hold fails} -body {
    set input [scratchFile other.sdf [string map {"IOPATH A Y" "IOPATH B Y"} \
        [char::readText [file join $cases chain.sdf] SDF]]]
    sdf::derate $input $liberty [file join $cases derate.sdc] [file join $scratch out.sdf]
} -returnCodes error -match glob -result {*no Liberty arc B to Y of tl_inv_1*}

test sdf-garbled-iopath {a garbled IOPATH fails} -body {
    set input [scratchFile garbled.sdf [string map {"(0.0500::0.0600)" "(0.05x::0.0600)"} \
        [char::readText [file join $cases chain.sdf] SDF]]]
    sdf::derate $input $liberty [file join $cases derate.sdc] [file join $scratch out.sdf]
} -returnCodes error -match glob -result {unparsed delay*}

test sdf-no-iopath {an SDF with no cell delay fails} -body {
    set input [scratchFile empty.sdf "(DELAYFILE\n (SDFVERSION \"3.0\")\n)\n"]
    sdf::derate $input $liberty [file join $cases derate.sdc] [file join $scratch out.sdf]
} -returnCodes error -match glob -result {*holds no IOPATH}

cleanupTests
