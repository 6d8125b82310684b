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

# Run the flow on the chain block, with any extra environment, and return its status and the lines that
# name an error
proc runFlow {copy args} {
    set out [file join $copy out]
    set command [list env TOLAS_ROOT=$copy TOLAS_BLOCK=chain TOLAS_OUT=$out TOLAS_THREADS=1 {*}$args \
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
    set copy [faultyRoot edge chain/block.tcl "set core_area {5.52 8.16 42.32 48.96}" "set core_area {5.52 4.08 42.32 44.88}"]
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

test flow-missing-rules {a missing extraction rules file stops the flow} -body {
    set copy [faultyRoot rules "" "" ""]
    set home [file join $copy no_flow_home]
    file mkdir $home
    lassign [runFlow $copy FLOW_HOME=$home] status errors
    list $status [string match "*no extraction rules file $home/platforms/sky130hd/rcx_patterns.rules*" $errors]
} -result {1 1}

# Drop the D_NET section of one net from the written SPEF before the flow reads it back.
# The edit is a deliberate test bug, applied only to the copy.
set dropNet {    extract_wires $out/$block.spef
    set spef_channel [open $out/$block.spef r]
    set spef_text [read $spef_channel]
    close $spef_channel
    set spef_text [regsub {\*D_NET \*\d+? .*?\*END\n} $spef_text ""]
    set spef_channel [open $out/$block.spef w]
    puts -nonewline $spef_channel $spef_text
    close $spef_channel
}

test flow-unannotated-net {a net that the SPEF leaves without wires stops the flow} -body {
    set copy [faultyRoot unannotated flow.tcl "    extract_wires \$out/\$block.spef\n" $dropNet]
    lassign [runFlow $copy] status errors
    list $status [string match "*1 unannotated drivers after reading *chain.spef*" $errors]
} -result {1 1}

# Drop the first resistor of the written SPEF, which cuts its net's driver off from its load, a deliberate
# test bug in the copy
set cutResistor [string map [list {\*D_NET \*\d+? .*?\*END\n} {(\*RES\n)1 [^\n]*\n} {$spef_text ""} {$spef_text {\1}}] \
    $dropNet]

test flow-partial-net {a net that the SPEF leaves partly without wires stops the flow} -body {
    set copy [faultyRoot partial flow.tcl "    extract_wires \$out/\$block.spef\n" $cutResistor]
    lassign [runFlow $copy] status errors
    list $status [string match "*1 partially unannotated drivers after reading *chain.spef*" $errors]
} -result {1 1}

test flow-sdf-wires {the SDF of the routed chain block carries wire delays, some above zero} -body {
    set copy [faultyRoot sdf_wires "" "" ""]
    lassign [runFlow $copy] status errors
    set out [file join $copy out]
    set sdf [file join $out chain_tt_tables.sdf]
    exec env TOLAS_ROOT=$copy TOLAS_BLOCK=chain TOLAS_OUT=$out TOLAS_CORNER=tt \
        openroad -exit -no_init -no_splash [file join $copy flow sdf.tcl] </dev/null
    exec [info nameofexecutable] [file join $root char sdf.tcl] $sdf [file join $copy lib tolas__tt_025C_1v80.lib] \
        [file join $copy lib tolas_derate_tt.sdc] [file join $out chain_tt.sdf]
    set channel [open [file join $out chain_tt.sdf] r]
    set wires 0
    set largest 0.0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\(INTERCONNECT\s+\S+\s+\S+\s+\(([0-9.]+)::([0-9.]+)\)} $line -> low high]} {
            incr wires
            set largest [expr {max($largest, $high)}]
        }
    }
    close $channel
    puts "  flow status $status, $wires wires in the SDF, largest delay $largest ns"
    list $status [expr {$wires >= 36}] [expr {$largest > 0}]
} -result {0 1 1}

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
