# Mapping tests

package require tcltest 2.5
tcltest::configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases mapping]
set liberty [file join $root lib tolas__tt_025C_1v80.lib]
set rtl [file join $cases add4.v]
set top add4
set models [lsort [glob -nocomplain [file join $root cells * *.v]]]

# ABC scripts for abc -liberty, where an empty script is Yosys's own default. Map with the classic mapper (map)
# in place of the default's last step, because &nf crashes ABC on a Liberty without a buffer cell.
set scripts [dict create \
    default "" \
    classic "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map"]

# Keep the scratch folder short and in /tmp, because ABC hangs on a long TMPDIR where TERM is unset.
# Yosys gets a TMPDIR of its own there, so that no other run shares its Liberty cache.
set scratch /tmp/tolas-mapping-[pid]
file delete -force $scratch
file mkdir [file join $scratch tmp]

# Yosys runs

# Run one Yosys script and return its exit status and log, printing the log if it fails
proc yosys {name lines} {
    set script [file join $::scratch $name.ys]
    set log [file join $::scratch $name.log]
    file delete $log
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    set command [list env TMPDIR=[file join $::scratch tmp] yosys -q -l $log -s $script]
    set status 0
    if {[catch {exec {*}$command </dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status "not run ([lindex $code end])"}
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }

    # Fall back on what Yosys printed where it left no log
    set text $output
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status ne "0"} {
        puts "  yosys $name: exit $status, log follows"
        foreach line [split [string trimright $text] \n] {
            puts "    $line"
        }
    }
    return [list $status $text]
}

# Return the first error line of a log, or the status where there is none
proc firstError {status text} {
    set line [lsearch -inline -glob [split $text \n] ERROR:*]
    return [expr {$line eq "" ? "yosys exit $status" : $line}]
}

# Mapping

