# Verilog specify writer

namespace eval char {
    # Table entry that each specify delay takes: a 0.04 ns input slew into one tl_inv_1 input
    variable specifySlew 0.04
    variable specifyLoad 0.004
}

# Delay of one table at the specify point, which must be a grid point
proc char::tableEntry {table} {
    variable specifySlew
    variable specifyLoad
    lassign [liberty::table $table] slews loads rows
    set row [lsearch -real $slews $specifySlew]
    set column [lsearch -real $loads $specifyLoad]
    if {$row < 0 || $column < 0} {
        error "table [lindex $table 1] has no point at slew $specifySlew, load $specifyLoad"
    }
    return [lindex $rows $row $column]
}

# Verilog condition of a Liberty when
proc char::verilogCondition {condition} {
    set products {}
    foreach product [parseWhen $condition] {
        set terms {}
        dict for {pin value} $product {
            lappend terms [expr {$value ? $pin : "!$pin"}]
        }
        lappend products [join $terms " && "]
    }
    return [join $products " || "]
}

# Specify block of one cell, from its Liberty group
proc char::specifyBlock {library cell} {
    variable specifySlew
    variable specifyLoad
    set groups [liberty::find [lindex $library 0 3] cell group]
    set group [lsearch -inline -index 2 $groups $cell]
    if {$group eq ""} {
        error "no cell $cell in the Liberty"
    }
    set paths {}
    set worst {}
    foreach pin [liberty::find [lindex $group 3] pin group] {
        foreach timing [liberty::find [lindex $pin 3] timing group] {
            set body [lindex $timing 3]
            set delays {}
            foreach name {cell_rise cell_fall} {
                set tables [liberty::find $body $name group]
                if {[llength $tables] != 1} {
                    error "$cell pin [lindex $pin 2]: [llength $tables] tables $name"
                }
                lappend delays [format %.3f [tableEntry [lindex $tables 0]]]
            }
            set condition ""
            set whens [liberty::find $body when attr]
            if {[llength $whens] > 1} {
                error "$cell pin [lindex $pin 2]: [llength $whens] whens in one timing group"
            } elseif {[llength $whens]} {
                set condition "if ([verilogCondition [lindex $whens 0 2]]) "
            }
            set path "([liberty::attr $body related_pin] => [lindex $pin 2])"
            lappend paths "        $condition$path = ([join $delays {, }]);"
            if {$condition ne ""} {
                if {[dict exists $worst $path]} {
                    set delays [lmap delay $delays known [dict get $worst $path] {expr {max($delay, $known)}}]
                }
                dict set worst $path $delays
            }
        }
    }

    # Give each conditional path an ifnone of its slowest delays, which a simulator takes while the side
    # input is unknown
    dict for {path delays} $worst {
        lappend paths "        ifnone $path = ([join [lmap delay $delays {format %.3f $delay}] {, }]);"
    }
    if {![llength $paths]} {
        error "cell $cell has no timing arc in the Liberty"
    }
    set name [lindex $library 0 2]
    set text "    // Specify block written by char/char.tcl from $name,\n"
    append text "    // at an input slew of $specifySlew ns and a load of $specifyLoad pF\n"
    append text "    specify\n[join $paths \n]\n    endspecify\n"
    return $text
}

# Replace or add the specify block of each Verilog model
proc char::writeSpecify {libertyPath args} {
    set library [liberty::parse [readText $libertyPath Liberty]]
    if {[llength $library] != 1 || [lindex $library 0 1] ne "library"} {
        error "$libertyPath holds no single library group"
    }
    foreach path $args {
        set cell [file rootname [file tail $path]]
        set text [readText $path Verilog]
        regsub {    // Specify block written by char/char.tcl.*?    endspecify\n} $text "" text
        set block [specifyBlock $library $cell]
        set at [string first "\nendmodule" $text]
        if {$at < 0 || $at != [string last "\nendmodule" $text]} {
            error "$path has no single endmodule"
        }
        set text [string range $text 0 $at]$block[string range $text [expr {$at + 1}] end]
        writeText $path $text
        puts "char: wrote the specify block of $path"
    }
}
