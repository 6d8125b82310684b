# Derate bound bench tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches bound.tcl]
source $script
set cases [file join $root tests cases bound]
set scratch [makeDirectory bound-scratch]

# Deck helpers

# Give the lines of the deck's control block
proc controlLines {} {
    set lines [split [bound::deck] \n]
    return [lrange $lines [lsearch -exact $lines .control] end]
}

# List the labels of the trains in the order the deck runs them, and the cases of each
proc trainCases {} {
    set runs {}
    dict for {name entry} $bound::cases {
        dict for {label spacing} [lindex $entry 2] {
            dict lappend runs $label $name
        }
    }
    return $runs
}

# Log helpers

# Write the records of one case's train as chain::trainMeasures echoes them, counting on from the case's
# records so far. A train in swallowed (NAME -> LABEL -> FIRST -> node) crosses three times from that node on,
# and its stages from there and its paths say passed=0. A stage takes 0.1 ns plus 10 ps a position and 1 ps an
# edge.
proc trainRecords {name first label swallowed countersVar} {
    upvar 1 $countersVar counters
    lassign [bound::chain $name] chain
    set count [llength [dict get $chain fanouts]]
    set senses [dict get $chain senses]
    set lost [expr {[dict exists $swallowed $name $label $first] ? [dict get $swallowed $name $label $first] \
        : $count + 1}]
    set text ""
    for {set node 0} {$node <= $count} {incr node} {
        append text "== count [nextRecord counters $name count] train=$label first=$first node=$node\
            crossings=[expr {$node < $lost ? 5 : 3}]\n"
    }
    set edge $first
    for {set index 1} {$index <= 5} {incr index} {
        set total 0.0
        for {set position 1} {$position <= $count} {incr position} {
            set delay [stageDelay $position $index]
            set total [expr {$total + $delay}]
            set passed [expr {$position < $lost}]
            append text "== stage [nextRecord counters $name stage] run=$label/$index\
                edge=[chain::stageEdge $edge $position $senses] position=$position passed=$passed\
                delay=[expr {$passed ? [format %.6e $delay] : 0}]\n"
        }
        set passed [expr {$lost > $count}]
        append text "== path [nextRecord counters $name path] run=$label/$index edge=$edge passed=$passed\
            delay=[expr {$passed ? [format %.6e $total] : 0}]\n"
        set edge [chain::flip $edge]
    }
    return $text
}

# Count one more record of a kind in a case and give its number
proc nextRecord {countersVar name kind} {
    upvar 1 $countersVar counters
    dict incr counters $name.$kind
    return [dict get $counters $name.$kind]
}

# Give the delay in seconds that the hand-made log gives a stage at a position on an edge of its train
proc stageDelay {position index} {
    return [expr {1e-10 * (1 + 0.1 * $position + 0.01 * $index)}]
}

# Write a bench log in the deck's order, each transient's cases after a section record of their own, into a
# signoff folder as run.log
proc runLog {name {swallowed {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set counters {}
    set text "\nCircuit: * Derate bound bench, written by benches/gen.tcl: edit the writer, not this deck\n"
    foreach first {rise fall} {
        dict for {label names} [trainCases] {
            append text "\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
            foreach name $names {
                append text "== section 1 case=$name\n"
                append text [trainRecords $name $first $label $swallowed counters]
            }
        }
    }
    append text "ngspice-45 done\n"
    char::writeText [file join $folder run.log] $text
    return $folder
}

# Run the script as signoff does, with the given environment variables set and SIGNOFF_DIR and SIGNOFF_CORNER
# left out unless given; return the exit code, standard output and standard error
proc runScript {variables} {
    set saved {}
    foreach variable {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
            unset ::env($variable)
        }
    }
    dict for {variable value} $variables {
        set ::env($variable) $value
    }
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec tclsh $::script >$output 2>$errors}]
    foreach variable [dict keys $variables] {
        unset ::env($variable)
    }
    dict for {variable value} $saved {
        set ::env($variable) $value
    }
    return [list $code [string trim [char::readText $output "standard output"]] \
        [string trim [char::readText $errors "standard error"]]]
}

