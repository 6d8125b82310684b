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

# Conditional arcs of an XOR: the SDF gives every arc 0.1 to 0.2 ns on the output rise and 0.05 to 0.06 ns on
# its fall, and the derates of tl_xor2_1 differ by input edge
set xorLiberty [file join $root tests cases char tl_xor2_1.lib]
set xorDerates [char::readText [file join $cases xor_derate.sdc] derates]

# Derate lines of the inverter from the case file and of the XOR from four factors
proc xorFactors {riseEarly fallEarly riseLate fallLate} {
    set text [join [lsearch -all -inline [split $::xorDerates \n] {*tl_inv_1*}] \n]\n
    foreach {bound edge factor} [list early rise $riseEarly early fall $fallEarly late rise $riseLate late fall $fallLate] {
        append text "set_timing_derate -$bound -cell_delay -$edge $factor \[get_lib_cells */tl_xor2_1\]\n"
    }
    return $text
}

# Conditional IOPATHs of an SDF text as COND -> IOPATH
proc condPaths {text} {
    set paths {}
    foreach {whole condition path} [regexp -all -inline {\(COND ([^\n]*)\n\s*(\(IOPATH [^\n]*)} $text] {
        lappend paths $condition [string trim $path]
    }
    return $paths
}

# Derate an SDF text against the XOR library and return its conditional IOPATHs, each with its COND
proc xorDerated {sdfText {derateText ""} {liberty ""}} {
    if {$derateText eq ""} {
        set derateText $::xorDerates
    }
    if {$liberty eq ""} {
        set liberty $::xorLiberty
    }
    set input [scratchFile xor.sdf $sdfText]
    set output [file join $::scratch xor_out.sdf]
    sdf::derate $input $liberty [scratchFile xor_derate.sdc $derateText] $output
    return [condPaths [char::readText $output SDF]]
}

set xorSdf [char::readText [file join $cases xor.sdf] SDF]

test sdf-cond-senses {a positive-unate COND takes the factors of its own output edge, a negative-unate one those of the other} -body {
    xorDerated $xorSdf
} -result {{B == 1'b1} {(IOPATH A X (0.0900::0.3000) (0.0250::0.1200)))} {B == 1'b0} {(IOPATH A X (0.0500::0.4000) (0.0450::0.0900)))} {A == 1'b1} {(IOPATH B X (0.0900::0.3000) (0.0250::0.1200)))} {A == 1'b0} {(IOPATH B X (0.0500::0.4000) (0.0450::0.0900)))}}

test sdf-cond-swapped {swapping the rise and fall factors of the XOR swaps what each COND takes} -body {
    lrange [xorDerated $xorSdf [xorFactors 0.9 0.5 1.5 2.0]] 0 3
} -result {{B == 1'b1} {(IOPATH A X (0.0500::0.4000) (0.0450::0.0900)))} {B == 1'b0} {(IOPATH A X (0.0900::0.3000) (0.0250::0.1200)))}}

test sdf-cond-unate-kept {the inverter beside the XOR is derated as before} -body {
    xorDerated $xorSdf
    regexp -inline -line {^.*IOPATH A Y.*$} [char::readText [file join $scratch xor_out.sdf] SDF]
} -result {{    (IOPATH A Y (0.0900::0.3000) (0.0400::0.0750))}}

