# Block flow tests

package require tcltest 2.5
namespace import ::tcltest::*
tcltest::configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tolas-flow-[pid]]
file mkdir $scratch

# Copy the flow, the LEF and the Liberty into a scratch root and apply one deliberate fault to a flow
# file, or none where the test damages the copy itself.
# Each edit must match once, so that a stale edit cannot pass unnoticed.
proc faultyRoot {name file from to} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root flow] [file join $::root lef] [file join $::root lib] $copy
    if {$file eq ""} {
        return $copy
    }
    set path [file join $copy flow $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        error "edit '$from' does not match once in flow/$file"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

# Run the flow on the chain block and return its status and the lines that name an error
proc runFlow {copy} {
    set out [file join $copy out]
    set command [list env TOLAS_ROOT=$copy TOLAS_BLOCK=chain TOLAS_OUT=$out TOLAS_THREADS=1 \
        openroad -exit -no_init -no_splash [file join $copy flow flow.tcl]]
    set status [catch {exec {*}$command </dev/null 2>@1} log]
    set errors [lsearch -all -inline -regexp [split $log \n] {flow error|ERROR}]
    puts "  flow status $status: [join $errors {; }]"
    return [list $status $errors]
}

test flow-fill-unconnected {fill left off its supply nets stops the flow} -body {
    set copy [faultyRoot fill flow.tcl "    global_connect\n    check_supply_pins" "    check_supply_pins"]
    lassign [runFlow $copy] status errors
    list $status [string match "*supply pins are not on their nets*FILLER*" $errors]
} -result {1 1}

test flow-vgnd-stripes {a missing VGND stripe set fails the grid check} -body {
    set copy [faultyRoot stripes pdn.tcl \
        "add_pdn_stripe -grid substrate -layer met1 -width 0.26 -pitch \[expr {2 * \$row_height}\] -offset 5.95 -nets VGND\n" ""]
    lassign [runFlow $copy] status errors
    list $status [string match "*PSM*VGND*" $errors]
} -result {1 1}

test flow-core-edge {a core lower edge off the pair pitch stops the flow} -body {
    set copy [faultyRoot edge chain/block.tcl "set core_area {5.52 8.16 42.32 40.80}" "set core_area {5.52 4.08 42.32 36.72}"]
    lassign [runFlow $copy] status errors
    list $status [string match "*core lower edge 4.08 um is not a multiple of 8.16 um*" $errors]
} -result {1 1}

test flow-missing-derates {a corner without its derate file stops the flow} -body {
    set copy [faultyRoot derates "" "" ""]
    file delete [file join $copy lib tolas_derate_tt.sdc]
    lassign [runFlow $copy] status errors
    list $status [string match "*no constraints file*tolas_derate_tt.sdc*" $errors]
} -result {1 1}

test flow-delay-calculator {the default delay calculator on a Liberty timed at its lower slew threshold diverges and stops the flow} -body {
    set copy [faultyRoot calculator timing.tcl "    set_delay_calculator arnoldi\n" ""]

    # Put the output delay threshold back on the lower slew threshold, where dmp_ceff_elmore diverges
    foreach path [glob [file join $copy lib tolas__*.lib]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set edited [regsub -all {output_threshold_pct_(rise|fall) : 66.67;} $text {output_threshold_pct_\1 : 50;}]
        if {$edited eq $text} {
            error "no output threshold of 66.67 in $path"
        }
        set channel [open $path w]
        puts -nonewline $channel $edited
        close $channel
    }
    lassign [runFlow $copy] status errors
    list $status [string match "*delay calculation diverged*" $errors]
} -result {1 1}

test flow-delay-calculator-default {the default delay calculator times the chain block sanely at the Liberty's own thresholds} -body {
    set copy [faultyRoot calculator_default timing.tcl "    set_delay_calculator arnoldi\n" ""]
    lindex [runFlow $copy] 0
} -result 0

test flow-missing-netlist {a missing netlist stops the flow} -body {
    set copy [faultyRoot netlist chain/block.tcl "set netlist tl_chain.v" "set netlist none.v"]
    lassign [runFlow $copy] status errors
    list $status [llength $errors]
} -result {1 1}

test merge-missing-def {the merge fails on a missing DEF} -body {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set status [catch {
        exec env TOLAS_ROOT=$root TOLAS_CELL=none TOLAS_DEF=[file join $scratch none.def] \
            TOLAS_GDS=[file join $scratch none.gds] \
            magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc \
            [file join $root magic merge.tcl] </dev/null 2>@1
    } log]
    puts "  merge status $status"
    list $status [file exists [file join $scratch none.gds]]
} -result {1 0}

file delete -force $scratch
tcltest::cleanupTests