# Read the late-derated delay of a stage from an OpenSTA report of chain::staScript: the max path from the
# input's edge, the delay on the line of the stage's output pin
proc reportDelay {report edge pin} {
    set sign [expr {$edge eq "rise" ? "\\^" : "v"}]
    foreach part [lrange [split [string map [list Startpoint: \x01] $report] \x01] 1 end] {
        if {[string first "Path Type: max" $part] < 0
                || ![regexp -line "^\\s*\\S+\\s+\\S+\\s+$sign\\s+input external delay$" $part]} {
            continue
        }
        if {![regexp -line "^\\s*(\\S+)\\s+\\S+\\s+\[v^\]\\s+$pin \\(" $part -> delay]} {
            error "no line of $pin on the max $edge path"
        }
        return $delay
    }
    error "no max path from the input's $edge"
}

# Deck
puts "bound: deck"

test bound-deck-committed {benches/bound.sp is the deck the writer gives} -body {
    expr {[bound::deck] eq [char::readText [file join $root benches bound.sp] deck] ? "agree" : "differ"}
} -result agree

test bound-deck-sources {every case has a source of its own on its input net, held at the low level of its input pin} -body {
    regexp -all -line -inline {^v\S+_in .*$} [bound::deck]
} -result {{vinv_1_fanout1_in inv_1_fanout1_in 0 pwl(0 0.6 1 0.6)} {vnand2_1_fanout1_in nand2_1_fanout1_in 0 pwl(0 0.6 1 0.6)}\
    {vnand2_1_xor_in nand2_1_xor_in 0 pwl(0 0.6 1 0.6)} {vnand2_1_xor_b1_in nand2_1_xor_b1_in 0 pwl(0 0.6 1 0.6)}}

test bound-deck-instances {every instance and chain net carries its case's prefix, and each case has its stages and loads} -body {
    set counts {}
    set strays {}
    foreach line [regexp -all -line -inline {^x\S+ .*$} [bound::deck]] {
        set words [split $line]
        set case ""
        foreach name [dict keys $bound::cases] {
            if {[string match x${name}_s* [lindex $words 0]] || [string match x${name}_l* [lindex $words 0]]} {
                set case $name
            }
        }
        if {$case eq ""} {
            lappend strays $line
            continue
        }
        dict incr counts $case
        foreach net [lrange $words 1 end-1] {
            if {![string match ${case}_* $net] && $net ni {phi phib vgnd low_b}} {
                lappend strays $line
            }
        }
    }
    list $counts $strays
} -result {{inv_1_fanout1 7 nand2_1_fanout1 7 nand2_1_xor 13 nand2_1_xor_b1 13} {}}

test bound-deck-stages {the mixed case's stages are its own cells, each side input at its state} -body {
    regexp -all -line -inline {^xnand2_1_xor_s\d .*$} [bound::deck]
} -result {{xnand2_1_xor_s1 nand2_1_xor_in nand2_1_xor_n1 phi phib vgnd tl_inv_1}\
    {xnand2_1_xor_s2 nand2_1_xor_n1 phi nand2_1_xor_n2 phi phib vgnd tl_nand2_1}\
    {xnand2_1_xor_s3 nand2_1_xor_n2 low_b nand2_1_xor_n3 phi phib vgnd tl_xor2_1}\
    {xnand2_1_xor_s4 nand2_1_xor_n3 nand2_1_xor_n4 phi phib vgnd tl_inv_1}\
    {xnand2_1_xor_s5 phi nand2_1_xor_n4 nand2_1_xor_n5 phi phib vgnd tl_xor2_1}\
    {xnand2_1_xor_s6 phi nand2_1_xor_n5 nand2_1_xor_out phi phib vgnd tl_nand2_1}}

test bound-deck-sections {each transient gives every case of its train one section record, before that case's measures} -body {
    set sections {}
    set strays {}
    set case ""
    set transient 0
    foreach line [controlLines] {
        if {[string match "tran *" $line]} {
            incr transient
            set case ""
        } elseif {[regexp {^echo "== section 1 case=(\S+)"$} $line -> case]} {
            dict lappend sections $transient $case
        } elseif {[regexp {^(meas|let) } $line]} {
            foreach node [regexp -all -inline {v\(\w+\)} $line] {
                if {$case eq "" || ![string match "v(${case}_*" $node]} {
                    lappend strays "$transient $case: $line"
                }
            }
        }
    }
    list $sections [lsort -unique $strays]
} -result {{1 {inv_1_fanout1 nand2_1_fanout1} 2 {nand2_1_xor nand2_1_xor_b1} 3 {inv_1_fanout1 nand2_1_fanout1}\
    4 {nand2_1_xor nand2_1_xor_b1}} {}}

