# Corner abutment check tests

package require tcltest 2.5
tcltest::configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases corners]
set check [file join $root check corners.py]
set builtGds [file join $root build gds]
set runs [file join $root build corners test]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set pair tl_inv_1,tl_fill_1

# Case helpers

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the check in a run folder of its own, print what it prints and return its lines
proc judge {name args} {
    set folder [file join $::runs $name]
    set command [list $::python $::check --out $folder {*}$args]
    puts "    \$ corners.py --out build/corners/test/$name [join $args]"
    set channel [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts "    $line"
        lappend lines $line
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    lappend lines "exit $status"
    return $lines
}

# Sum up a run as its last line and exit status, with any line that should be there
proc outcome {name arguments reads} {
    set lines [judge $name {*}$arguments]
    set result "[lindex $lines end-1], [lindex $lines end]"
    foreach pattern $reads {
        if {[lsearch -glob $lines $pattern] < 0} {
            append result ", but no line reads '$pattern'"
        }
    }
    return $result
}

# Define a test on one run
proc case {name description arguments verdict {reads {}}} {
    tcltest::test corners-$name $description \
        -body [list outcome $name $arguments $reads] \
        -result $verdict
}

set fail "corners: FAIL, cannot run, exit 1"

# Read the quad table of a run, whose places name each window's representative as cell/orientation
proc quads {name} {
    set table {}
    foreach line [split [readFile [file join $::runs $name quads.txt]] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        lassign $line index rail a b c d left bottom right top
        lappend table [dict create index $index rail $rail places [list $a $b $c $d] \
            box [list $left $bottom $right $top]]
    }
    return $table
}

proc findQuad {table rail places} {
    foreach quad $table {
        if {[dict get $quad rail] eq $rail && [dict get $quad places] eq $places} {
            return $quad
        }
    }
    error "no quad $rail $places"
}

# Read the window table of a run as the representative of each rail, place, cell and orientation
proc windows {name} {
    set table {}
    foreach line [split [readFile [file join $::runs $name windows.txt]] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        lassign $line rail position cell orientation representative
        dict set table [list $rail $position $cell $orientation] $representative
    }
    return $table
}

# Read the failing quads that a run printed, each place as the list of cell/orientation sharing its window
proc failingQuads {lines} {
    set failing {}
    foreach line $lines {
        set pattern {^quad (\d+): (\S+) rail, lower-left (\S+), lower-right (\S+), upper-left (\S+), }
        append pattern {upper-right (\S+): (.*)$}
        if {![regexp $pattern $line -> index rail a b c d rules]} continue
        set places [lmap place [list $a $b $c $d] {split $place |}]
        lappend failing [dict create index $index rail $rail places $places \
            rules [regexp -all -inline {[a-z0-9.]+(?= x\d+)} $rules] line $line]
    }
    return $failing
}

# Write a report of one marker from the template
proc markerReport {name rule cell value} {
    set text [string map [list @RULE@ $rule @CELL@ $cell @VALUE@ $value] \
        [readFile [file join $::cases marker.lyrdb]]]
    return [writeFile [file join $::runs reports $name.lyrdb] $text]
}

# Lay out the pair once, on an empty report, for the quad table
file delete -force $runs
set layoutLines [judge layout --cells $pair --report [file join $cases empty.lyrdb]]
set table [quads layout]

# Layout

tcltest::test corners-layout-count "two cells give three distinct windows at each place and 162 quads" -body {
    list [llength $table] [lsearch -all -inline -glob $layoutLines "PHI*rail, *"] \
        [lsearch -inline -glob $layoutLines "* windows, * distinct, * quads"]
} -result [list 162 [lmap rail {PHI PHI PHI PHI PHIB PHIB PHIB PHIB} \
    position {lower-left lower-right upper-left upper-right lower-left lower-right upper-left upper-right} {
        string cat "$rail rail, $position: 4 windows, 3 distinct"
    }] "32 windows, 24 distinct, 162 quads"]

tcltest::test corners-layout-rows "each rail has an unflipped and a flipped row, each in two orientations" -body {
    set rows {}
    foreach quad $table {
        lassign [lmap place [dict get $quad places] {lindex [split $place /] 1}] a b c d
        dict lappend rows "[dict get $quad rail] lower" $a $b
        dict lappend rows "[dict get $quad rail] upper" $c $d
    }
    lsort -index 0 [lmap {row orientations} $rows {list $row [lsort -unique $orientations]}]
} -result {{{PHI lower} {FN N}} {{PHI upper} {FS S}} {{PHIB lower} {FS S}} {{PHIB upper} {FN N}}}

tcltest::test corners-layout-windows "tl_fill_1 shares one window between its two orientations" -body {
    set windows [windows layout]
    list [dict get $windows {PHI lower-left tl_fill_1 FN}] [dict get $windows {PHIB upper-right tl_fill_1 FN}] \
        [dict get $windows {PHI lower-left tl_inv_1 FN}] [dict get $windows {PHIB upper-right tl_inv_1 FN}]
} -result {tl_fill_1/N tl_fill_1/N tl_inv_1/FN tl_inv_1/FN}

# Check each side's width, with the wide cell in either row
proc quadWidth {places} {
    lassign [dict get [findQuad $::table PHI $places] box] left bottom right top
    return [format %.2f [expr {$right - $left}]]
}

tcltest::test corners-layout-left-below "a wide cell below left sets the left side" -body {
    quadWidth {tl_inv_1/N tl_fill_1/N tl_fill_1/FS tl_fill_1/FS}
} -result 4.60

tcltest::test corners-layout-left-above "a wide cell above left sets the left side" -body {
    quadWidth {tl_fill_1/N tl_fill_1/N tl_inv_1/S tl_fill_1/FS}
} -result 4.60

tcltest::test corners-layout-right-below "a wide cell below right sets the right side" -body {
    quadWidth {tl_fill_1/N tl_inv_1/FN tl_fill_1/FS tl_fill_1/FS}
} -result 4.60

tcltest::test corners-layout-right-above "a wide cell above right sets the right side" -body {
    quadWidth {tl_fill_1/N tl_fill_1/N tl_fill_1/FS tl_inv_1/FS}
} -result 4.60

# Find the smallest gap between two quads of a table
proc smallestGap {table} {
    set smallest Inf
    foreach first $table {
        lassign [dict get $first box] left1 bottom1 right1 top1
        foreach second $table {
            if {[dict get $first index] >= [dict get $second index]} continue
            lassign [dict get $second box] left2 bottom2 right2 top2
            set gapX [expr {max($left2 - $right1, $left1 - $right2)}]
            set gapY [expr {max($bottom2 - $top1, $bottom1 - $top2)}]
            set smallest [expr {min($smallest, max($gapX, $gapY))}]
        }
    }
    return [format %.2f $smallest]
}

tcltest::test corners-layout-gap-wide-first "quads stay 10 um apart with the wide cell listed first" -body {
    smallestGap $table
} -result 10.00

tcltest::test corners-layout-gap-wide-last "quads stay 10 um apart with the wide cell listed last" -body {
    set result [outcome layout-reversed [list --cells tl_fill_1,tl_inv_1 \
        --report [file join $cases empty.lyrdb]] {}]
    list $result [smallestGap [quads layout-reversed]]
} -result {{corners: PASS, exit 0} 10.00}

# Report reader

set checker [findQuad $table PHI {tl_inv_1/N tl_fill_1/N tl_fill_1/FS tl_inv_1/FS}]
lassign [dict get $checker box] left bottom right top
set junctionX [expr {$left + 4.14}]
set junctionY [expr {$bottom + 4.08}]
set checkerLine "quad [dict get $checker index]: PHI rail, lower-left tl_inv_1/N,"
append checkerLine " lower-right tl_fill_1/N|tl_fill_1/FN, upper-left tl_fill_1/FS|tl_fill_1/S,"
append checkerLine " upper-right tl_inv_1/FS: psdm.1 x1"

proc reportCase {name description rule cell value verdict {reads {}}} {
    set report [markerReport $name $rule $cell $value]
    case $name $description [list --cells $::pair --report $report] $verdict $reads
}

case report-empty "a report without markers passes" \
    [list --cells $pair --report [file join $cases empty.lyrdb]] "corners: PASS, exit 0" \
    {"162 quads checked, 0 markers, 0 quads failing"}

reportCase report-edge-pair "an edge-pair marker at a junction fails its quad" psdm.1 corners \
    [format "edge-pair: (%.2f,%.2f;%.2f,%.2f)|(%.2f,%.2f;%.2f,%.2f)" \
        $junctionX [expr {$junctionY - 0.38}] $junctionX $junctionY \
        $junctionX [expr {$junctionY + 0.38}] $junctionX $junctionY] \
    "corners: FAIL, 1 quads, exit 1" [list $checkerLine "162 quads checked, 1 markers, 1 quads failing"]

reportCase report-polygon "a polygon marker at a junction fails its quad" psdm.1 corners \
    [format "polygon: (%.2f,%.2f;%.2f,%.2f;%.2f,%.2f)" \
        $junctionX $junctionY [expr {$junctionX + 0.2}] $junctionY $junctionX [expr {$junctionY + 0.2}]] \
    "corners: FAIL, 1 quads, exit 1" [list $checkerLine]

reportCase report-margin-0.99 "a marker 0.99 um left of a quad counts for the quad" psdm.1 corners \
    [format "box: (%.2f,%.2f;%.2f,%.2f)" [expr {$left - 0.99}] [expr {$junctionY - 0.1}] $junctionX [expr {$junctionY + 0.1}]] \
    "corners: FAIL, 1 quads, exit 1" [list $checkerLine]

reportCase report-margin-1.01 "a marker 1.01 um left of a quad lies in no quad" psdm.1 corners \
    [format "box: (%.2f,%.2f;%.2f,%.2f)" [expr {$left - 1.01}] [expr {$junctionY - 0.1}] $junctionX [expr {$junctionY + 0.1}]] \
    "corners: FAIL, 0 quads, 1 markers in no quad, exit 1" {"marker in no quad: psdm.1 at *"}

reportCase report-stray "a marker far from every quad fails" nsdm.2 corners \
    "edge: (-50,-50;-49,-50)" \
    "corners: FAIL, 0 quads, 1 markers in no quad, exit 1" {"marker in no quad: nsdm.2 at *"}

reportCase report-straddle "a marker across two quads lies in no quad" nsdm.1 corners \
    [format "box: (%.2f,%.2f;%.2f,%.2f)" $left $bottom [expr {$right + 12}] $top] \
    "corners: FAIL, 0 quads, 1 markers in no quad, exit 1"

case report-garbled "a damaged report fails" \
    [list --cells $pair --report [file join $cases garbled.lyrdb]] $fail {"error: unparsed report *"}

case report-missing "a missing report fails" \
    [list --cells $pair --report [file join $cases none.lyrdb]] $fail {"error: missing report *"}

case report-no-items "a report without an items section fails" \
    [list --cells $pair --report [file join $cases no_items.lyrdb]] $fail {"error: * no categories or no items"}

case report-no-implant-rules "a report whose deck left out the implant rules fails" \
    [list --cells $pair --report [file join $cases no_implant_rules.lyrdb]] $fail \
    {"error: * has no rules nsdm.1 nsdm.2 psdm.1 psdm.2"}

case report-wrong-top "a report on another top cell fails" \
    [list --cells $pair --report [file join $cases wrong_top.lyrdb]] $fail {"error: * top cell 'tl_chain'*"}

reportCase report-unknown-rule "a marker of an undeclared rule fails" nwell.9 corners \
    "edge: (1,1;2,1)" $fail {"error: * unknown rule 'nwell.9'"}

reportCase report-subcell "a marker in a subcell fails" psdm.1 tl_inv_1 \
    "edge: (1,1;2,1)" $fail {"error: * marker in cell 'tl_inv_1'*"}

reportCase report-unparsed-value "a cut-off marker value fails" psdm.1 corners \
    "edge-pair: (1,1;2,1)|(1," $fail {"error: unparsed marker value*"}

reportCase report-no-shape "a marker with no shape fails" psdm.1 corners \
    "float: 0.2" $fail {"error: * psdm.1 marker without a shape"}

# Inputs

set empty [file join $cases empty.lyrdb]
file mkdir [file join $runs inputs none]

case gds-missing "a missing GDS fails" \
    [list --cells $pair --gds [file join $runs inputs none] --report $empty] $fail \
    {"error: missing GDS */tl_inv_1.gds"}

case lef-missing "a missing LEF fails" \
    [list --cells $pair --lef [file join $runs inputs none] --report $empty] $fail \
    {"error: missing LEF */tl_inv_1.lef"}

case lef-no-size "a LEF without SIZE fails" \
    [list --cells tl_fill_1 --lef [file join $cases no_size] --report $empty] $fail \
    {"error: no SIZE for tl_fill_1 *"}

file mkdir [file join $runs inputs garbled]
writeFile [file join $runs inputs garbled tl_inv_1.gds] "no stream data\n"
case gds-garbled "a GDS that is no stream file fails" \
    [list --cells tl_inv_1 --gds [file join $runs inputs garbled] --report $empty] $fail \
    {"error: unreadable GDS */tl_inv_1.gds: *"}

# Cut a built GDS short, inside its records
file mkdir [file join $runs inputs truncated]
if {[file exists [file join $builtGds tl_inv_1.gds]]} {
    set channel [open [file join $builtGds tl_inv_1.gds] rb]
    set stream [read $channel 300]
    close $channel
    set channel [open [file join $runs inputs truncated tl_inv_1.gds] wb]
    puts -nonewline $channel $stream
    close $channel
}
case gds-truncated "a GDS cut short fails" \
    [list --cells tl_inv_1 --gds [file join $runs inputs truncated] --report $empty] $fail \
    {"error: unreadable GDS */tl_inv_1.gds: *"}

file mkdir [file join $runs inputs tall]
file copy -force [file join $root lef tl_inv_1.lef] [file join $cases tall tl_fill_1.lef] [file join $runs inputs tall]
case lef-height "a cell 4.09 um high among 4.08 um cells fails" \
    [list --cells $pair --lef [file join $runs inputs tall] --report $empty] $fail \
    {"error: row cells differ in height: ?4.08, 4.09?"}

file mkdir [file join $runs inputs renamed]
if {[file exists [file join $builtGds tl_fill_1.gds]]} {
    file copy -force [file join $builtGds tl_fill_1.gds] [file join $runs inputs renamed tl_inv_1.gds]
}
case gds-top-cell "a GDS whose top cell is another cell fails" \
    [list --cells tl_inv_1 --gds [file join $runs inputs renamed] --report $empty] $fail \
    {"error: GDS * has top cells ?'tl_fill_1'?, expected ?tl_inv_1?"}

# Deck

case deck-exits "a deck that stops with an error fails" \
    [list --cells $pair --deck [file join $cases exits.drc]] $fail {"error: klayout exited with 1*"}

case deck-silent "a deck that writes no report fails" \
    [list --cells $pair --deck [file join $cases silent.drc]] $fail {"error: missing report *"}

tcltest::test corners-deck-nokit "a kit that is not there fails" -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /nonexistent/nokit
} -body {
    outcome deck-nokit [list --cells $pair] {"error: missing deck /nonexistent/nokit/*"}
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
} -result $fail

