# SDF of a routed block at one corner

set root $::env(TOLAS_ROOT)
set block $::env(TOLAS_BLOCK)
set out $::env(TOLAS_OUT)
set corner $::env(TOLAS_CORNER)

if {[catch {
    source $root/flow/$block/block.tcl
    source $root/flow/timing.tcl

    # Load the routed block and time it at the corner
    read_db $out/$block.odb
    read_timing $root $corner
    read_constraints $root $block $corner $constraints
    read_wires $out/$block.spef
    report_timing

    # Write the cell and wire delays, which OpenSTA writes without the derates
    write_sdf -no_timestamp -no_version -digits 4 $out/${block}_${corner}_tables.sdf
} message]} {
    puts stderr "sdf error: $message"
    exit 1
}
