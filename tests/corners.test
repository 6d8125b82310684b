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

# Read the quad table of a run
proc quads {name} {
    set table {}
    foreach line [split [readFile [file join $::runs $name quads.txt]] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        lassign $line index rail below above a b c d left bottom right top
        lappend table [dict create index $index rail $rail below $below above $above \
            cells [list $a $b $c $d] box [list $left $bottom $right $top]]
    }
    return $table
}

proc findQuad {table rail below cells} {
    foreach quad $table {
        if {[dict get $quad rail] eq $rail && [dict get $quad below] eq $below
                && [dict get $quad cells] eq $cells} {
            return $quad
        }
    }
    error "no quad $rail $below $cells"
}

# Write a report of one marker from the template
proc markerReport {name rule cell value} {
    set text [string map [list @RULE@ $rule @CELL@ $cell @VALUE@ $value] \
        [readFile [file join $::cases marker.lyrdb]]]
    return [writeFile [file join $::runs reports $name.lyrdb] $text]
}

# Lay out the pair once, on an empty report, for the quad table
file delete -force $runs
set layout [outcome layout [list --cells $pair --report [file join $cases empty.lyrdb]] {}]
if {$layout ne "corners: PASS, exit 0"} {
    puts "layout run: $layout"
}
set table [quads layout]

# Layout

tcltest::test corners-layout-count "two cells give 64 quads, on two rails and two flips" -body {
    list [llength $table] [lsort -unique [lmap quad $table {
        list [dict get $quad rail] [dict get $quad below] [dict get $quad above]
    }]]
} -result {64 {{PHI FN S} {PHI N FS} {PHIB FS N} {PHIB S FN}}}

# Check each side's width, with the wide cell in either row
proc quadWidth {cells} {
    lassign [dict get [findQuad $::table PHI N $cells] box] left bottom right top
    return [format %.2f [expr {$right - $left}]]
}

tcltest::test corners-layout-left-below "a wide cell below left sets the left side" -body {
    quadWidth {tl_inv_1 tl_fill_1 tl_fill_1 tl_fill_1}
} -result 3.22

tcltest::test corners-layout-left-above "a wide cell above left sets the left side" -body {
    quadWidth {tl_fill_1 tl_fill_1 tl_inv_1 tl_fill_1}
} -result 3.22

tcltest::test corners-layout-right-below "a wide cell below right sets the right side" -body {
    quadWidth {tl_fill_1 tl_inv_1 tl_fill_1 tl_fill_1}
} -result 3.22

tcltest::test corners-layout-right-above "a wide cell above right sets the right side" -body {
    quadWidth {tl_fill_1 tl_fill_1 tl_fill_1 tl_inv_1}
} -result 3.22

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

set checker [findQuad $table PHI N {tl_inv_1 tl_fill_1 tl_fill_1 tl_inv_1}]
lassign [dict get $checker box] left bottom right top
set junctionX [expr {$left + 2.76}]
set junctionY [expr {$bottom + 4.08}]
set checkerLine "quad [dict get $checker index]: PHI rail, below N tl_inv_1 + tl_fill_1, above FS tl_fill_1 + tl_inv_1: psdm.1 x1"

proc reportCase {name description rule cell value verdict {reads {}}} {
    set report [markerReport $name $rule $cell $value]
    case $name $description [list --cells $::pair --report $report] $verdict $reads
}

case report-empty "a report without markers passes" \
    [list --cells $pair --report [file join $cases empty.lyrdb]] "corners: PASS, exit 0" \
    {"64 quads checked, 0 markers, 0 quads failing"}

reportCase report-edge-pair "an edge-pair marker at a junction fails its quad" psdm.1 corners \
    [format "edge-pair: (%.2f,%.2f;%.2f,%.2f)|(%.2f,%.2f;%.2f,%.2f)" \
        $junctionX [expr {$junctionY - 0.38}] $junctionX $junctionY \
        $junctionX [expr {$junctionY + 0.38}] $junctionX $junctionY] \
    "corners: FAIL, 1 quads, exit 1" [list $checkerLine "64 quads checked, 1 markers, 1 quads failing"]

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

# Built and planted cells

case built "every quad of the built row cells is clean" {} "corners: PASS, exit 0" \
    {"1024 quads checked, 0 markers, 0 quads failing" "deck time *"}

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
    foreach line $lines {
        if {![regexp {^quad \d+: (\S+) rail, below (\S+) (\S+) \+ (\S+), above \S+ (\S+) \+ (\S+): (.*)$} \
                $line -> rail below a b c d rules]} continue
        set cells [list $a $b $c $d]
        lappend failing [list $rail $below $cells]
        if {"tl_fill_1" ni $cells || "tl_inv_1" ni $cells} {
            lappend problems "quad without both cells: $line"
        }
        set implant [dict get {PHI psdm PHIB nsdm} $rail]
        foreach rule [regexp -all -inline {[a-z0-9.]+(?= x\d+)} $rules] {
            if {![string match $implant.* $rule]} {
                lappend problems "rule $rule on the $rail rail: $line"
            }
        }
    }

    # Expect inv meeting inv corner to corner, with fill in the other two places, to fail on every rail and flip
    foreach {rail below} {PHI N PHI FN PHIB FS PHIB S} {
        foreach cells {{tl_inv_1 tl_fill_1 tl_fill_1 tl_inv_1} {tl_fill_1 tl_inv_1 tl_inv_1 tl_fill_1}} {
            if {[list $rail $below $cells] ni $failing} {
                lappend problems "passed: $rail $below $cells"
            }
        }
    }
    return [list [lindex $lines end-1] [lindex $lines end] $problems]
}

tcltest::test corners-planted "tl_fill_1 without nsdm and psdm fails where it meets tl_inv_1" -body {
    plantedOutcome
} -match glob -result {{corners: FAIL, * quads} {exit 1} {}}

tcltest::cleanupTests