# Variant cells

# Copy built cells, with their LEF, into an input folder of a case
proc inputs {name cells} {
    set folder [file join $::runs inputs $name]
    file delete -force $folder
    file mkdir [file join $folder gds] [file join $folder lef]
    foreach cell $cells {
        file copy [file join $::builtGds $cell.gds] [file join $folder gds]
        file copy [file join $::root lef $cell.lef] [file join $folder lef]
    }
    return $folder
}

# Write a renamed copy of a built cell, edited by variant.py, with its LEF renamed to match
proc variant {folder name source edits} {
    set command [list $::python [file join $::cases variant.py] [file join $::builtGds $source.gds] \
        [file join $folder gds $name.gds] $name {*}$edits]
    foreach line [split [exec {*}$command 2>@1] \n] {
        puts "    $line"
    }
    writeFile [file join $folder lef $name.lef] \
        [string map [list $source $name] [readFile [file join $::root lef $source.lef]]]
}

# Run a case of variant cells
proc variantRun {name folder cells args} {
    set folders [list --gds [file join $folder gds] --lef [file join $folder lef]]
    return [judge $name --cells [join $cells ,] {*}$folders {*}$args]
}

# Windows

# Sum up the windows of a run on an empty report, with the representative of each named window
proc windowOutcome {name folder cells picks} {
    set lines [variantRun $name $folder $cells --report $::empty]
    set windows [windows $name]
    list [lsearch -inline -glob $lines "* windows, * distinct, * quads"] [lindex $lines end] \
        [lmap pick $picks {dict get $windows $pick}]
}

