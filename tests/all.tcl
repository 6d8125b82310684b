# Test runner

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
set passed 0
set failed 0
set skipped 0
set broken {}

if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

# Run each file in a process of its own, so that no file sees another's state.
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    set totals {}
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set totals [list $pass $skip $fail]
        }
    }
    set status [catch {close $channel} message]

    # Count a broken file as failed
    if {![llength $totals]} {
        lappend broken "$name: no tcltest totals[expr {$status ? " ($message)" : ""}]"
        continue
    }
    lassign $totals pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {$status && $fail == 0} {
        lappend broken "$name: exited with an error ($message)"
    }
}

foreach line $broken {
    puts "broken $line"
}
incr failed [llength $broken]
set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