# Return the number of instances of each cell type in a netlist, and the problems of its lines: a cell that is not
# a Tolas cell, or a constant
proc readNetlist {netlist} {
    set problems {}
    set counts [dict create]
    set channel [open $netlist r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp {^\s*(\S+)\s+\S+\s*\($} $line -> type]} {
            dict incr counts $type
            if {![string match tl_* $type]} {
                lappend problems "line $number: cell $type is not a Tolas cell"
            }
        }
        if {[regexp -nocase {\d+'s?[bodh]} $line]} {
            lappend problems "line $number: constant in '[string trim $line]'"
        }
    }
    close $channel
    return [list $counts $problems]
}

# Map the RTL onto a Liberty with a script of $scripts and return the problems of the netlist, none when it holds
# tl_ cells only
proc mapDesign {rtl liberty netlist {script classic}} {
    puts "  mapping [file tail $rtl] onto [file tail $liberty] with the $script script"
    file delete $netlist
    set abc "abc -liberty \"$liberty\""
    set steps [dict get $::scripts $script]
    if {$steps ne ""} {
        append abc " -script \"$steps\""
    }
    lassign [yosys map [list \
        "read_verilog \"$rtl\"" \
        "synth -top $::top" \
        $abc \
        "opt_clean" \
        "select -assert-min 1 t:tl_*" \
        "select -assert-none t:* t:tl_* %d" \
        "write_verilog -noattr \"$netlist\""]] status text
    if {$status ne "0"} {
        return [list [firstError $status $text]]
    }

    lassign [readNetlist $netlist] counts problems
    if {![dict size $counts]} {
        lappend problems "no cell in the netlist"
    }
    set summary {}
    dict for {type count} $counts {
        lappend summary "$count $type"
    }
    puts "  netlist [file tail $netlist]: [join [lsort -index 1 $summary] {, }]"
    foreach problem $problems {
        puts "  problem: $problem"
    }
    return $problems
}

# Map the adder onto the tt Liberty and return the problems of the netlist. The netlist must use tl_xor2_1, so
# that a proof covers the function of the XOR as well.
proc mapAdder {netlist {script classic}} {
    set problems [mapDesign $::rtl $::liberty $netlist $script]
    if {![llength $problems] && ![dict exists [lindex [readNetlist $netlist] 0] tl_xor2_1]} {
        lappend problems "no tl_xor2_1 in the netlist"
        puts "  problem: no tl_xor2_1 in the netlist"
    }
    return $problems
}

# Proof

# Prove a netlist equal to the RTL and return proved, disproved (a counterexample was found) or failed with
# the first error
proc prove {rtl netlist models} {
    puts "  proving [file tail $netlist] against [file tail $rtl]"
    set lines [list "read_verilog \"$rtl\"" "rename $::top gold"]
    foreach model $models {
        if {[file extension $model] eq ".lib"} {
            lappend lines "read_liberty \"$model\""
        } else {
            lappend lines "read_verilog \"$model\""
        }
    }
    lappend lines \
        "read_verilog \"$netlist\"" \
        "rename $::top gate" \
        "hierarchy -check" \
        "proc" \
        "miter -equiv -flatten -make_assert gold gate miter" \
        "hierarchy -top miter"

    # Stop on any cell that flattening left in place, such as a blackbox, since the proof would not see its
    # function
    lappend lines \
        "select -assert-none t:* t:\$* %d" \
        "select -assert-count 1 t:\$assert" \
        "sat -verify -prove-asserts -show-ports miter"
    lassign [yosys proof $lines] status text

    # Accept only the verdict lines of sat
    if {$status eq "0" && [string match "*SAT proof finished - no model found: SUCCESS!*" $text]} {
        set verdict proved
    } elseif {$status eq "1" && [string match "*SAT proof finished - model found: FAIL!*" $text]} {
        set verdict disproved
    } else {
        set verdict "failed ([firstError $status $text])"
    }
    puts "  proof of [file tail $netlist]: $verdict"
    return $verdict
}

# Mapped adder

# Give the outcome a listed miss expects: a row of signoff/pending whose key is the test's own
proc listed {key} {
    set channel [open [file join $::root signoff pending] r]
    set text [read $channel]
    close $channel
    return [expr {[lsearch -regexp [split $text \n] "^[string map {: \\:} $key]\\s"] >= 0}]
}

# Report a result as a listed miss when signoff/pending holds its row, so that a row stays true
proc missOr {key result good} {
    if {![listed $key]} {
        return $result
    }
    if {$result ne $good} {
        puts "  listed miss $key: $result"
        return "listed miss"
    }
    puts "  stale row: $key is listed in signoff/pending, but the check passes"
    return $result
}

tcltest::test mapping-netlist "the adder maps onto tl_ cells of the tt Liberty, tl_xor2_1 among them, with no constant" -body {
    mapAdder [file join $scratch add4_mapped.v]
} -result {}

tcltest::test mapping-proof "the adder mapped onto the tt Liberty is proved equal to its RTL" -body {
    set netlist [file join $scratch add4_proved.v]
    set problems [mapAdder $netlist]
    if {[llength $problems]} {
        return "not mapped: [join $problems {; }]"
    }
    prove $rtl $netlist $models
} -result proved

tcltest::test mapping-default-script "the adder maps onto the tt Liberty with the default script of abc -liberty" -body {
    set problems [mapAdder [file join $scratch add4_default.v] default]
    missOr brief:mapping:default_script [join $problems {; }] {}
} -result [expr {[listed brief:mapping:default_script] ? "listed miss" : ""}]

# Committed netlists

# Apply the deliberate test bug of a patch to a copy of a case file, or of a file given by its full path
proc plantBug {file patch} {
    set folder [file join $::scratch planted]
    file delete -force $folder
    file mkdir $folder
    file copy [expr {[file pathtype $file] eq "relative" ? [file join $::cases $file] : $file}] $folder
    exec patch --quiet -p1 -d $folder -i [file join $::cases $patch]
    return [file join $folder [file tail $file]]
}

# Return the banner that write_verilog puts first in a netlist, and the lines below it
proc belowBanner {netlist} {
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set banner [lsearch -regexp $lines {^/\* Generated by Yosys }]
    if {$banner < 0} {
        error "no Yosys banner in [file tail $netlist]"
    }
    return [list [lindex $lines $banner] [lrange $lines $banner+1 end]]
}

# Compare a committed netlist with one written now, below their banners because a banner names the Yosys build,
# and return current or the first line that differs
proc compareNetlists {committed written} {
    lassign [belowBanner $committed] committedBanner committedLines
    lassign [belowBanner $written] writtenBanner writtenLines
    puts "  comparing [file tail $committed] with [file tail $written] below their banners"
    if {$committedBanner ne $writtenBanner} {
        puts "  banners differ: '$committedBanner' and '$writtenBanner'"
    }
    set number 0
    foreach old $committedLines new $writtenLines {
        incr number
        if {$old ne $new} {
            return "stale at line $number below the banner: '[string trim $old]' where the mapping writes\
                '[string trim $new]'"
        }
    }
    return current
}

tcltest::test mapping-mapped-current "the committed mapped netlist is what the mapping writes today" -body {
    set netlist [file join $scratch add4_current.v]
    set problems [mapAdder $netlist]
    if {[llength $problems]} {
        return "not mapped: [join $problems {; }]"
    }
    compareNetlists [file join $cases add4_mapped.v] $netlist
} -result current

tcltest::test mapping-mapped-command "the first line of the committed mapped netlist names the script the mapping uses" -body {
    set channel [open [file join $cases add4_mapped.v] r]
    gets $channel first
    close $channel
    string first "abc -liberty lib/tolas__tt_025C_1v80.lib -script \"[dict get $scripts classic]\"" $first
} -match regexp -result {^[0-9]+$}

tcltest::test mapping-mapped-stale "a committed mapped netlist that differs from what the mapping writes is stale" -body {
    set netlist [file join $scratch add4_current.v]
    set problems [mapAdder $netlist]
    if {[llength $problems]} {
        return "not mapped: [join $problems {; }]"
    }
    compareNetlists [plantBug add4_mapped.v add4_xor_bug.patch] $netlist
} -result {stale at line 120 below the banner: '.B(_09_),' where the mapping writes '.B(_06_),'}

tcltest::test mapping-mapped-no-banner "comparing with a committed netlist that has no Yosys banner fails" -body {
    compareNetlists [file join $cases add4_nand.v] [file join $cases add4_mapped.v]
} -returnCodes error -result {no Yosys banner in add4_nand.v}

tcltest::test mapping-nand-proof "the committed NAND netlist of the adder is proved equal to its RTL" -body {
    prove $rtl [file join $cases add4_nand.v] $models
} -result proved

tcltest::test mapping-mapped-proof "the committed mapped netlist of the adder is proved equal to its RTL" -body {
    prove $rtl [file join $cases add4_mapped.v] $models
} -result proved

tcltest::test mapping-liberty-proof "the committed mapped netlist is proved equal to its RTL with the cells' Liberty functions" -body {
    prove $rtl [file join $cases add4_mapped.v] [list $liberty]
} -result proved

tcltest::test mapping-liberty-function-bug "a Liberty that gives tl_xor2_1 an OR function is disproved on the mapped netlist" -body {
    prove $rtl [file join $cases add4_mapped.v] [list [plantBug $liberty xor_function_bug.patch]]
} -result disproved

tcltest::test mapping-bug "a NAND netlist with one input moved to the next bit is disproved" -body {
    prove $rtl [plantBug add4_nand.v add4_nand_bug.patch] $models
} -result disproved

tcltest::test mapping-xor-bug "a mapped netlist with one XOR input moved to the next carry is disproved" -body {
    prove $rtl [plantBug add4_mapped.v add4_xor_bug.patch] $models
} -result disproved

tcltest::test mapping-constant "a mapped netlist with a constant on a pin fails the netlist check" -body {
    lindex [readNetlist [plantBug add4_mapped.v add4_constant_bug.patch]] 1
} -result {{line 57: constant in '.B(1'b1),'}}

# Models

tcltest::test mapping-blackbox "a proof whose tl_nand2_1 is a blackbox fails" -body {
    set partial [lsearch -all -inline -not -glob $models */tl_nand2_1.v]
    prove $rtl [file join $cases add4_nand.v] [linsert $partial end [file join $cases tl_nand2_1_blackbox.v]]
} -match glob -result {failed (ERROR: Assertion failed: selection is not empty: t:\* t:$\* %d)}

tcltest::test mapping-missing-model "a proof without the tl_nand2_1 model fails" -body {
    prove $rtl [file join $cases add4_nand.v] [lsearch -all -inline -not -glob $models */tl_nand2_1.v]
} -match glob -result {failed (ERROR: Module `\\tl_nand2_1' referenced in module `\\gate' * is not part of the design.)}

# Missing files

tcltest::test mapping-missing-liberty "mapping onto a missing Liberty fails" -body {
    set netlist [file join $scratch no_liberty.v]
    set problems [mapDesign $rtl [file join $cases no_such_library.lib] $netlist]
    list $problems [file exists $netlist]
} -match glob -result {{{ERROR: *no_such_library.lib*}} 0}

tcltest::test mapping-garbled-liberty "mapping onto a tt Liberty cut in the middle of tl_xor2_1 fails" -body {
    set channel [open $liberty r]
    set lines [split [read $channel] \n]
    close $channel
    set cell [lsearch -exact $lines "    cell (tl_xor2_1) \{"]
    set cut [lsearch -start $cell -regexp $lines {^\s*function : }]
    if {$cell < 0 || $cut < 0} {
        error "no function of tl_xor2_1 in [file tail $liberty]"
    }
    set garbled [file join $scratch garbled.lib]
    set channel [open $garbled w]
    puts $channel [join [lrange $lines 0 $cut] \n]
    close $channel
    puts "  cut [file tail $liberty] after line [expr {$cut + 1}] of [llength $lines]"

    set netlist [file join $scratch garbled.v]
    set problems [mapDesign $rtl $garbled $netlist]
    list $problems [file exists $netlist]
} -match glob -result {{{ERROR: ABC failed with status *}} 0}

tcltest::test mapping-missing-rtl "mapping a missing RTL file fails" -body {
    set netlist [file join $scratch no_rtl.v]
    set problems [mapDesign [file join $cases no_such_adder.v] $liberty $netlist]
    list $problems [file exists $netlist]
} -match glob -result {{{ERROR: *no_such_adder.v*}} 0}

tcltest::test mapping-missing-netlist "a proof of a missing netlist fails" -body {
    prove $rtl [file join $cases no_such_netlist.v] $models
} -match glob -result {failed (ERROR: File `*no_such_netlist.v* not found *)}

tcltest::test mapping-proof-missing-rtl "a proof against a missing RTL file fails" -body {
    prove [file join $cases no_such_adder.v] [file join $cases add4_nand.v] $models
} -match glob -result {failed (ERROR: File `*no_such_adder.v* not found *)}

file delete -force $scratch
tcltest::cleanupTests