# Mark the upper windows of tl_fill_1 with an li box, centred so that N and FN keep one window
set windowCases [inputs windows {tl_fill_1}]
set mark {add 67/20 0.13,3.0,0.33,3.4}
variant $windowCases tl_mark_1 tl_fill_1 $mark
variant $windowCases tl_split_1 tl_fill_1 \
    {clear 94/20 0,2.38,0.46,4.08 add 94/20 0,2.38,0.46,3.5 add 94/20 0,3.5,0.46,4.08}
variant $windowCases tl_shift_1 tl_fill_1 {add 67/20 0.13,3.001,0.33,3.401}
variant $windowCases tl_far_1 tl_fill_1 [concat $mark {add 67/20 0.13,1.8,0.33,2.2}]
variant $windowCases tl_low_1 tl_fill_1 {add 67/20 0.13,1.5,0.33,1.7}
variant $windowCases tl_lowin_1 tl_fill_1 {add 67/20 0.13,1.499,0.33,1.7}

tcltest::test corners-window-split "a shape split in two gives the same windows" -body {
    windowOutcome window-split $windowCases {tl_fill_1 tl_split_1} \
        {{PHI lower-left tl_split_1 N} {PHI upper-right tl_split_1 S} {PHIB lower-left tl_split_1 FS}}
} -result {{32 windows, 8 distinct, 2 quads} {exit 0} {tl_fill_1/N tl_fill_1/FS tl_fill_1/FS}}

