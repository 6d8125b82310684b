# Cell template check tests

package require tcltest 2.5
tcltest::configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases template]
source [file join $root check template.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tolas-template-[pid]]
file mkdir $scratch

# Case helpers

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc occurrences {needle haystack} {
    set count 0
    set at [string first $needle $haystack]
    while {$at >= 0} {
        incr count
        set at [string first $needle $haystack [expr {$at + 1}]]
    }
    return $count
}

# Edit the base cell. Each edit must match once, so that a stale edit cannot pass unnoticed.
proc variant {edits cut} {
    set text [readFile [file join $::cases base.mag]]
    foreach {from to} $edits {
        set from [subst -nocommands -novariables $from]
        set to [subst -nocommands -novariables $to]
        set count [occurrences $from $text]
        if {$count != 1} {
            error "edit '$from' matches $count times in base.mag"
        }
        set text [string map [list $from $to] $text]
    }
    if {$cut ne ""} {
        set at [string first $cut $text]
        if {$at < 0} {
            error "cut '$cut' is not in the edited base.mag"
        }
        set text [string range $text 0 $at-1]
    }
    return $text
}

# Add a paint section before the labels
proc paint {type args} {
    set lines [lmap rect $args {string cat "rect " $rect}]
    return [list "<< labels >>" "<< $type >>\n[join $lines \n]\n<< labels >>"]
}

# Add a property before the end
proc property {key value} {
    return [list "<< end >>" "string $key $value\n<< end >>"]
}

# Sum up the findings
proc outcome {findings reads} {
    if {![llength $findings]} {
        return pass
    }
    set rules [lsort -unique [lmap item $findings {lindex $item 0}]]
    if {$reads ne ""} {
        set details [lmap item $findings {lindex $item 1}]
        if {![llength [lsearch -all -glob $details $reads]]} {
            return "$rules, but no finding reads '$reads': $findings"
        }
    }
    return $rules
}

proc runCase {edits cut cell reads} {
    set path [file join $::scratch $cell.mag]
    set channel [open $path w]
    puts -nonewline $channel [variant $edits $cut]
    close $channel
    set findings [template::check $path]
    file delete $path
    return [outcome $findings $reads]
}

# Define an edited-base test
proc case {name description args} {
    set options [dict create -edits {} -cut {} -cell tl_case -expect pass -reads {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "case $name: unknown option $key"
        }
        dict set options $key $value
    }
    tcltest::test template-$name $description \
        -body [list runCase [dict get $options -edits] [dict get $options -cut] \
            [dict get $options -cell] [dict get $options -reads]] \
        -result [dict get $options -expect]
}

proc fileCase {name description file expect {reads {}}} {
    tcltest::test template-$name $description \
        -body [list outcome [template::check [file join $::cases $file]] $reads] \
        -result $expect
}

# Base and outline

case base "the two-site base cell passes"

case width-2-sites "a width of two sites, 0.92 um, passes" \
    -edits {{FIXED_BBOX 0 0 184 816} {FIXED_BBOX 0 0 184 816}}

case width-off-site "a width of two sites and 0.005 um fails" \
    -edits {{FIXED_BBOX 0 0 184 816} {FIXED_BBOX 0 0 185 816}} \
    -expect width -reads "width 0.925 *"

case width-zero "a width of zero fails" \
    -edits {{FIXED_BBOX 0 0 184 816} {FIXED_BBOX 0 0 0 816}} \
    -expect outline

case outline-missing "a cell without FIXED_BBOX fails" \
    -edits {{string FIXED_BBOX 0 0 184 816\n} {}} \
    -expect outline -reads "no FIXED_BBOX*"

case outline-height "a FIXED_BBOX 4.09 um high fails" \
    -edits {{FIXED_BBOX 0 0 184 816} {FIXED_BBOX 0 0 184 818}} \
    -expect outline -reads "*y = 0 to 4.09*"

