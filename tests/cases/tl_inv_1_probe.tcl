# tl_inv_1 probe runner

set root [file normalize [file join [file dirname [info script]] .. ..]]
set usage "usage: tclsh tests/cases/tl_inv_1_probe.tcl schematic|extracted tt|ss ?wp-list wn-list wd-list? ?tmax?"
if {[llength $argv] ni {2 5 6}} {
    puts stderr $usage
    exit 2
}
lassign $argv mode corner wpList wnList wdList tmax
array set temperature {tt 25 ss 100}
if {$mode ni {schematic extracted} || ![info exists temperature($corner)]} {
    puts stderr $usage
    exit 2
}
if {$wpList eq ""} {
    set wpList 0.92
    set wnList 1.74
    set wdList 3.48
}
if {$tmax eq ""} {
    set tmax 5p
}

# Make the run folder
set runDir [file join $root build probe tl_inv_1 $mode-$corner-$tmax]
file delete -force $runDir
file mkdir $runDir
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# Take the extracted netlist that signoff characterises
if {$mode eq "extracted"} {
    set netlist [file join $root build extracted tl_inv_1.spice]
    if {![file exists $netlist]} {
        puts stderr "no $netlist: run 'signoff extract signoff/tolas.toml tl_inv_1' first"
        exit 1
    }
    file copy $netlist [file join $runDir extracted.spice]
}

# Write models, cell and sweep lists
set setup [open [file join $runDir probe_setup.spice] w]
puts $setup "* probe set-up: $mode netlist at $corner"
puts $setup ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner"
puts $setup ".temp $temperature($corner)"
puts $setup ".include $root/tests/cases/tl_inv_1_probe_$mode.spice"
puts $setup ".control"
puts $setup "set wpl = ( $wpList )"
puts $setup "set wnl = ( $wnList )"
puts $setup "set wdl = ( $wdList )"
puts $setup ".endc"
close $setup

# Copy the deck with the chosen maximum step
set in [open [file join $root tests cases tl_inv_1_probe.sp]]
set deck [string map [list "tran 5p 40n" "tran $tmax 40n"] [read $in]]
close $in
set out [open [file join $runDir probe.sp] w]
puts -nonewline $out $deck
close $out

# Run ngspice on one thread
puts "probe: $mode at $corner, step $tmax, in $runDir"
set env(OMP_NUM_THREADS) 1
cd $runDir
if {[catch {exec ngspice -b probe.sp > probe.out 2>@1} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}

# Print the rows as a table
set in [open probe.out]
set rows 0
foreach line [split [read $in] \n] {
    if {[string match "*rror*" $line] && ![string match "*Reference value*" $line]} {
        puts stderr "ngspice: $line"
        exit 1
    }
    if {![string match "row *" $line]} {
        continue
    }
    set fields {}
    foreach pair [lrange $line 1 end] {
        lassign [split $pair =] name value
        if {![string is double -strict $value]} {
            puts stderr "unparsed figure $pair"
            exit 1
        }
        dict set fields $name $value
    }
    if {$rows == 0} {
        puts "| [join [dict keys $fields] { | }] |"
        puts "|[string repeat ---| [dict size $fields]]"
    }
    set values {}
    dict for {name value} $fields {
        lappend values [format %.4g $value]
    }
    puts "| [join $values { | }] |"
    incr rows
}
close $in
if {$rows == 0} {
    puts stderr "no figures in $runDir/probe.out"
    exit 1
}