tcltest::test corners-window-offset "a shape 1 nm off gives another window" -body {
    windowOutcome window-offset $windowCases {tl_mark_1 tl_shift_1} \
        {{PHI lower-left tl_shift_1 N} {PHI lower-left tl_shift_1 FN} {PHI upper-left tl_shift_1 FS}}
} -result {{32 windows, 12 distinct, 17 quads} {exit 0} {tl_shift_1/N tl_shift_1/N tl_shift_1/FS}}

tcltest::test corners-window-offset-reversed "a shape 1 nm off gives another window, listed first" -body {
    windowOutcome window-offset-reversed $windowCases {tl_shift_1 tl_mark_1} \
        {{PHI lower-left tl_mark_1 N} {PHI lower-left tl_mark_1 FN} {PHI upper-left tl_mark_1 FS}}
} -result {{32 windows, 12 distinct, 17 quads} {exit 0} {tl_mark_1/N tl_mark_1/N tl_mark_1/FS}}

tcltest::test corners-window-outside "a shape outside every window is ignored" -body {
    windowOutcome window-outside $windowCases {tl_mark_1 tl_far_1} \
        {{PHI lower-left tl_far_1 N} {PHIB lower-left tl_far_1 S} {PHIB upper-right tl_far_1 N}}
} -result {{32 windows, 8 distinct, 2 quads} {exit 0} {tl_mark_1/N tl_mark_1/FS tl_mark_1/N}}

