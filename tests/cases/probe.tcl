# Sizing probe runner

namespace eval probe {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable temperature {tt 25 ss 100}

    # Devices whose widths the sweep lists set: pull-up, pull-down and D2
    variable devices {
        tl_inv_1 {xpu xpd xd2}
        tl_nand2_1 {xpa xna xd2}
    }

    # Extracted netlists that each probe deck includes besides its cell's
    variable loads {
        tl_inv_1 {}
        tl_nand2_1 {tl_inv_1}
    }
}
source [file join $probe::root char decks.tcl]

# Read the figures that the deck prints, one dictionary per swept point
proc probe::rows {path} {
    set text [char::readText $path "ngspice output"]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*could not find*" $line]} {
            error "ngspice: $line"
        }
        if {![string match "row *" $line]} {
            continue
        }
        set fields {}
        foreach pair [lrange $line 1 end] {
            if {![regexp {^([A-Za-z_0-9]+)=(.*)$} $pair -> name value] || ![string is double -strict $value]} {
                error "unparsed figure '$pair'"
            }
            dict set fields $name $value
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "no figures in $path"
    }
    return $rows
}

# Read the drawn widths of pull-up, pull-down and D2 from the cell's schematic
proc probe::drawnWidths {cell path} {
    variable devices
    set text [char::readText $path schematic]
    set widths {}
    foreach device [dict get $devices $cell] {
        if {![regexp -line -nocase "^$device\\s.*\\sw=(\\S+)" $text -> width]
                || ![string is double -strict $width]} {
            error "no width of $device in $path"
        }
        lappend widths $width
    }
    return $widths
}

# Print rows as a Markdown table
proc probe::table {rows} {
    puts "| [join [dict keys [lindex $rows 0]] { | }] |"
    puts "|[string repeat ---| [dict size [lindex $rows 0]]]"
    foreach fields $rows {
        set values {}
        dict for {name value} $fields {
            lappend values [format %.4g $value]
        }
        puts "| [join $values { | }] |"
    }
}

# Write the run folder and run ngspice in it; return the output file
proc probe::run {cell mode corner wpList wnList wdList tmax netlist} {
    variable root
    variable temperature
    variable loads

    set runName $mode-$corner
    if {$wpList eq ""} {
        lassign [drawnWidths $cell [file join $root cells $cell $cell.spice]] wpList wnList wdList
    } else {
        append runName -sweep
    }
    set runDir [file join $root build probe $cell $runName-$tmax]
    file delete -force $runDir
    file mkdir $runDir
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # Take the extracted netlist that signoff characterises
    if {$mode eq "extracted"} {
        if {![file exists $netlist]} {
            error "no $netlist: run 'signoff extract signoff/tolas.toml $cell' first"
        }
        file copy $netlist [file join $runDir $cell.spice]
        foreach load [dict get $loads $cell] {
            set path [file join $root build extracted $load.spice]
            if {![file exists $path]} {
                error "no $path: run 'signoff extract signoff/tolas.toml $load' first"
            }
            file copy $path [file join $runDir $load.spice]
        }
    }

    # Write models, cell and sweep lists
    set setup [open [file join $runDir probe_setup.spice] w]
    puts $setup "* probe set-up: $mode netlist at $corner"
    puts $setup ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    puts $setup ".temp [dict get $temperature $corner]"
    puts $setup ".include $root/tests/cases/${cell}_probe_$mode.spice"
    puts $setup ".control"
    puts $setup "set num_threads=1"
    puts $setup "set wpl = ( $wpList )"
    puts $setup "set wnl = ( $wnList )"
    puts $setup "set wdl = ( $wdList )"
    puts $setup ".endc"
    close $setup

    # Copy the deck with the chosen maximum step
    set in [open [file join $root tests cases ${cell}_probe.sp]]
    set deck [read $in]
    close $in
    if {[string first "tran 5p 40n" $deck] < 0} {
        error "the deck has no 'tran 5p 40n' line"
    }
    set out [open [file join $runDir probe.sp] w]
    puts -nonewline $out [string map [list "tran 5p 40n" "tran $tmax 40n"] $deck]
    close $out

    # Run ngspice, on the one thread that the set-up and the deck ask for
    puts "probe: $cell $mode at $corner, step $tmax, in $runDir"
    if {[string first "\nset num_threads=1\n" $deck] < 0} {
        error "the deck does not set num_threads=1"
    }
    set here [pwd]
    cd $runDir
    set failed [catch {exec ngspice -b probe.sp < /dev/null > probe.out 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message"
    }
    return [file join $runDir probe.out]
}

if {[info script] eq $::argv0} {
    set usage "usage: tclsh tests/cases/probe.tcl CELL schematic|extracted tt|ss ?wp-list wn-list wd-list? ?tmax?"
    lassign $argv cell mode corner wpList wnList wdList tmax
    if {[llength $argv] ni {3 6 7} || ![dict exists $probe::devices $cell] || $mode ni {schematic extracted}
            || ![dict exists $probe::temperature $corner]} {
        puts stderr $usage
        exit 2
    }
    if {$tmax eq ""} {
        set tmax 5p
    }
    set netlist [file join $probe::root build extracted $cell.spice]
    if {[info exists env(TOLAS_PROBE_NETLIST)]} {
        set netlist $env(TOLAS_PROBE_NETLIST)
    }
    if {[catch {probe::table [probe::rows [probe::run $cell $mode $corner $wpList $wnList $wdList $tmax $netlist]]} message]} {
        puts stderr "probe: $message"
        exit 1
    }
}