case outline-offset "a FIXED_BBOX that starts at x = 0.005 fails" \
    -edits {{FIXED_BBOX 0 0 184 816} {FIXED_BBOX 1 0 185 816}} \
    -expect outline

case outline-short "a FIXED_BBOX of three values fails" \
    -edits {{FIXED_BBOX 0 0 184 816} {FIXED_BBOX 0 0 184}} \
    -expect outline

case outline-non-integer "a FIXED_BBOX with a fraction fails" \
    -edits {{FIXED_BBOX 0 0 184 816} {FIXED_BBOX 0 0 184.0 816}} \
    -expect outline

# Rails and VGND track

case rail-phib-top-0.24 "a PHIB rail up to y = 0.24 passes" \
    -edits {{rect 0 -48 184 48} {rect 0 -48 184 48}}

case rail-phib-top-0.25 "a PHIB rail up to y = 0.25 fails" \
    -edits {{rect 0 -48 184 48} {rect 0 -48 184 50}} \
    -expect rail -reads "PHIB metal1 top edge at y = 0.25, expected 0.24"

case rail-phib-bottom "a PHIB rail down to y = -0.245 fails" \
    -edits {{rect 0 -48 184 48} {rect 0 -49 184 48}} \
    -expect rail -reads "PHIB metal1 bottom edge at y = -0.245*"

case rail-phi-bottom-3.84 "a PHI rail from y = 3.84 passes" \
    -edits {{rect 0 768 184 864} {rect 0 768 184 864}}

case rail-phi-bottom-3.835 "a PHI rail from y = 3.835 fails" \
    -edits {{rect 0 768 184 864} {rect 0 767 184 864}} \
    -expect rail -reads "PHI metal1 bottom edge at y = 3.835*"

case rail-phi-short "a PHI rail that stops 0.005 um short of the right edge fails" \
    -edits {{rect 0 768 184 864} {rect 0 768 183 864}} \
    -expect rail -reads "PHI metal1 right edge at x = 0.915*"

case rail-vgnd-top-2.34 "a VGND track up to y = 2.34 passes" \
    -edits {{rect 0 416 184 468} {rect 0 416 184 468}}

case rail-vgnd-top-2.35 "a VGND track up to y = 2.35 fails" \
    -edits {{rect 0 416 184 468} {rect 0 416 184 470}} \
    -expect rail -reads "VGND metal1 top edge at y = 2.35, expected 2.34"

case rail-vgnd-halves "a VGND track drawn as two abutting halves passes" \
    -edits {{rect 0 416 184 468} {rect 0 416 92 468\nrect 92 416 184 468}}

case rail-vgnd-gap "a VGND track with a 0.01 um gap fails" \
    -edits {{rect 0 416 184 468} {rect 0 416 90 468\nrect 92 416 184 468}} \
    -expect rail -reads "VGND metal1 has a gap at x = 0.45*"

case rail-vgnd-mcon "a VGND track completed by an mcon passes" \
    -edits [concat {{rect 0 416 184 468} {rect 0 416 60 468\nrect 94 416 184 468}} \
        [paint viali {60 416 94 468}]]

case rail-vgnd-strap "a metal1 strap from VGND to PHI fails both" \
    -edits [paint metal1 {20 468 40 768}] \
    -expect rail -reads "VGND metal1 top edge at y = 4.32*"

case rail-corner "metal1 that meets the PHIB rail at a corner only stays apart and passes" \
    -edits [paint metal1 {184 48 200 60}]

case rail-edge "metal1 that shares an edge with the PHIB rail joins it and fails" \
    -edits [paint metal1 {150 48 184 60}] \
    -expect rail -reads "PHIB metal1 top edge at y = 0.3*"

case rail-label-missing "a PHIB rail without its label fails" \
    -edits {{flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 PHIB\nport 3 nsew ground bidirectional abutment\n} {}} \
    -expect rail -reads "no PHIB port label*"

case rail-label-not-port "a PHIB label that is no port fails" \
    -edits {{port 3 nsew ground bidirectional abutment\n} {}} \
    -expect rail -reads "no PHIB port label*"

