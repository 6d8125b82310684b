# Liberty reader and writer

namespace eval liberty {}

# Split Liberty text into tokens: words, strings and punctuation
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach token [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+|\S} $text] {
        if {$token eq "\""} {
            error "Liberty: unterminated string"
        } elseif {[string index $token 0] eq "\""} {
            lappend tokens [list string [string range $token 1 end-1]]
        } elseif {[string first $token "(){}:;,"] >= 0} {
            lappend tokens [list punct $token]
        } else {
            lappend tokens [list word $token]
        }
    }
    return $tokens
}

# Parse Liberty text into a tree of {kind name args body} nodes
proc liberty::parse {text} {
    variable tokens [tokens $text]
    variable next 0
    set nodes [parseBody]
    if {$next < [llength $tokens]} {
        error "Liberty: unexpected '[lindex $tokens $next 1]' after the last group"
    }
    return $nodes
}

proc liberty::take {{expect ""}} {
    variable tokens
    variable next
    if {$next >= [llength $tokens]} {
        error "Liberty: the text ends early"
    }
    set token [lindex $tokens $next]
    incr next
    if {$expect ne "" && [lindex $token 1] ne $expect} {
        error "Liberty: expected '$expect' and read '[lindex $token 1]'"
    }
    return $token
}

proc liberty::peek {} {
    variable tokens
    variable next
    return [lindex $tokens $next 1]
}

# Read statements until a closing brace or the end
proc liberty::parseBody {} {
    variable tokens
    variable next
    set nodes {}
    while {$next < [llength $tokens] && [peek] ne "\}"} {
        lassign [take] kind name
        if {$kind ne "word"} {
            error "Liberty: a statement starts with '$name'"
        }
        if {[peek] eq ":"} {
            take :
            set value {}
            while {[peek] ne ";"} {
                lappend value [lindex [take] 1]
            }
            take ";"
            lappend nodes [list attr $name [join $value " "] {}]
            continue
        }
        take (
        set args {}
        while {[peek] ne ")"} {
            lassign [take] kind value
            if {$value ne ","} {
                lappend args $value
            }
        }
        take )
        if {[peek] eq "\{"} {
            take "\{"
            set body [parseBody]
            take "\}"
            lappend nodes [list group $name $args $body]
        } else {
            if {[peek] eq ";"} {
                take ";"
            }
            lappend nodes [list complex $name $args {}]
        }
    }
    return $nodes
}

# Nodes of one name among a body
proc liberty::find {body name {kind ""}} {
    set found {}
    foreach node $body {
        if {[lindex $node 1] eq $name && ($kind eq "" || [lindex $node 0] eq $kind)} {
            lappend found $node
        }
    }
    return $found
}

# The value of a simple attribute, or an error
proc liberty::attr {body name} {
    set nodes [find $body $name attr]
    if {[llength $nodes] != 1} {
        error "Liberty: [llength $nodes] values of $name"
    }
    return [lindex $nodes 0 2]
}

# A table as {index_1 index_2 rows}, with rows of numbers
proc liberty::table {group} {
    set body [lindex $group 3]
    set result {}
    foreach name {index_1 index_2} {
        set nodes [find $body $name complex]
        if {[llength $nodes] != 1} {
            error "Liberty: table [lindex $group 1] has no $name"
        }
        lappend result [numbers [lindex $nodes 0 2 0]]
    }
    set values [find $body values complex]
    if {[llength $values] != 1} {
        error "Liberty: table [lindex $group 1] has no values"
    }
    set rows {}
    foreach row [lindex $values 0 2] {
        lappend rows [numbers $row]
    }
    lappend result $rows
    return $result
}

proc liberty::numbers {text} {
    set list {}
    foreach item [split $text ","] {
        set item [string trim $item]
        if {![finite $item]} {
            error "Liberty: '$item' is no number"
        }
        lappend list $item
    }
    return $list
}

