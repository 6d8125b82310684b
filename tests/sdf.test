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

test sdf-edges {an inverter's output rise takes the input-fall factor and its fall the input-rise factor} -body {
    derated $good
} -result {(IOPATH A Y (0.1500::0.3000) (0.0625::0.0750))}

test sdf-edges-swapped {swapping the two factors swaps the scaled edges} -body {
    derated [string map {"-fall 1.5" "-fall 1.25" "-rise 1.25" "-rise 1.5"} $good]
} -result {(IOPATH A Y (0.1250::0.2500) (0.0750::0.0900))}

test sdf-interconnect {wire delays are left as they are} -body {
    derated $good
    regexp -inline {\(INTERCONNECT[^\n]*} [char::readText [file join $scratch out.sdf] SDF]
} -result {{(INTERCONNECT c0_s0/Y c0_s1/A (0.0010::0.0010) (0.0010::0.0010))}}

test sdf-unparsed {an unparsed derate line fails} -body {
    derated "$good\nset_timing_derate -late 1.5\n"
} -returnCodes error -match glob -result {*unparsed*}

test sdf-below-one {a late derate below 1 fails} -body {
    derated [string map {"-rise 1.25" "-rise 0.99"} $good]
} -returnCodes error -match glob -result {*below 1*}

test sdf-missing-edge {a cell with one edge's derate only fails} -body {
    derated [join [lrange [split $good \n] 0 2] \n]
} -returnCodes error -match glob -result {*no late derates of tl_inv_1*}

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
