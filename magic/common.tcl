# Shared set-up for the view scripts

# Read the cell named in the environment from its source folder
proc tolas_load {} {
    # Open without a file lock, because the views of one cell run side by side
    # and a file that Magic finds locked is opened read-only, which left one LEF without its header
    locking disable

    set root $::env(TOLAS_ROOT)
    set cell $::env(TOLAS_CELL)
    if {![file exists $root/cells/$cell/$cell.mag]} {
        error "no layout cells/$cell/$cell.mag"
    }
    addpath $root/cells/$cell
    load $cell -dereference
    select top cell
    return $cell
}

# Run a view's body and leave Magic with a non-zero status on any error,
# because a batch Magic that hits an error otherwise waits at its prompt
proc tolas_view {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
    quit -noprompt
}