case rail-label-elsewhere "a PHIB label on the VGND track fails" \
    -edits {{flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 PHIB} {flabel metal1 s 0 416 184 468 0 FreeSans 200 0 0 0 PHIB}} \
    -expect rail -reads "PHIB port label on metal1 at * lies outside the PHIB band"

case rail-label-alias "a PHIB label on met1, an alias of metal1, passes" \
    -edits {{flabel metal1 s 0 -48 184 48} {flabel met1 s 0 -48 184 48}}

case rail-label-rlabel "a PHIB rlabel passes" \
    -edits {{flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 PHIB} {rlabel metal1 s 0 -48 184 48 1 PHIB}}

# N-well

case nwell-bottom-2.38 "an n-well from y = 2.38 passes" \
    -edits {{rect -38 476 222 854} {rect -38 476 222 854}}

case nwell-bottom-2.37 "an n-well from y = 2.37 fails" \
    -edits {{rect -38 476 222 854} {rect -38 474 222 854}} \
    -expect nwell -reads "n-well bottom edge at y = 2.37, expected 2.38"

case nwell-top-4.275 "an n-well up to y = 4.275 fails" \
    -edits {{rect -38 476 222 854} {rect -38 476 222 855}} \
    -expect nwell -reads "n-well top edge at y = 4.275*"

case nwell-left-0.185 "an n-well from x = -0.185 fails" \
    -edits {{rect -38 476 222 854} {rect -37 476 222 854}} \
    -expect nwell -reads "n-well left edge at x = -0.185, expected -0.19"

case nwell-right-1.115 "an n-well to x = W + 0.195 fails" \
    -edits {{rect -38 476 222 854} {rect -38 476 223 854}} \
    -expect nwell -reads "n-well right edge at x = 1.115, expected 1.11"

case nwell-halves "an n-well drawn as two abutting halves passes" \
    -edits {{rect -38 476 222 854} {rect -38 476 92 854\nrect 92 476 222 854}}

case nwell-two-pieces "an n-well in two pieces fails" \
    -edits {{rect -38 476 222 854} {rect -38 476 90 854\nrect 92 476 222 854}} \
    -expect nwell -reads "n-well has a gap at x = 0.45*"

case nwell-missing "a cell without n-well fails" \
    -edits {{<< nwell >>\nrect -38 476 222 854\n} {}} \
    -expect nwell -reads "no n-well*"

case nwell-pwell "pwell drawn into the n-well fails" \
    -edits {{rect 0 0 184 408} {rect 0 0 184 480}} \
    -expect nwell -reads "pwell at * cuts the n-well"

# Implants

case implant-n-2.38 "an n-implant source grown to y = 2.38 passes" \
    -edits [paint nsubdiff {29 400 63 451}]

case implant-n-2.385 "an n-implant source grown to y = 2.385 fails" \
    -edits [paint nsubdiff {29 400 63 452}] \
    -expect implant -reads "nsdm around nsubdiff * reaches y = 2.385, above 2.38"

case implant-n-alias "an n-implant source under the alias ntap is found" \
    -edits [paint ntap {29 400 63 452}] \
    -expect implant -reads "nsdm around nsubdiff *"

case implant-p-2.38 "a p-implant source grown to y = 2.38 passes" \
    -edits [paint psubdiff {29 501 63 540}]

case implant-p-2.375 "a p-implant source grown to y = 2.375 fails" \
    -edits [paint psubdiff {29 500 63 540}] \
    -expect implant -reads "psdm around psubdiff * reaches y = 2.375, below 2.38"

case implant-nsdm-hint-2.38 "a MASKHINTS_NSDM box up to y = 2.38 passes" \
    -edits [property MASKHINTS_NSDM {0 0 184 476}]

case implant-nsdm-hint-2.385 "a MASKHINTS_NSDM box up to y = 2.385 fails" \
    -edits [property MASKHINTS_NSDM {0 0 184 477}] \
    -expect implant -reads "MASKHINTS_NSDM box * reaches above y = 2.38"