tcltest::test corners-window-edge "a shape 1.5 um from a corner is outside its window, 1.499 um inside" -body {
    windowOutcome window-edge $windowCases {tl_fill_1 tl_low_1 tl_lowin_1} \
        {{PHIB upper-right tl_low_1 N} {PHIB upper-right tl_lowin_1 N} {PHIB lower-left tl_lowin_1 S}}
} -result {{48 windows, 12 distinct, 17 quads} {exit 0} {tl_fill_1/N tl_lowin_1/N tl_lowin_1/FS}}

# Shapes past a cell's edge: nwell up to 0.23 um, any other layer up to 0.5 um
set overhangCases [inputs overhang {tl_fill_1}]
variant $overhangCases tl_well_1 tl_fill_1 {add 64/20 0.46,2.5,0.69,3.5}
variant $overhangCases tl_wellout_1 tl_fill_1 {add 64/20 0.46,2.5,0.70,3.5}
variant $overhangCases tl_li_1 tl_fill_1 {add 67/20 0.46,1.0,0.96,1.2}
variant $overhangCases tl_liout_1 tl_fill_1 {add 67/20 0.46,1.0,0.97,1.2}

case overhang-nwell "nwell 0.23 um past the cell's edge is covered by its windows" \
    [list --cells tl_fill_1,tl_well_1 --gds [file join $overhangCases gds] --lef [file join $overhangCases lef] \
        --report $empty] "corners: PASS, exit 0"

