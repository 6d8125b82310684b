# GDS view
source $env(TOLAS_ROOT)/magic/common.tcl

tolas_view {
    set cell [tolas_load]
    file mkdir $env(TOLAS_ROOT)/build/gds
    gds write $env(TOLAS_ROOT)/build/gds/$cell.gds
}