case implant-psdm-hint-2.38 "a MASKHINTS_PSDM box from y = 2.38 passes" \
    -edits [property MASKHINTS_PSDM {0 476 184 816}]

case implant-psdm-hint-2.375 "a MASKHINTS_PSDM box from y = 2.375 fails" \
    -edits [property MASKHINTS_PSDM {0 475 184 816}] \
    -expect implant -reads "MASKHINTS_PSDM box * reaches below y = 2.38"

case implant-hint-garbled "a MASKHINTS_NSDM of three values fails" \
    -edits [property MASKHINTS_NSDM {0 0 184}] \
    -expect implant -reads "*not groups of four"

# Diffusion

case ndiff-top-2.04 "an n-diffusion up to y = 2.04 passes" \
    -edits {{rect 30 120 100 300} {rect 30 120 100 408}}

case ndiff-top-2.045 "an n-diffusion up to y = 2.045 fails" \
    -edits {{rect 30 120 100 300} {rect 30 120 100 409}} \
    -expect diffusion -reads "ndiff at * reaches y = 2.045, above 2.04"

case nfet-top-2.04 "an nfet up to y = 2.04 passes" \
    -edits [paint nmos {60 300 90 408}]

case nfet-top-2.045 "an nfet up to y = 2.045 fails" \
    -edits [paint nmos {60 300 90 409}] \
    -expect diffusion -reads "nmos at * reaches y = 2.045*"

case pdiff-bottom-2.56 "a pfet diffusion from y = 2.56 passes" \
    -edits {{rect 30 560 100 740} {rect 30 512 100 740}}

case pdiff-bottom-2.555 "a pfet diffusion from y = 2.555 fails" \
    -edits {{rect 30 560 100 740} {rect 30 511 100 740}} \
    -expect diffusion -reads "pdiff at * reaches y = 2.555, below 2.56"

case pfet-bottom-2.555 "a std-cell pfet from y = 2.555 fails" \
    -edits [paint scpmos {60 511 90 700}] \
    -expect diffusion -reads "scpmos at * reaches y = 2.555*"

# Signal pins

case pin-centre-0.69 "a pin centred on x = 0.69 passes" \
    -edits {{rect 121 153 155 255} {rect 121 153 155 255}}

case pin-centre-0.695 "a pin centred on x = 0.695 fails" \
    -edits {{rect 121 153 155 255} {rect 122 153 156 255} {flabel locali s 121 153 155 187} {flabel locali s 122 153 156 187}} \
    -expect pin -reads "A label centred at x = 0.695, not on 0.23 + 0.46 j"

case pin-centre-0.23 "a pin centred on x = 0.23 passes" \
    -edits {{rect 121 153 155 255} {rect 29 153 63 255} {flabel locali s 121 153 155 187} {flabel locali s 29 153 63 187}}

case pin-centre-outside "a pin centred on x = 1.15, beyond the cell, fails" \
    -edits {{rect 121 153 155 255} {rect 213 153 247 255} {flabel locali s 121 153 155 187} {flabel locali s 213 153 247 187}} \
    -expect pin -reads "A label centred at x = 1.15*"

case pin-two-tracks "a pin reachable from exactly two free tracks passes" \
    -edits {{rect 121 153 155 255} {rect 121 153 155 255}}

case pin-one-track "a pin reachable from one free track fails" \
    -edits {{rect 121 153 155 255} {rect 121 153 155 254}} \
    -expect pin -reads "A is reachable from free met1 tracks at y = 0.85 only, needs 2"

case pin-vgnd-track "a pin that lands only on the VGND track fails" \
    -edits {{rect 121 153 155 255} {rect 121 425 155 459} {flabel locali s 121 153 155 187} {flabel locali s 121 425 155 459}} \
    -expect pin -reads "A is reachable from no free met1 track, needs 2"

case pin-metal-over "metal1 over one of two landings fails" \
    -edits [paint metal1 {121 153 155 187}] \
    -expect pin -reads "A is reachable from free met1 tracks at y = 1.19 only*"