case overhang-nwell-out "nwell 0.24 um past the cell's edge fails" \
    [list --cells tl_fill_1,tl_wellout_1 --gds [file join $overhangCases gds] --lef [file join $overhangCases lef] \
        --report $empty] $fail {"error: tl_wellout_1: layer 64/20 reaches 0.240 um past the cell's edge, *"}

case overhang-other "li 0.5 um past the cell's edge is covered by its windows" \
    [list --cells tl_li_1,tl_fill_1 --gds [file join $overhangCases gds] --lef [file join $overhangCases lef] \
        --report $empty] "corners: PASS, exit 0"

case overhang-other-out "li 0.51 um past the cell's edge fails" \
    [list --cells tl_liout_1,tl_fill_1 --gds [file join $overhangCases gds] --lef [file join $overhangCases lef] \
        --report $empty] $fail {"error: tl_liout_1: layer 67/20 reaches 0.510 um past the cell's edge, *"}

# Built and planted cells

case built "every quad of the built row cells is clean" {} "corners: PASS, exit 0" \
    {"80 windows, 56 distinct, 5392 quads" "5392 quads checked, 0 markers, 0 quads failing" "deck time *"}

# Strip the implants from a copy of tl_fill_1
proc plant {} {
    set folder [file join $::runs planted gds]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::builtGds tl_inv_1.gds] $folder
    set command [list $::python [file join $::cases strip_layers.py] \
        [file join $::builtGds tl_fill_1.gds] [file join $folder tl_fill_1.gds] 93/44 94/20]
    foreach line [split [exec {*}$command 2>@1] \n] {
        puts "    $line"
    }
    return $folder
}

# Check the planted run's failing quads, which must hold both cells and fail the rail's implant
proc plantedOutcome {} {
    set lines [judge planted --cells $::pair --gds [plant]]
    set problems {}
    set failing {}
    foreach quad [failingQuads $lines] {
        set rail [dict get $quad rail]
        set cells [lmap place [dict get $quad places] {lindex [split [lindex $place 0] /] 0}]
        lappend failing [list $rail [lmap place [dict get $quad places] {lindex $place 0}]]
        if {"tl_fill_1" ni $cells || "tl_inv_1" ni $cells} {
            lappend problems "quad without both cells: [dict get $quad line]"
        }
        set implant [dict get {PHI psdm PHIB nsdm} $rail]
        foreach rule [dict get $quad rules] {
            if {![string match $implant.* $rule]} {
                lappend problems "rule $rule on the $rail rail: [dict get $quad line]"
            }
        }
    }

    # Expect inv meeting inv corner to corner, with fill in the other two places, to fail in every orientation
    foreach {rail lower upper} {PHI {N FN} {FS S} PHIB {FS S} {N FN}} {
        set fillLower tl_fill_1/[lindex $lower 0]
        set fillUpper tl_fill_1/[lindex $upper 0]
        foreach below $lower {
            foreach above $upper {
                foreach places [list [list tl_inv_1/$below $fillLower $fillUpper tl_inv_1/$above] \
                        [list $fillLower tl_inv_1/$below tl_inv_1/$above $fillUpper]] {
                    if {[list $rail $places] ni $failing} {
                        lappend problems "passed: $rail $places"
                    }
                }
            }
        }
    }
    return [list [lindex $lines end-1] [lindex $lines end] $problems]
}

tcltest::test corners-planted "tl_fill_1 without nsdm and psdm fails where it meets tl_inv_1, on each rail" -body {
    plantedOutcome
} -match glob -result {{corners: FAIL, * quads} {exit 1} {}}