test sdf-cond-one-line {a COND on the line of its IOPATH is read too} -body {
    set text [string map {"(COND B == 1'b0\n     (IOPATH" "(COND B == 1'b0 (IOPATH"} $xorSdf]
    xorDerated $text
    regexp -inline -line {^.*COND B == 1'b0.*$} [char::readText [file join $scratch xor_out.sdf] SDF]
} -result {{    (COND B == 1'b0 (IOPATH A X (0.0500::0.4000) (0.0450::0.0900)))}}

test sdf-cond-unknown {a COND that no sdf_cond of the arc gives fails} -body {
    xorDerated [string map {"B == 1'b0" "B == 1'bx"} $xorSdf]
} -returnCodes error -match glob -result {*no Liberty arc A to X of tl_xor2_1 under 'B == 1'bx'}

test sdf-cond-missing {an IOPATH without its COND for an arc that Liberty splits fails} -body {
    xorDerated [string map {"(COND B == 1'b0\n" ""} $xorSdf]
} -returnCodes error -match glob -result {*no Liberty arc A to X of tl_xor2_1}

test sdf-cond-no-iopath {a COND followed by no IOPATH fails} -body {
    xorDerated [string map {"(COND A == 1'b0\n     (IOPATH B X (0.1000::0.2000) (0.0500::0.0600)))\n" "(COND A == 1'b0\n"} \
        $xorSdf]
} -returnCodes error -match glob -result {*line 35: the COND 'A == 1'b0' holds no IOPATH}

test sdf-cond-at-end {a COND on the last line fails} -body {
    xorDerated "[string trimright $xorSdf]\n(COND A == 1'b1"
} -returnCodes error -match glob -result {*the COND 'A == 1'b1' holds no IOPATH}

test sdf-cond-empty {a COND without its condition fails} -body {
    xorDerated [string map {"(COND B == 1'b0" "(COND "} $xorSdf]
} -returnCodes error -match glob -result {*line 31: a COND without its condition}

test sdf-cond-non-unate {an arc of a sense other than the two unates still fails} -body {
    set liberty [scratchFile non_unate.lib [string map {"timing_sense : positive_unate;\n                when : \"!B\";"
        "timing_sense : non_unate;\n                when : \"!B\";"} [char::readText $xorLiberty Liberty]]]
    xorDerated $xorSdf "" $liberty
} -returnCodes error -result {no derate for a non_unate arc}

test sdf-cond-twice {two arcs under the same sdf_cond fail} -body {
    set liberty [scratchFile twice.lib [string map {{sdf_cond : "B == 1'b1";} {sdf_cond : "B == 1'b0";}} \
        [char::readText $xorLiberty Liberty]]]
    xorDerated $xorSdf "" $liberty
} -returnCodes error -match glob -result {*two arcs A/X of tl_xor2_1 under the condition 'B == 1'b0'}

test sdf-cond-opensta {the COND lines that OpenSTA writes for the XOR are derated by their senses} -body {
    set verilog [scratchFile xor.v "module xor_chain (in, b, out);\n  input in;\n  input b;\n  output out;\n\
        wire n1;\n  tl_inv_1 u0 (.A(in), .Y(n1));\n  tl_xor2_1 u1 (.A(n1), .B(b), .X(out));\nendmodule\n"]
    set tables [file join $scratch opensta.sdf]
    set script [scratchFile opensta.tcl "read_liberty $xorLiberty\nread_verilog $verilog\nlink_design xor_chain\n\
        set_input_transition 0.04 \[all_inputs\]\nwrite_sdf -no_timestamp -no_version -digits 4 $tables\n"]
    puts "sdf: OpenSTA writes $tables"
    exec sta -no_init -no_splash -exit $script
    set derated [xorDerated [char::readText $tables SDF]]
    set triples {\(([0-9.]+)::([0-9.]+)\) \(([0-9.]+)::([0-9.]+)\)}
    set factors {}
    dict for {condition path} [condPaths [char::readText $tables SDF]] {
        set before [lrange [regexp -inline $triples $path] 1 end]
        set after [lrange [regexp -inline $triples [dict get $derated $condition]] 1 end]
        lappend factors $condition [lmap new $after old $before {format %.1f [expr {$new / $old}]}]
    }
    set factors
} -result {{B == 1'b1} {0.9 1.5 0.5 2.0} {B == 1'b0} {0.5 2.0 0.9 1.5} {A == 1'b1} {0.9 1.5 0.5 2.0} {A == 1'b0} {0.5 2.0 0.9 1.5}}

cleanupTests