case pin-metal-beside "metal1 that only abuts a landing passes" \
    -edits [paint metal1 {121 100 155 153}]

case pin-mcon-over "an mcon over one of two landings fails" \
    -edits [paint viali {121 221 155 255}] \
    -expect pin -reads "A is reachable from free met1 tracks at y = 0.85 only*"

case pin-through-contact "a pin joined through a polycont passes" \
    -edits [concat {{rect 121 153 155 255} {rect 121 153 155 210}} [paint polycont {121 210 155 255}]]

case pin-split "a pin whose second landing is on separate locali fails" \
    -edits {{rect 121 153 155 255} {rect 121 153 155 200\nrect 121 205 155 255}} \
    -expect pin -reads "*at y = 0.85 only*"

case pin-li1-alias "locali drawn as li1 passes" \
    -edits {{<< locali >>} {<< li1 >>}}

case pin-on-metal1 "a signal port label on metal1 fails" \
    -edits {{flabel locali s 121 153 155 187} {flabel metal1 s 121 153 155 187}} \
    -expect pin -reads "A port label on metal1 *"

case pin-extra-layer "a second A port label on metal1 fails" \
    -edits {{port 1 nsew signal input} {port 1 nsew signal input\nflabel metal1 s 121 600 155 634 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input}} \
    -expect pin -reads "A port label on metal1 *"

case pin-no-locali "a pin label over no locali fails" \
    -edits {{flabel locali s 121 153 155 187} {flabel locali s 121 600 155 634}} \
    -expect pin -reads "A label at * has no locali under it"

case pin-plain-label "a plain label on metal1 is no pin and passes" \
    -edits [concat [paint metal1 {121 600 155 634}] \
        {{<< properties >>} {rlabel metal1 s 121 600 155 634 1 note\n<< properties >>}}]

# Markers

case marker-deviceless-no-hint "a cell without devices or MASKHINTS_STDCELL fails" \
    -edits {{string MASKHINTS_STDCELL 0 0 184 816\n} {}} \
    -expect marker -reads "no areaid.standardc*"

case marker-scnmos-no-hint "an scnmos cell without MASKHINTS_STDCELL passes" \
    -edits [concat {{string MASKHINTS_STDCELL 0 0 184 816\n} {}} [paint scnmos {60 150 90 250}]]

case marker-nmos-no-hint "an nmos cell without MASKHINTS_STDCELL fails" \
    -edits [concat {{string MASKHINTS_STDCELL 0 0 184 816\n} {}} [paint nmos {60 150 90 250}]] \
    -expect marker -reads "no areaid.standardc*"

case marker-nmos-hint "an nmos cell with MASKHINTS_STDCELL passes" \
    -edits [paint nmos {60 150 90 250}]

case marker-hint-partial "a MASKHINTS_STDCELL box over one site fails" \
    -edits {{MASKHINTS_STDCELL 0 0 184 816} {MASKHINTS_STDCELL 0 0 92 816}} \
    -expect marker -reads "MASKHINTS_STDCELL box * differs from the outline*"

case marker-scnmos-extra-hint "an scnmos cell with a second, smaller hint box fails" \
    -edits [concat {{MASKHINTS_STDCELL 0 0 184 816} {MASKHINTS_STDCELL 0 0 184 816 0 0 92 400}} \
        [paint scnmos {60 150 90 250}]] \
    -expect marker

# Tap exception

case tap-inside "tl_tap_1 taps across y = 2.38 inside the outline pass" \
    -cell tl_tap_1 \
    -edits [concat [paint nsubdiff {29 440 63 520}] [paint psubdiffcont {121 300 155 470}]]

case tap-poking-out "a tl_tap_1 tap that pokes out of the outline fails" \
    -cell tl_tap_1 \
    -edits [paint nsubdiff {-10 440 24 520}] \
    -expect implant -reads "nsdm around nsubdiff *"