test bound-deck-moves {in each transient only the sources of its train's cases move, and they are back low after it} -body {
    set waves {}
    foreach name [dict keys $bound::cases] {
        dict set waves $name low
    }
    set moving {}
    foreach line [controlLines] {
        if {[regexp {^alter @v(\S+)_in\[pwl\] = \[ (.*) \]$} $line -> name points]} {
            if {$points eq "0 0.6 1 0.6"} {
                dict set waves $name low
            } else {
                lassign $points - first - - - - second
                dict set waves $name [list $first [format %gns [expr {round(($second - 1e-10) * 1e10) / 10.0}]]]
            }
        } elseif {[string match "tran *" $line]} {
            lappend moving [dict filter $waves value {[0-9]*}]
        }
    }
    list $moving [lsort -unique [dict values $waves]]
} -result {{{inv_1_fanout1 {0.6 1ns} nand2_1_fanout1 {0.6 1ns}} {nand2_1_xor {0.6 10ns} nand2_1_xor_b1 {0.6 10ns}}\
    {inv_1_fanout1 {1.8 1ns} nand2_1_fanout1 {1.8 1ns}} {nand2_1_xor {1.8 10ns} nand2_1_xor_b1 {1.8 10ns}}} low}

test bound-chain-unknown {a case that the bench does not hold fails} -body {
    bound::chain nor2_1_fanout1
} -returnCodes error -result "no case nor2_1_fanout1"

# Sections. tests/cases/bound/sections.log is written by hand in the shape of an ngspice log: a record of each
# case, tl_inv_1's in two sections, one section record after a progress line's bare carriage returns and one
# between blanks.
puts "bound: sections"

test bound-sections-split {the log splits at its section records, a case's sections joined in order} -body {
    set parts [bound::sections [file join $cases sections.log]]
    dict map {name text} $parts {split [string trimright $text \n] \n}
} -result {inv_1_fanout1 {{== count 1 train=1ns first=rise node=0 crossings=5} {== count 8 train=1ns first=fall node=0 crossings=5} {ngspice-45 done}}\
    nand2_1_fanout1 {{== count 1 train=1ns first=rise node=0 crossings=5} {Doing analysis at TEMP = 25.000000 and TNOM = 27.000000} {} {Using KLU as Direct Linear Solver}}\
    nand2_1_xor {{== count 1 train=10ns first=rise node=0 crossings=5}}\
    nand2_1_xor_b1 {{== count 1 train=10ns first=rise node=0 crossings=5}}}

test bound-sections-missing {a log with no section of one case fails} -body {
    set text [char::readText [file join $cases sections.log] log lf]
    set path [file join $scratch missing.log]
    char::writeText $path [string map {"  == section 1 case=nand2_1_xor_b1  \n" ""} $text]
    bound::sections $path
} -returnCodes error -match glob -result "*missing.log: no section of case nand2_1_xor_b1"

test bound-sections-unknown {a section of a case that the bench does not hold fails} -body {
    set text [char::readText [file join $cases sections.log] log lf]
    set path [file join $scratch unknown.log]
    char::writeText $path [string map {"case=nand2_1_fanout1" "case=nor2_1_fanout1"} $text]
    bound::sections $path
} -returnCodes error -match glob -result "*unknown.log: section of unknown case nor2_1_fanout1"

test bound-sections-none {a log of no section record fails on the first case} -body {
    set path [file join $scratch none.log]
    char::writeText $path "\nCircuit: * Derate bound bench\nngspice-45 done\n"
    bound::sections $path
} -returnCodes error -match glob -result "*none.log: no section of case inv_1_fanout1"

# Judge: OpenSTA times each case with lib/'s tt Liberty and derates
puts "bound: judge"

