# ngspice output reader

namespace eval char {
    variable wordKeys {state vector pin edge run train first}
    variable failures {
        {^\s*error}
        {error:}
        {failed}
        {timestep too small}
        {aborted}
        {no such vector}
        {could not find}
        {singular matrix}
    }
}

# Records of one kind that a deck echoed, as dictionaries in order; any ngspice complaint fails
proc char::records {path kind expected} {
    variable wordKeys
    variable failures
    # Number lines by newlines alone, as an editor does: ngspice ends its progress lines with a bare carriage
    # return, and a record that follows one on the same line is the text after the last of them
    set text [readText $path "ngspice output" lf]
    set records {}
    set number 0
    foreach whole [split $text \n] {
        incr number
        foreach pattern $failures {
            if {[regexp -nocase $pattern $whole]} {
                error "ngspice: $path line $number: [string trim [string map {\r " "} $whole]]"
            }
        }
        set line [lindex [split $whole \r] end]
        set fields [split [string trim $line]]
        if {[lrange $fields 0 1] ne [list == $kind]} {
            continue
        }
        set fields [lrange $fields 2 end]
        set fields [lsearch -all -inline -not -exact $fields ""]
        if {![string is integer -strict [lindex $fields 0]]} {
            error "$path line $number: unparsed '$line'"
        }
        set record [dict create index [lindex $fields 0]]
        foreach pair [lrange $fields 1 end] {
            if {![regexp {^([A-Za-z_]+)=(.*)$} $pair -> name value]} {
                error "$path line $number: unparsed '$pair'"
            }
            if {$value eq ""} {
                error "$path line $number: $kind [lindex $fields 0] has no value of $name"
            }
            if {$name ni $wordKeys && ![liberty::finite $value]} {
                error "$path line $number: $kind [lindex $fields 0]: $name is '$value', which is no number"
            }
            dict set record $name $value
        }
        if {[dict get $record index] != [llength $records] + 1} {
            error "$path line $number: $kind [dict get $record index] out of order"
        }
        lappend records $record
    }
    if {[llength $records] != $expected} {
        error "$path: [llength $records] of $expected ${kind}s"
    }
    return $records
}
