# Derated SDF writer

set here [file dirname [file normalize [info script]]]
source [file join $here decks.tcl]
source [file join $here liberty.tcl]

namespace eval sdf {}

# Cell derates of a derate file: cell -> {late {rise F fall F} early {rise F fall F}}, keyed by the input
# edge as OpenSTA applies them; an early line without an edge sets both
proc sdf::derates {path} {
    set factors {}
    set number 0
    foreach line [split [char::readText $path "derate file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set_timing_derate\s+-(late|early)\s+-cell_delay\s+(?:-(rise|fall)\s+)?([0-9.]+)\s+\[get_lib_cells\s+(\S+)\]$} \
                $line -> bound edge factor cells]} {
            error "$path line $number: unparsed '$line'"
        }
        if {$edge eq "" && $bound eq "late"} {
            error "$path line $number: a late derate without its edge"
        }
        if {![liberty::finite $factor] || $factor <= 0} {
            error "$path line $number: $bound derate '$factor' is no positive number"
        }
        set cell [lindex [split $cells /] end]
        foreach edge [expr {$edge eq "" ? {rise fall} : $edge}] {
            dict set factors $cell $bound $edge $factor
        }
    }
    dict for {cell bounds} $factors {
        foreach bound {late early} {
            foreach edge {rise fall} {
                if {![dict exists $bounds $bound $edge]} {
                    error "$path: no $bound $edge derate of $cell"
                }
            }
        }
        foreach edge {rise fall} {
            if {[dict get $bounds early $edge] > [dict get $bounds late $edge]} {
                error "$path: the early $edge derate of $cell exceeds its late derate"
            }
        }
    }
    return $factors
}

# Timing sense of each cell's arcs: cell -> {RELATED/OUTPUT {CONDITION sense ...}}, where the condition is the
# group's sdf_cond with its spaces evened, or empty for an arc without one
proc sdf::senses {path} {
    set library [liberty::parse [char::readText $path Liberty]]
    set senses {}
    foreach cell [liberty::find [lindex $library 0 3] cell group] {
        foreach pin [liberty::find [lindex $cell 3] pin group] {
            foreach timing [liberty::find [lindex $pin 3] timing group] {
                set body [lindex $timing 3]
                set arc [liberty::attr $body related_pin]/[lindex $pin 2]
                set condition ""
                if {[llength [liberty::find $body sdf_cond attr]]} {
                    set condition [condition [liberty::attr $body sdf_cond]]
                }
                if {[dict exists $senses [lindex $cell 2] $arc $condition]} {
                    error "$path: two arcs $arc of [lindex $cell 2] under the condition '$condition'"
                }
                dict set senses [lindex $cell 2] $arc $condition [liberty::attr $body timing_sense]
            }
        }
    }
    return $senses
}

# Even the spaces of an SDF condition
proc sdf::condition {text} {
    return [regsub -all {\s+} [string trim $text] " "]
}

# Scale one IOPATH's output-rise and output-fall triples by the derates of the input edges that cause them:
# the minimum by the early derate, the typical and maximum by the late one
proc sdf::scaleIopath {line factors sense} {
    if {![regexp {^(.*\(IOPATH\s+\S+\s+\S+\s+)\(([^()]*)\)\s+\(([^()]*)\)(\).*)$} $line -> head rise fall tail]} {
        error "unparsed IOPATH '$line'"
    }
    switch -- $sense {
        negative_unate {set causes {fall rise}}
        positive_unate {set causes {rise fall}}
        default {error "no derate for a $sense arc"}
    }
    set scaled {}
    foreach triple [list $rise $fall] cause $causes {
        set values {}
        set fields [split $triple :]
        if {[llength $fields] != 3} {
            error "unparsed delay triple '$triple' in '$line'"
        }
        foreach value $fields bound {early late late} {
            if {$value eq ""} {
                lappend values ""
            } elseif {[liberty::finite $value]} {
                lappend values [format %.4f [expr {$value * [dict get $factors $bound $cause]}]]
            } else {
                error "unparsed delay '$value' in '$line'"
            }
        }
        lappend scaled ([join $values :])
    }
    return "$head[join $scaled { }]$tail"
}

# Write an SDF whose cell delays carry the early and late derates. OpenSTA writes a conditional arc as a COND
# line and its IOPATH on the next line, so a COND is held for the IOPATH that follows it.
proc sdf::derate {input liberty derateFile output} {
    set factors [derates $derateFile]
    set senses [senses $liberty]
    set cell ""
    set pending ""
    set pendingLine 0
    set lines {}
    set scaled 0
    set number 0
    foreach line [split [char::readText $input SDF] \n] {
        incr number
        regexp {\(CELLTYPE\s+"([^"]+)"\)} $line -> cell
        set condition $pending
        set conditionLine $pendingLine
        set pending ""
        if {[regexp {^\s*\(COND\s+(.*)$} $line -> rest]} {
            set at [string first "(IOPATH" $rest]
            set text [expr {$at < 0 ? $rest : [string range $rest 0 [expr {$at - 1}]]}]
            if {[condition $text] eq ""} {
                error "$input line $number: a COND without its condition"
            }
            if {$at < 0} {
                set pending [condition $text]
                set pendingLine $number
                lappend lines $line
                continue
            }
            set condition [condition $text]
            set conditionLine $number
        }
        if {[regexp {\(IOPATH\s+(\S+)\s+(\S+)\s} $line -> from to]} {
            if {![dict exists $senses $cell $from/$to $condition]} {
                set under [expr {$condition eq "" ? "" : " under '$condition'"}]
                error "$input: no Liberty arc $from to $to of $cell$under"
            }
            if {![dict exists $factors $cell]} {
                error "$derateFile: no derates of $cell"
            }
            set line [scaleIopath $line [dict get $factors $cell] [dict get $senses $cell $from/$to $condition]]
            incr scaled
        } elseif {$condition ne ""} {
            error "$input line $conditionLine: the COND '$condition' holds no IOPATH"
        }
        lappend lines $line
    }
    if {$pending ne ""} {
        error "$input line $pendingLine: the COND '$pending' holds no IOPATH"
    }
    if {!$scaled} {
        error "$input holds no IOPATH"
    }
    char::writeText $output [join $lines \n]
    puts "sdf: $scaled cell delays of $input derated into $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4 || [catch {sdf::derate {*}$argv} message]} {
        if {![info exists message]} {
            set message "usage: sdf.tcl INPUT.sdf LIBERTY DERATES.sdc OUTPUT.sdf"
        }
        puts stderr "sdf: $message"
        exit 1
    }
}