test bound-judge-figures {the script prints one figure for every stage of every run of each case, and writes each section} -body {
    set folder [runLog figures]
    lassign [runScript [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt]] code output errors
    set figures {}
    foreach {- name} [regexp -all -line -inline {^(\w+)_late = \d+\.\d{4}$} $output] {
        dict incr figures $name
    }
    set written [lmap name [dict keys $bound::cases] {
        string equal [char::readText [file join $folder bound $name ngspice.log] section] \
            [dict get [bound::sections [file join $folder run.log]] $name]
    }]
    list $code $errors $figures $written
} -result {0 {} {inv_1_fanout1 60 nand2_1_fanout1 60 nand2_1_xor 60 nand2_1_xor_b1 60} {1 1 1 1}}

test bound-judge-ratio {a figure is ngspice's delay over OpenSTA's late-derated delay of the stage in the same report} -body {
    set folder [runLog ratio]
    lassign [runScript [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt]] code output
    set lines [split $output \n]
    set at [lsearch -glob $lines "bound: tt nand2_1_xor input rise run 10ns/2 stage 3 (tl_xor2_1): *"]
    regexp {^nand2_1_xor_late = (\S+)$} [lindex $lines $at+1] -> printed
    set report [char::readText [file join $folder bound nand2_1_xor sta.log] "OpenSTA report"]
    set late [reportDelay $report rise s3/X]
    set hand [expr {[stageDelay 3 2] * 1e9 / $late}]
    puts [format "  nand2_1_xor rise 10ns/2 stage 3: ngspice %.4f ns, late-derated %s ns, ratio %.6f, printed %s" \
        [expr {[stageDelay 3 2] * 1e9}] $late $hand $printed]
    list $code [expr {abs($printed - $hand) < 1e-4}]
} -result {0 1}

test bound-judge-swallowed {a case whose train swallowed at its last stage from one edge fails} -body {
    bound::judge [runLog swallowed {nand2_1_xor_b1 {10ns {fall 6}}}] tt
} -output * -match glob -returnCodes error \
    -result "tt nand2_1_xor_b1: the 10ns train from fall swallowed at stage 6, so its stages have no delay to bound"

test bound-judge-garbled {a section with a delay that is no number fails} -body {
    set folder [runLog garbled]
    set text [char::readText [file join $folder run.log] log lf]
    char::writeText [file join $folder run.log] [regsub {(== stage 3 run=1ns/1 \S+ \S+ passed=1) delay=\S+} $text \
        {\1 delay=nan.}]
    bound::judge $folder tt
} -returnCodes error -match glob -result "*inv_1_fanout1*ngspice.log line 10: stage 3: delay is 'nan.', which is no number"

test bound-judge-error-ahead {an ngspice error in the first transient, ahead of the first section record, fails} -body {
    set folder [runLog errorahead]
    set text [char::readText [file join $folder run.log] log lf]
    set at [string first "== section" $text]
    char::writeText [file join $folder run.log] [string range $text 0 $at-1][join {
        "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1.25e-22: trouble with node \"inv_1_fanout1_n3\""
        "tran simulation(s) aborted" ""} \n][string range $text $at end]
    bound::judge $folder tt
} -output * -match glob -returnCodes error -result "*Timestep too small*"

test bound-judge-no-log {a signoff folder without run.log fails} -body {
    set folder [file join $scratch nolog]
    file mkdir $folder
    bound::judge $folder tt
} -returnCodes error -match glob -result "no bench output *nolog/run.log"

# Command line
puts "bound: command line"

test bound-script-no-dir {the script without SIGNOFF_DIR fails} -body {
    runScript {SIGNOFF_CORNER tt}
} -result {1 {} {bound: SIGNOFF_DIR is not set: signoff runs this script after the bound bench}}

test bound-script-no-corner {the script without SIGNOFF_CORNER fails} -body {
    runScript [list SIGNOFF_DIR [runLog nocorner]]
} -result {1 {} {bound: SIGNOFF_CORNER is not set: signoff runs this script after the bound bench}}

test bound-script-unknown-corner {the script at a corner that the library does not have fails} -body {
    lassign [runScript [list SIGNOFF_DIR [runLog unknowncorner] SIGNOFF_CORNER ff]] code output errors
    list $code $output [string match "bound: *ff*" $errors]
} -result {1 {} 1}

removeDirectory bound-scratch
cleanupTests