case tap-other-cell "the same tap in another cell fails" \
    -edits [paint nsubdiff {29 440 63 520}] \
    -expect implant

case tap-hint-inside "a tl_tap_1 MASKHINTS_NSDM box across y = 2.38 inside the outline passes" \
    -cell tl_tap_1 \
    -edits [property MASKHINTS_NSDM {0 400 184 816}]

case tap-hint-poking-out "a tl_tap_1 MASKHINTS_NSDM box past the outline fails" \
    -cell tl_tap_1 \
    -edits [property MASKHINTS_NSDM {0 400 184 820}] \
    -expect implant

case tap-ndiff "a tl_tap_1 keeps the diffusion rule for ndiff" \
    -cell tl_tap_1 \
    -edits {{rect 30 120 100 300} {rect 30 120 100 409}} \
    -expect diffusion

# File and syntax

tcltest::test template-file-missing "a missing file fails" -body {
    outcome [template::check [file join $cases no_such_cell.mag]] "no such file*"
} -result file

tcltest::test template-file-directory "a folder in place of a file fails" -body {
    outcome [template::check $cases] "cannot read*"
} -result file

fileCase file-garbled "a .mag with merge conflict markers fails" garbled.mag syntax "line 7: cannot read*"

fileCase file-lambda "a cell written on the 0.01 um grid without magscale passes" lambda.mag pass

case file-empty "an empty file fails" \
    -cut magic \
    -expect syntax -reads "line 1: not a Magic layout*"

case file-no-end "a file without << end >> fails" \
    -edits {{<< end >>\n} {}} \
    -expect syntax -reads "*truncated"

case file-cut-mid-line "a file cut in the middle of a rect line fails" \
    -cut "4 864\n<< labels >>" \
    -expect syntax

case file-non-integer "a coordinate of 2.34 um written as 468.5 fails" \
    -edits {{rect 0 416 184 468} {rect 0 416 184 468.5}} \
    -expect syntax -reads "*non-integer coordinate '468.5'"

case file-hex "a coordinate written in hexadecimal fails" \
    -edits {{rect 0 416 184 468} {rect 0 416 0xb8 468}} \
    -expect syntax

case file-leading-zero "a coordinate with a leading zero reads as decimal" \
    -edits {{rect 0 416 184 468} {rect 0 416 0184 468}}

case file-unparsed "a line the reader does not know fails" \
    -edits {{<< metal1 >>} {<< metal1 >>\nsize 4}} \
    -expect syntax -reads "*cannot read 'size 4'"

case file-blank-line "a blank line, which Magic rejects, fails" \
    -edits {{<< metal1 >>} {\n<< metal1 >>}} \
    -expect syntax

case file-unknown-layer "an unknown layer name fails" \
    -edits {{<< ndiff >>} {<< ndifusion >>}} \
    -expect syntax -reads "*unknown layer 'ndifusion'"

case file-unknown-label-layer "a label on an unknown layer fails" \
    -edits {{flabel metal1 s 0 -48 184 48} {flabel metal9 s 0 -48 184 48}} \
    -expect syntax

case file-short-label "a flabel line with fields missing fails" \
    -edits {{flabel metal1 s 0 -48 184 48 0 FreeSans 200 0 0 0 PHIB} {flabel metal1 s 0 -48 184 48 0 PHIB}} \
    -expect syntax

case file-lone-port "a port line without a label fails" \
    -edits {{<< labels >>} {<< labels >>\nport 9 nsew}} \
    -expect syntax

case file-tri "a non-Manhattan tri fails" \
    -edits {{rect 30 560 100 740} {tri 30 560 100 740 s}} \
    -expect syntax -reads "*tri is not supported"

case file-empty-rect "an empty rect fails" \
    -edits {{rect 30 560 100 740} {rect 30 560 30 740}} \
    -expect syntax

case file-tech "a layout for tech nokit fails" \
    -edits {{tech sky130A} {tech nokit}} \
    -expect tech -reads "layout is for tech nokit*"