# A finite number: Tcl takes nan and inf as doubles too
proc liberty::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Refuse an index that is empty, not a number or not strictly rising
proc liberty::checkIndex {name index} {
    if {![llength $index]} {
        error "index $name is missing"
    }
    set previous ""
    foreach value $index {
        if {![finite $value]} {
            error "index $name holds '$value', which is no number"
        }
        if {$previous ne "" && $value <= $previous} {
            error "index $name is not rising at $value"
        }
        set previous $value
    }
}

# Write one table group with its own indices
proc liberty::tableText {indent name template index1 index2 rows format} {
    checkIndex "$name index_1" $index1
    checkIndex "$name index_2" $index2
    if {[llength $rows] != [llength $index1]} {
        error "table $name has [llength $rows] rows for [llength $index1] index values"
    }
    set lines {}
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "table $name has a row of [llength $row] values for [llength $index2] index values"
        }
        set cells {}
        foreach value $row {
            if {![finite $value]} {
                error "table $name holds '$value', which is no number"
            }
            lappend cells [format $format $value]
        }
        lappend lines "\"[join $cells {, }]\""
    }
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) \{\n"
    append text "$pad    index_1 (\"[join [formatList $index1] {, }]\");\n"
    append text "$pad    index_2 (\"[join [formatList $index2] {, }]\");\n"
    append text "$pad    values ([join $lines ", \\\n$pad            "]);\n"
    append text "$pad\}\n"
    return $text
}

proc liberty::formatList {values} {
    set list {}
    foreach value $values {
        lappend list [format %.6g $value]
    }
    return $list
}

# Write a whole library from a dictionary of the corner and its cells
proc liberty::library {data} {
    set name [dict get $data name]
    set condition [dict get $data condition]
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    checkIndex "input slew" $slews
    checkIndex "load" $loads
    set temp [dict get $data temp]
    set vdd [dict get $data vdd]
    set low [dict get $data low]
    set high [dict get $data high]
    lassign [dict get $data thresholds] inputPct outputPct slewLower slewUpper

    set text "/* [dict get $data title] */\n"
    append text "library ($name) \{\n"
    foreach {key value} [list \
            technology (cmos) delay_model table_lookup \
            time_unit \"1ns\" voltage_unit \"1V\" current_unit \"1mA\" \
            pulling_resistance_unit \"1kohm\" leakage_power_unit \"1nW\" \
            capacitive_load_unit "(1, pf)" \
            nom_process 1 nom_temperature $temp nom_voltage $vdd \
            default_cell_leakage_power 0 default_fanout_load 1 default_inout_pin_cap 0 \
            default_input_pin_cap 0 default_output_pin_cap 0 \
            default_max_transition [lindex $slews end] \
            input_threshold_pct_rise $inputPct input_threshold_pct_fall $inputPct \
            output_threshold_pct_rise $outputPct output_threshold_pct_fall $outputPct \
            slew_lower_threshold_pct_rise $slewLower slew_upper_threshold_pct_rise $slewUpper \
            slew_lower_threshold_pct_fall $slewLower slew_upper_threshold_pct_fall $slewUpper \
            slew_derate_from_library 1] {
        if {[string index $value 0] eq "("} {
            append text "    $key $value;\n"
        } else {
            append text "    $key : $value;\n"
        }
    }
    append text "    voltage_map (PHI, $vdd);\n"
    append text "    voltage_map (PHIB, 0);\n"
    append text "    voltage_map (VGND, 0);\n"
    append text "    operating_conditions ($condition) \{\n"
    append text "        process : 1;\n        temperature : $temp;\n        voltage : $vdd;\n    \}\n"
    append text "    default_operating_conditions : $condition;\n"
    append text "    input_voltage (tolas_input) \{\n"
    append text "        vil : $low;\n        vih : $high;\n        vimin : 0;\n        vimax : $vdd;\n    \}\n"
    append text "    output_voltage (tolas_output) \{\n"
    append text "        vol : $low;\n        voh : $high;\n        vomin : 0;\n        vomax : $vdd;\n    \}\n"
    foreach {group template variable} {
        lu_table_template delay_7x7 input_net_transition
        power_lut_template energy_7x7 input_transition_time
    } {
        append text "    $group ($template) \{\n"
        append text "        variable_1 : $variable;\n"
        append text "        variable_2 : total_output_net_capacitance;\n"
        append text "        index_1 (\"[join [formatList $slews] {, }]\");\n"
        append text "        index_2 (\"[join [formatList $loads] {, }]\");\n"
        append text "    \}\n"
    }
    foreach cell [dict get $data cells] {
        append text [cellText $cell $slews $loads]
    }
    append text "\}\n"
    return $text
}

