# Chain case outputs

source [file join [file dirname [file normalize [info script]]] .. .. .. char chain.tcl]

namespace eval outputs {
    variable here [file dirname [file normalize [info script]]]
    variable script tests/cases/chain/outputs.tcl

    # Cases: the output file, the chain's cell, pin, fanouts and side state, and its trains. Every deck runs at tt
    # on the extracted cell with the merged loads of the chain decks.
    variable cases {
        inv_two.log {tl_inv_1 A {1 1} {} {10ns 10e-9 2ns 2e-9}}
        xor_swallowed.log {tl_xor2_1 A {4 1 4} {{B 0}} {2ns 2e-9}}
    }
}

# Write one case's deck into a folder of its own under a build folder, run it there and return its output
proc outputs::run {file build} {
    variable cases
    variable script
    lassign [dict get $cases $file] cell pin fanouts states trains
    set chain [chain::make $cell $pin $fanouts $states]
    set name [file rootname $file]
    set saved $chain::build
    set chain::build $build
    set loads [chain::loadNetlist $cell]
    set chain::build $saved
    lassign [chain::deck tt $name $chain [char::extracted $cell] $loads $trains] text

    # Name this script in the title line, which ngspice echoes into the output
    set text [join [lreplace [split $text \n] 0 0 "* chain $name at tt, a case written by $script"] \n]

    set folder [file join $build $name]
    char::writeText [file join $folder deck.sp] $text
    set log [file join $folder ngspice.log]
    set previous [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec ngspice -b deck.sp >$log 2>@1} message]
    cd $previous
    if {$failed} {
        error "ngspice on $file: $message"
    }
    return $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set build [file join $char::root build cases chain]
    file delete -force $build
    foreach file [expr {[llength $argv] ? $argv : [dict keys $outputs::cases]}] {
        set target [file join $outputs::here $file]
        file copy -force [outputs::run $file $build] $target
        puts "outputs: wrote $target"
    }
}