case file-no-tech "a layout without a tech line fails" \
    -edits {{tech sky130A\n} {}} \
    -expect syntax

case file-magscale-1-1 "the base read at magscale 1 1 is twice the size and fails" \
    -edits {{magscale 1 2} {magscale 1 1}} \
    -expect {diffusion implant outline} -reads "FIXED_BBOX is *y = 0 to 8.16*"

case file-magscale-1-4 "magscale 1 4, off the 0.005 um grid, fails" \
    -edits {{magscale 1 2} {magscale 1 4}} \
    -expect syntax

case file-after-end "text after << end >> fails" \
    -edits {{<< end >>} {<< end >>\nrect 0 0 1 1}} \
    -expect syntax

case file-duplicate-property "a property given twice fails" \
    -edits [property FIXED_BBOX {0 0 184 816}] \
    -expect syntax

case file-elements "an << elements >> section fails" \
    -edits {{<< properties >>} {<< elements >>\n<< properties >>}} \
    -expect syntax

case file-subcell "a subcell use fails" \
    -edits {{<< properties >>} {use tl_fill_1 fill_0\ntimestamp 1766100000\ntransform 1 0 0 0 1 0\nbox 0 0 92 816\n<< properties >>}} \
    -expect subcell -reads "*subcell use tl_fill_1*"

case file-refused-layer "rmetal1, which the rules do not model, fails" \
    -edits [paint rmetal1 {0 600 20 700}] \
    -expect layer -reads "rmetal1 at * is not used in a Tolas cell"

case file-checkpaint "a << checkpaint >> section is read and passes" \
    -edits {{<< labels >>} {<< checkpaint >>\nrect -100 -100 300 900\n<< labels >>}}

case file-comment "a comment line among rects passes" \
    -edits {{<< metal1 >>} {<< metal1 >>\n# rails}}

case file-no-timestamp "a file without timestamp passes" \
    -edits {{timestamp 1766100000\n} {}}

# Type table

tcltest::test template-type-table "the type table matches the kit's Magic tech file" -body {
    set path [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set types {}
    set inside 0
    foreach line [split [readFile $path] \n] {
        set line [string trim $line]
        if {$line eq "types"} {
            set inside 1
        } elseif {$inside && $line eq "end"} {
            break
        } elseif {$inside && $line ne "" && ![string match #* $line]} {
            lappend types [split [lindex $line 1] ,]
        }
    }
    set ours [lmap names $template::kitTypes {list {*}$names}]
    expr {$types eq $ours ? "same" : "differs"}
} -result same

# Project cells

set layouts [lsort [glob -nocomplain -directory [file join $root cells] */*.mag]]

tcltest::test template-cells-found "the project has cells to check" -body {
    expr {[llength $layouts] > 0}
} -result 1

foreach layout $layouts {
    set cell [file rootname [file tail $layout]]
    tcltest::test template-cell-$cell "the project cell $cell passes" -body {
        outcome [template::check $layout] {}
    } -result pass
}

# Command line

proc runCommand {args} {
    set command [list [info nameofexecutable] [file join $::root check template.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split $output \n] 0]]
}

tcltest::test template-command-pass "the command exits 0 on a passing cell" -body {
    runCommand [file join $cases base.mag]
} -result {0 {base: pass}}

tcltest::test template-command-fail "the command exits 1 on a failing cell" -body {
    runCommand [file join $cases garbled.mag]
} -result {1 {garbled: FAIL syntax: line 7: cannot read '<<<<<<< HEAD'}}

tcltest::test template-command-missing "the command exits 1 on a missing file" -body {
    runCommand [file join $cases no_such_cell.mag]
} -match glob -result {1 {no_such_cell: FAIL file: no such file *}}

tcltest::test template-command-usage "the command exits 2 without files" -body {
    runCommand
} -match glob -result {2 {usage:*}}

tcltest::test template-command-option "the command exits 2 on an option" -body {
    runCommand -all
} -match glob -result {2 {usage:*}}

file delete -force $scratch
tcltest::cleanupTests