# Write one cell with its supply pins, pins, arcs, energy and leakage
proc liberty::cellText {cell slews loads} {
    set text "    cell ([dict get $cell name]) \{\n"
    append text "        area : [format %.4f [dict get $cell area]];\n"
    set states [dict get $cell leakage]
    if {![llength $states]} {
        error "cell [dict get $cell name] has no leakage states"
    }
    set total 0.0
    foreach state $states {
        set total [expr {$total + [dict get $state value]}]
    }
    append text "        cell_leakage_power : [format %.6g [expr {$total / [llength $states]}]];\n"
    foreach state $states {
        append text "        leakage_power () \{\n"
        append text "            when : \"[dict get $state when]\";\n"
        append text "            value : [format %.6g [dict get $state value]];\n"
        append text "        \}\n"
    }
    foreach {pin type} {PHI primary_power PHIB primary_ground VGND pwell} {
        append text "        pg_pin ($pin) \{\n"
        append text "            voltage_name : $pin;\n"
        append text "            pg_type : $type;\n"
        append text "        \}\n"
    }
    foreach input [dict get $cell inputs] {
        append text "        pin ([dict get $input pin]) \{\n"
        append text "            direction : input;\n"
        append text "            related_power_pin : PHI;\n"
        append text "            related_ground_pin : PHIB;\n"
        append text "            input_voltage : tolas_input;\n"
        foreach key {capacitance rise_capacitance fall_capacitance} {
            append text "            $key : [format %.6f [dict get $input $key]];\n"
        }
        append text "        \}\n"
    }
    foreach output [dict get $cell outputs] {
        append text "        pin ([dict get $output pin]) \{\n"
        append text "            direction : output;\n"
        append text "            function : \"[dict get $output function]\";\n"
        append text "            related_power_pin : PHI;\n"
        append text "            related_ground_pin : PHIB;\n"
        append text "            output_voltage : tolas_output;\n"
        append text "            max_capacitance : [format %.6g [lindex $loads end]];\n"
        append text "            max_transition : [format %.6g [lindex $slews end]];\n"
        foreach arc [dict get $output arcs] {
            append text "            timing () \{\n"
            append text "                related_pin : \"[dict get $arc related]\";\n"
            append text "                timing_sense : [dict get $arc sense];\n"
            if {[dict exists $arc when]} {
                append text "                when : \"[dict get $arc when]\";\n"
                append text "                sdf_cond : \"[dict get $arc sdf_cond]\";\n"
            }
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                append text [tableText 16 $table delay_7x7 $slews $loads [dict get $arc $table] %.6f]
            }
            append text "            \}\n"
        }
        foreach arc [dict get $output arcs] {
            append text "            internal_power () \{\n"
            append text "                related_pin : \"[dict get $arc related]\";\n"
            if {[dict exists $arc when]} {
                append text "                when : \"[dict get $arc when]\";\n"
            }
            foreach table {rise_power fall_power} {
                append text [tableText 16 $table energy_7x7 $slews $loads [dict get $arc $table] %.6g]
            }
            append text "            \}\n"
        }
        append text "        \}\n"
    }
    append text "    \}\n"
    return $text
}
