# CDL view
source $env(TOLAS_ROOT)/magic/common.tcl

tolas_view {
    set cell [tolas_load]

    # Extract in the run folder, so that .ext files stay out of the sources
    extract path .
    extract all

    ext2spice lvs
    ext2spice cthresh infinite
    ext2spice subcircuit top on
    file mkdir $env(TOLAS_ROOT)/build/cdl
    ext2spice -p . -o $env(TOLAS_ROOT)/build/cdl/$cell.cdl
}
