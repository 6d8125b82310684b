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

# Files that run at once: TEST_JOBS, else one for each core
set jobs [expr {[info exists env(TEST_JOBS)] ? $env(TEST_JOBS) : [exec nproc]}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "TEST_JOBS is '$jobs', which is no count of files"
    puts "0 passed, 1 failed"
    exit 1
}

# Start one file in a process of its own, so that no file sees another's state, and keep its output until it
# ends, so that files that run at once print apart
proc start {file} {
    global argv running
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create name [file tail $file] output {} started [clock seconds]]
    fileevent $channel readable [list collect $channel]
}

# Read what a file printed; at its end, print it with its totals and count them
proc collect {channel} {
    global running passed skipped failed broken
    while {[gets $channel line] >= 0} {
        dict with running $channel {
            lappend output $line
        }
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set entry [dict get $running $channel]
    dict unset running $channel
    set name [dict get $entry name]
    puts "== $name ([expr {[clock seconds] - [dict get $entry started]}] s)"
    set totals {}
    foreach line [dict get $entry output] {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set totals [list $pass $skip $fail]
        }
    }

    # Count a broken file as failed
    if {![llength $totals]} {
        lappend broken "$name: no tcltest totals[expr {$status ? " ($message)" : ""}]"
    } else {
        lassign $totals pass skip fail
        incr passed $pass
        incr skipped $skip
        incr failed $fail
        if {$status && $fail == 0} {
            lappend broken "$name: exited with an error ($message)"
        }
    }
    set ::done 1
}

# Keep up to the job count of files running until every file has ended
set running {}
set waiting $files
while {[llength $waiting] || [dict size $running]} {
    while {[llength $waiting] && [dict size $running] < $jobs} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait done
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