# Strip nsdm from the lower-left corner of a copy of tl_inv_1, which changes that one window in each orientation
set biteCases [inputs bite {tl_inv_1 tl_fill_1}]
variant $biteCases tl_bite_1 tl_inv_1 {clear 93/44 0,0,0.2,0.2}

tcltest::test corners-one-corner "a copy that differs in one corner fails where it meets other cells" -body {
    set lines [variantRun bite $biteCases {tl_inv_1 tl_fill_1 tl_bite_1}]
    set windows [windows bite]
    set shared [llength [lsearch -all [lmap {key representative} $windows {
        expr {[lindex $key 2] eq "tl_bite_1" ? [string match tl_inv_1/* $representative] : "other"}
    }] 1]]

    # Expect every quad that places the copy to fail but one, whose four bites leave a legal 0.4 um square hole
    set placing [lsort -integer [lmap quad [quads bite] {
        set bites [llength [lsearch -all -glob [dict get $quad places] tl_bite_1/*]]
        if {$bites == 0 || $bites == 4} continue
        dict get $quad index
    }]]
    set failing [failingQuads $lines]
    set unnamed [lmap quad $failing {
        if {[string match *tl_bite_1/* [dict get $quad line]]} continue
        dict get $quad line
    }]
    list [lindex $lines end] $shared [llength $placing] \
        [expr {[lsort -integer [lmap quad $failing {dict get $quad index}]] eq $placing}] $unnamed
} -result {{exit 1} 12 174 1 {}}

# Put an li box 0.05 um inside the right edge of a copy of tl_fill_1, 0.21 um from its left edge
set nearCases [inputs near {tl_fill_1}]
variant $nearCases tl_near_1 tl_fill_1 {add 67/20 0.21,3.0,0.41,3.4}

tcltest::test corners-fn-neighbour "a box that fails only beside its mirror image is caught in mixed rows" -body {
    set lines [variantRun near $nearCases {tl_fill_1 tl_near_1}]
    set expected [lsort -integer [lmap quad [quads near] {
        lassign [dict get $quad places] a b c d
        set lower [expr {$a eq "tl_near_1/N" && $b eq "tl_near_1/FN"}]
        set upper [expr {$c eq "tl_near_1/FS" && $d eq "tl_near_1/S"}]
        if {!$lower && !$upper} continue
        dict get $quad index
    }]]
    set failing [failingQuads $lines]
    set rules [lsort -unique [concat {*}[lmap quad $failing {dict get $quad rules}]]]

    # Find any failing quad that the old pairing of N with FS rows, or of FN with S rows, could have placed
    set unmixed [lmap quad $failing {
        set paired 0
        foreach rows [dict get {PHI {{N FS} {FN S}} PHIB {{FS N} {S FN}}} [dict get $quad rail]] {
            set wanted [list [lindex $rows 0] [lindex $rows 0] [lindex $rows 1] [lindex $rows 1]]
            set found 1
            foreach place [dict get $quad places] orientation $wanted {
                if {[lsearch -glob $place */$orientation] < 0} {
                    set found 0
                }
            }
            set paired [expr {$paired || $found}]
        }
        if {!$paired} continue
        dict get $quad line
    }]
    list [lindex $lines end] [llength $expected] \
        [expr {[lsort -integer [lmap quad $failing {dict get $quad index}]] eq $expected}] $rules $unmixed
} -result {{exit 1} 17 1 li.3 {}}

# Scaling

# Rename three copies of each built cell, twelve cells with the built cells' windows
set twelveCells {}
set twelveCases [inputs twelve {}]
foreach cell {tl_inv_1 tl_nand2_1 tl_tap_1 tl_fill_1} {
    foreach copy {1 2 3} {
        variant $twelveCases ${cell}_copy$copy $cell {}
        lappend twelveCells ${cell}_copy$copy
    }
}

tcltest::test corners-twelve-cells "twelve renamed copies of four built cells run as many quads as those four cells" -body {
    set started [clock milliseconds]
    set lines [variantRun twelve $twelveCases $twelveCells]
    puts "    run time [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    list [lsearch -inline -glob $lines "* windows, * distinct, * quads"] [lindex $lines end-1] [lindex $lines end]
} -result {{192 windows, 48 distinct, 2592 quads} {corners: PASS} {exit 0}}

tcltest::cleanupTests
