# Liberty writer and merger
namespace eval ::yowl::liberty {
    namespace path ::yowl::util

    variable header_keys {
        library time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
        capacitive_load_unit default_max_transition default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage delay_model
        operating_conditions voltage_map
    }

    # table kinds in the order they are written, with their template prefix and variables
    variable table_kinds {
        cell_rise       {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        rise_transition {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        cell_fall       {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        fall_transition {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        rise_constraint {class constraint prefix vio variables {related_pin_transition constrained_pin_transition}}
        fall_constraint {class constraint prefix vio variables {related_pin_transition constrained_pin_transition}}
    }

    variable pg_pins {
        VPWR {pg_type primary_power related_bias_pin VPB}
        VGND {pg_type primary_ground related_bias_pin VNB}
        VPB  {pg_type nwell physical_connection device_layer}
        VNB  {pg_type pwell physical_connection device_layer}
    }

    variable storage_keys {
        ff    {required {clocked_on next_state} optional {clear preset clear_preset_var1 clear_preset_var2}}
        latch {required {enable data_in} optional {clear preset clear_preset_var1 clear_preset_var2}}
    }

    variable prefix sky130_fd_sc_hd__
}

# Numbers and text

proc ::yowl::liberty::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < Inf}]
}

# Seven significant digits, never in exponent form, so every index and value reads the same way.
proc ::yowl::liberty::number {value} {
    set text [format %.7g $value]
    if {[string first e $text] >= 0} {
        set exponent [expr {int(floor(log10(abs(double($value)))))}]
        set text [format %.[expr {max(0, 6 - $exponent)}]f $value]
        if {[string first . $text] >= 0} {
            set text [string trimright [string trimright $text 0] .]
        }
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::yowl::liberty::quote {value} {
    if {[finite $value]} {
        return $value
    }
    return "\"$value\""
}

proc ::yowl::liberty::short_name {cell} {
    variable prefix
    if {[string match $prefix* $cell]} {
        return [string range $cell [string length $prefix] end]
    }
    return $cell
}

# Header

proc ::yowl::liberty::check_header {header} {
    variable header_keys
    if {[catch {dict size $header}]} {
        fail "the Liberty header is not a dict"
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            fail "the Liberty header has no $key"
        }
    }
    if {[dict get $header delay_model] ne "table_lookup"} {
        fail "delay_model is [dict get $header delay_model], the writer only writes table_lookup"
    }
    foreach key {default_max_transition input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage} {
        if {![finite [dict get $header $key]]} {
            fail "header $key '[dict get $header $key]' is not a number"
        }
    }
    if {[llength [dict get $header capacitive_load_unit]] != 2} {
        fail "header capacitive_load_unit '[dict get $header capacitive_load_unit]' is not a value and a unit"
    }
    set conditions [dict get $header operating_conditions]
    if {[catch {dict size $conditions}] || [dict size $conditions] == 0} {
        fail "header operating_conditions is empty or not a dict"
    }
    dict for {name condition} $conditions {
        foreach key {voltage process temperature tree_type} {
            if {[catch {dict exists $condition $key} present] || !$present} {
                fail "operating condition $name has no $key"
            }
        }
    }
    if {![dict exists $conditions [dict get $header default_operating_conditions]]} {
        fail "default_operating_conditions [dict get $header default_operating_conditions] is not among the operating conditions"
    }
    set voltages [dict get $header voltage_map]
    if {[catch {dict size $voltages}]} {
        fail "header voltage_map is not a dict"
    }
    foreach supply {VPWR VGND VPB VNB} {
        if {![dict exists $voltages $supply]} {
            fail "header voltage_map has no $supply"
        }
    }
}

proc ::yowl::liberty::library_name {header} {
    check_header $header
    return yowl_[dict get $header default_operating_conditions]
}

proc ::yowl::liberty::header_text {header libname templates} {
    check_header $header
    set text "library (\"$libname\") \{\n"
    append text "    delay_model : \"[dict get $header delay_model]\";\n"

    # units
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        append text "    $key : \"[dict get $header $key]\";\n"
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    append text "    capacitive_load_unit ($scale, \"$unit\");\n"

    # thresholds
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        append text "    $key : [dict get $header $key];\n"
    }

    # operating point
    foreach key {nom_process nom_temperature nom_voltage} {
        append text "    $key : [dict get $header $key];\n"
    }
    dict for {name condition} [dict get $header operating_conditions] {
        append text "    operating_conditions (\"$name\") \{\n"
        foreach key {voltage process temperature} {
            append text "        $key : [dict get $condition $key];\n"
        }
        append text "        tree_type : \"[dict get $condition tree_type]\";\n"
        append text "    \}\n"
    }
    append text "    default_operating_conditions : \"[dict get $header default_operating_conditions]\";\n"
    append text "    default_max_transition : [dict get $header default_max_transition];\n"
    dict for {name volts} [dict get $header voltage_map] {
        append text "    voltage_map (\"$name\", $volts);\n"
    }

    # templates
    foreach name [lsort [dict keys $templates]] {
        set template [dict get $templates $name]
        append text "    lu_table_template (\"$name\") \{\n"
        foreach axis {1 2} {
            if {[dict exists $template variable_$axis]} {
                append text "        variable_$axis : \"[dict get $template variable_$axis]\";\n"
            }
        }
        foreach axis {1 2} {
            if {[dict exists $template index_$axis]} {
                append text "        index_$axis (\"[join [dict get $template index_$axis] {, }]\");\n"
            }
        }
        append text "    \}\n"
    }
    return $text
}

# Templates

proc ::yowl::liberty::template_name {cell ni nj {suffix {}}} {
    set name del_[short_name $cell]_${ni}x$nj
    if {$suffix ne ""} {
        append name _$suffix
    }
    return $name
}

# Same-size grids with different indices get _2, _3 and so on in order of first use.
proc ::yowl::liberty::template_for {templates_var cell kind index_1 index_2} {
    variable table_kinds
    upvar 1 $templates_var templates
    set prefix [dict get $table_kinds $kind prefix]
    lassign [dict get $table_kinds $kind variables] variable_1 variable_2

    set template [dict create variable_1 $variable_1]
    if {[llength $index_2] > 0} {
        dict set template variable_2 $variable_2
    }
    dict set template index_1 $index_1
    set base ${prefix}_[short_name $cell]_[llength $index_1]
    if {[llength $index_2] > 0} {
        dict set template index_2 $index_2
        if {$prefix eq "del"} {
            set base [template_name $cell [llength $index_1] [llength $index_2]]
        } else {
            append base x[llength $index_2]
        }
    }

    for {set ordinal 1} {1} {incr ordinal} {
        set name [expr {$ordinal == 1 ? $base : "${base}_$ordinal"}]
        if {![dict exists $templates $name]} {
            dict set templates $name $template
            return $name
        }
        if {[dict get $templates $name] eq $template} {
            return $name
        }
    }
}

# Cell checks

proc ::yowl::liberty::arc_label {arc} {
    set related [expr {[dict exists $arc related_pin] ? [dict get $arc related_pin] : "?"}]
    set pin [expr {[dict exists $arc pin] ? [dict get $arc pin] : "?"}]
    set type [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : "?"}]
    return "arc $related to $pin ($type)"
}

proc ::yowl::liberty::check_index {where name index positive} {
    if {[catch {llength $index}] || [llength $index] == 0} {
        fail "$where: $name is empty or not a list"
    }
    set previous {}
    foreach entry $index {
        if {![finite $entry]} {
            fail "$where: $name entry '$entry' is not a finite number"
        }
        if {$previous ne "" && $entry <= $previous} {
            fail "$where: $name does not increase strictly ($previous then $entry)"
        }
        set previous $entry
    }
    if {$positive && [lindex $index 0] <= 0} {
        fail "$where: $name starts at a transition of [lindex $index 0], which must be above 0"
    }
}

proc ::yowl::liberty::check_cell {tables} {
    variable table_kinds
    variable storage_keys
    if {[catch {dict size $tables}]} {
        fail "the cell tables are not a dict"
    }
    foreach key {cell area pins arcs} {
        if {![dict exists $tables $key]} {
            fail "the cell tables have no $key"
        }
    }
    set cell [dict get $tables cell]
    if {![finite [dict get $tables area]] || [dict get $tables area] <= 0} {
        fail "$cell: area '[dict get $tables area]' is not a positive number"
    }

    # pins
    set pins [dict get $tables pins]
    if {[catch {dict size $pins}] || [dict size $pins] == 0} {
        fail "$cell: pins are empty or not a dict"
    }
    dict for {pin attributes} $pins {
        if {[catch {dict size $attributes}]} {
            fail "$cell pin $pin: attributes are not a dict"
        }
        if {![dict exists $attributes direction]} {
            fail "$cell pin $pin: no direction"
        }
        switch -- [dict get $attributes direction] {
            input {set required {capacitance}}
            output {set required {function max_capacitance}}
            default {fail "$cell pin $pin: direction '[dict get $attributes direction]' is neither input nor output"}
        }
        foreach key $required {
            if {![dict exists $attributes $key] || [dict get $attributes $key] eq ""} {
                fail "$cell pin $pin: no $key"
            }
        }
        foreach key {capacitance rise_capacitance fall_capacitance max_transition max_capacitance} {
            if {[dict exists $attributes $key]} {
                set value [dict get $attributes $key]
                if {![finite $value] || $value <= 0} {
                    fail "$cell pin $pin: $key '$value' is not a positive number"
                }
            }
        }
    }
    if {[dict exists $tables pin_attributes]} {
        dict for {pin attributes} [dict get $tables pin_attributes] {
            if {![dict exists $pins $pin]} {
                fail "$cell: pin_attributes name $pin, which is not a pin"
            }
            if {[catch {dict size $attributes}]} {
                fail "$cell pin $pin: pin_attributes are not a dict"
            }
        }
    }
    if {[dict exists $tables cell_attributes] && [catch {dict size [dict get $tables cell_attributes]}]} {
        fail "$cell: cell_attributes are not a dict"
    }

    # storage
    if {[dict exists $tables storage]} {
        set storage [dict get $tables storage]
        if {[catch {dict size $storage}] || ![dict exists $storage kind] || ![dict exists $storage_keys [dict get $storage kind]]} {
            fail "$cell: storage is not an ff or latch description"
        }
        set kind [dict get $storage kind]
        if {![dict exists $storage names] || [llength [dict get $storage names]] != 2} {
            fail "$cell: $kind storage needs names of two state variables"
        }
        foreach key [dict get $storage_keys $kind required] {
            if {![dict exists $storage $key] || [dict get $storage $key] eq ""} {
                fail "$cell: $kind storage has no $key"
            }
        }
        set known [concat kind names [dict get $storage_keys $kind required] [dict get $storage_keys $kind optional]]
        foreach key [dict keys $storage] {
            if {$key ni $known} {
                fail "$cell: $kind storage has an unknown attribute $key"
            }
        }
    }

    # arcs
    if {[catch {llength [dict get $tables arcs]}]} {
        fail "$cell: arcs are not a list"
    }
    foreach arc [dict get $tables arcs] {
        if {[catch {dict size $arc}]} {
            fail "$cell: an arc is not a dict"
        }
        set label [arc_label $arc]
        if {![dict exists $arc pin]} {
            fail "$cell $label: no pin"
        }
        set pin [dict get $arc pin]
        set where "$cell pin $pin $label"
        if {![dict exists $pins $pin]} {
            fail "$where: $pin is not a pin of the cell"
        }
        foreach key {related_pin timing_type timing_sense when} {
            if {![dict exists $arc $key] || [dict get $arc $key] eq ""} {
                fail "$where: no $key"
            }
        }
        if {![dict exists $pins [dict get $arc related_pin]]} {
            fail "$where: related_pin [dict get $arc related_pin] is not a pin of the cell"
        }
        if {[dict get $arc timing_sense] ni {positive_unate negative_unate non_unate}} {
            fail "$where: timing_sense '[dict get $arc timing_sense]' is not a unateness"
        }
        foreach key {index_1 tables} {
            if {![dict exists $arc $key]} {
                fail "$where: no $key"
            }
        }
        set tables_of_arc [dict get $arc tables]
        if {[catch {dict size $tables_of_arc}] || [dict size $tables_of_arc] == 0} {
            fail "$where: tables are empty or not a dict"
        }
        set index_2 [expr {[dict exists $arc index_2] ? [dict get $arc index_2] : {}}]

        dict for {kind values} $tables_of_arc {
            set at "$where table $kind"
            if {![dict exists $table_kinds $kind]} {
                fail "$at: unknown table kind"
            }
            set class [dict get $table_kinds $kind class]
            set direction [dict get $pins $pin direction]
            if {$class eq "delay" && $direction ne "output"} {
                fail "$at: a delay table belongs on an output, $pin is an $direction"
            }
            if {$class eq "constraint" && $direction ne "input"} {
                fail "$at: a constraint table belongs on an input, $pin is an $direction"
            }
            check_index $at index_1 [dict get $arc index_1] [expr {$class eq "delay"}]
            if {$class eq "delay" || [llength $index_2] > 0} {
                check_index $at index_2 $index_2 0
            }
            if {$class eq "delay" && [lindex $index_2 0] < 0} {
                fail "$at: index_2 starts at a load of [lindex $index_2 0], which must not be negative"
            }
            set rows [llength [dict get $arc index_1]]
            if {[llength $index_2] == 0} {
                set grid [list $values]
                set rows 1
                set columns [llength [dict get $arc index_1]]
            } else {
                set grid $values
                set columns [llength $index_2]
            }
            if {[catch {llength $grid} count]} {
                fail "$at: values are not a list"
            }
            if {$count != $rows} {
                fail "$at: $count rows for $rows index entries"
            }
            set row_number 0
            foreach row $grid {
                incr row_number
                if {[catch {llength $row} count]} {
                    fail "$at: row $row_number is not a list"
                }
                if {$count != $columns} {
                    fail "$at: row $row_number has $count entries for $columns index entries"
                }
                foreach entry $row {
                    if {![finite $entry]} {
                        fail "$at: row $row_number entry '$entry' is not a finite number"
                    }
                    if {[string match *_transition $kind] && $entry <= 0} {
                        fail "$at: row $row_number holds a transition of $entry, which must be above 0"
                    }
                }
            }
        }
    }
}

# Cell group

proc ::yowl::liberty::table_text {kind template index_1 index_2 values} {
    set text "                $kind (\"$template\") \{\n"
    append text "                    index_1 (\"[join $index_1 {, }]\");\n"
    if {[llength $index_2] > 0} {
        append text "                    index_2 (\"[join $index_2 {, }]\");\n"
    } else {
        set values [list $values]
    }
    set rows {}
    foreach row $values {
        set numbers {}
        foreach entry $row {
            lappend numbers [number $entry]
        }
        lappend rows "\"[join $numbers {, }]\""
    }
    append text "                    values ([join $rows ", \\\n                        "]);\n"
    append text "                \}\n"
    return $text
}

proc ::yowl::liberty::cell_text {tables templates_var} {
    variable table_kinds
    variable pg_pins
    variable storage_keys
    upvar 1 $templates_var templates
    if {![info exists templates]} {
        set templates {}
    }
    check_cell $tables
    set cell [dict get $tables cell]
    set pins [dict get $tables pins]

    set text "    cell (\"$cell\") \{\n"
    append text "        area : [number [dict get $tables area]];\n"
    if {[dict exists $tables cell_attributes]} {
        dict for {name value} [dict get $tables cell_attributes] {
            append text "        $name : [quote $value];\n"
        }
    }

    # supplies
    dict for {name attributes} $pg_pins {
        append text "        pg_pin (\"$name\") \{\n"
        append text "            pg_type : \"[dict get $attributes pg_type]\";\n"
        append text "            voltage_name : \"$name\";\n"
        foreach key {related_bias_pin physical_connection} {
            if {[dict exists $attributes $key]} {
                append text "            $key : \"[dict get $attributes $key]\";\n"
            }
        }
        append text "        \}\n"
    }

    # storage
    if {[dict exists $tables storage]} {
        set storage [dict get $tables storage]
        set kind [dict get $storage kind]
        lassign [dict get $storage names] state inverse
        append text "        $kind (\"$state\",\"$inverse\") \{\n"
        foreach key [concat [dict get $storage_keys $kind required] [dict get $storage_keys $kind optional]] {
            if {[dict exists $storage $key]} {
                append text "            $key : \"[dict get $storage $key]\";\n"
            }
        }
        append text "        \}\n"
    }

    # pins
    foreach pin [lsort [dict keys $pins]] {
        set attributes [dict get $pins $pin]
        set direction [dict get $attributes direction]
        append text "        pin (\"$pin\") \{\n"
        append text "            direction : \"$direction\";\n"
        append text "            related_power_pin : \"VPWR\";\n"
        append text "            related_ground_pin : \"VGND\";\n"
        foreach key {capacitance rise_capacitance fall_capacitance max_transition} {
            if {[dict exists $attributes $key]} {
                append text "            $key : [number [dict get $attributes $key]];\n"
            }
        }
        if {[dict exists $attributes clock]} {
            append text "            clock : \"[dict get $attributes clock]\";\n"
        }
        if {$direction eq "output"} {
            append text "            function : \"[dict get $attributes function]\";\n"
            append text "            max_capacitance : [number [dict get $attributes max_capacitance]];\n"
        }
        if {[dict exists $tables pin_attributes $pin]} {
            dict for {name value} [dict get $tables pin_attributes $pin] {
                append text "            $name : [quote $value];\n"
            }
        }

        # timing groups
        foreach arc [dict get $tables arcs] {
            if {[dict get $arc pin] ne $pin} {
                continue
            }
            append text "            timing () \{\n"
            foreach key {related_pin timing_type timing_sense when} {
                append text "                $key : \"[dict get $arc $key]\";\n"
            }
            if {[dict exists $arc sdf_cond] && [dict get $arc sdf_cond] ne ""} {
                append text "                sdf_cond : \"[dict get $arc sdf_cond]\";\n"
            }
            set index_1 [lmap entry [dict get $arc index_1] {number $entry}]
            set index_2 {}
            if {[dict exists $arc index_2]} {
                set index_2 [lmap entry [dict get $arc index_2] {number $entry}]
            }
            set arc_tables [dict get $arc tables]
            dict for {kind properties} $table_kinds {
                if {![dict exists $arc_tables $kind]} {
                    continue
                }
                set template [template_for templates $cell $kind $index_1 $index_2]
                append text [table_text $kind $template $index_1 $index_2 [dict get $arc_tables $kind]]
            }
            append text "            \}\n"
        }
        append text "        \}\n"
    }
    append text "    \}\n"
    return $text
}

# Libraries

proc ::yowl::liberty::library_text {header libname tables_list} {
    set templates {}
    set cells {}
    set body {}
    foreach tables $tables_list {
        check_cell $tables
        set cell [dict get $tables cell]
        if {$cell in $cells} {
            fail "$cell is given twice"
        }
        lappend cells $cell
        append body [cell_text $tables templates]
    }
    if {[llength $cells] == 0} {
        fail "no cell to write into $libname"
    }
    return "[header_text $header $libname $templates]$body\}\n"
}

proc ::yowl::liberty::write_cell {tables_file out_file args} {
    if {[llength $args] > 1} {
        fail "usage: write_cell TABLESFILE OUTFILE ?HEADER?"
    }
    if {[llength $args] == 1} {
        set header [lindex $args 0]
    } elseif {[info commands ::yowl::kit::load_header] ne ""} {
        set header [::yowl::kit::load_header]
    } else {
        fail "no Liberty header for $out_file: ::yowl::kit::load_header is not loaded and none was given"
    }
    set libname [library_name $header]
    set tables [::yowl::util::read_dict $tables_file]
    if {[catch {library_text $header $libname [list $tables]} text options]} {
        if {[dict get $options -errorcode] eq "YOWL"} {
            fail "$tables_file: $text"
        }
        return -options $options $text
    }
    write_file $out_file $text
}

# Split a library in the writer's form into its header items, templates and cells.
proc ::yowl::liberty::parse_library {path} {
    set text [read_file $path]
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^library \("([^"]+)"\) \{$} [lindex $lines 0] -> name]} {
        fail "$path: first line is not a library group in the writer's form"
    }
    if {[lindex $lines end] ne "\}"} {
        fail "$path: last line does not close the library group"
    }

    set header {}
    set templates {}
    set cells {}
    set section header
    set count [expr {[llength $lines] - 1}]
    for {set number 1} {$number < $count} {incr number} {
        set line [lindex $lines $number]
        set at "$path:[expr {$number + 1}]"
        if {[regexp {^    [a-z_]+ ?\(.*\);$|^    [a-z_]+ : .*;$} $line]} {
            if {$section ne "header"} {
                fail "$at: header attribute after the templates or cells"
            }
            lappend header $line
            continue
        }
        if {![regexp {^    ([a-z_]+) \((.*)\) \{$} $line -> group argument]} {
            fail "$at: line is not in the writer's form"
        }

        # group body up to its closing brace at the same depth
        set body [list $line]
        while {1} {
            incr number
            if {$number >= $count} {
                fail "$at: $group group is not closed"
            }
            set inner [lindex $lines $number]
            lappend body $inner
            if {$inner eq "    \}"} {
                break
            }
            if {![string match "        *" $inner]} {
                fail "$path:[expr {$number + 1}]: line is not in the writer's form"
            }
        }
        set body [join $body \n]

        switch -- $group {
            lu_table_template {
                if {$section eq "cells"} {
                    fail "$at: template after the cells"
                }
                set section templates
                if {![regexp {^"([^"]+)"$} $argument -> template]} {
                    fail "$at: template name is not quoted"
                }
                if {[dict exists $templates $template]} {
                    fail "$at: template $template is written twice"
                }
                dict set templates $template $body
            }
            cell {
                set section cells
                if {![regexp {^"([^"]+)"$} $argument -> cell]} {
                    fail "$at: cell name is not quoted"
                }
                lappend cells $cell $body
            }
            default {
                if {$section ne "header"} {
                    fail "$at: header group $group after the templates or cells"
                }
                lappend header $body
            }
        }
    }
    if {[llength $cells] == 0} {
        fail "$path: no cell group"
    }
    return [dict create name $name header $header templates $templates cells $cells]
}

proc ::yowl::liberty::merge {out_file libname cell_files} {
    if {[llength $cell_files] == 0} {
        fail "no cell library to merge into $out_file"
    }
    set first [lindex $cell_files 0]
    set reference [parse_library $first]
    set templates {}
    set origin {}
    set cells {}
    set cell_origin {}

    foreach path $cell_files {
        set library [expr {$path eq $first ? $reference : [parse_library $path]}]
        if {[dict get $library name] ne [dict get $reference name]} {
            fail "$path: library [dict get $library name] differs from [dict get $reference name] of $first"
        }
        if {[dict get $library header] ne [dict get $reference header]} {
            fail "$path: header differs from the header of $first"
        }
        dict for {name body} [dict get $library templates] {
            if {[dict exists $templates $name]} {
                if {[dict get $templates $name] ne $body} {
                    fail "template $name differs between [dict get $origin $name] and $path"
                }
                continue
            }
            dict set templates $name $body
            dict set origin $name $path
        }
        foreach {cell body} [dict get $library cells] {
            if {[dict exists $cell_origin $cell]} {
                fail "cell $cell is in both [dict get $cell_origin $cell] and $path"
            }
            dict set cell_origin $cell $path
            lappend cells $body
        }
    }

    set text "library (\"$libname\") \{\n"
    foreach item [dict get $reference header] {
        append text $item \n
    }
    foreach name [lsort [dict keys $templates]] {
        append text [dict get $templates $name] \n
    }
    foreach body $cells {
        append text $body \n
    }
    append text "\}\n"
    write_file $out_file $text
}

proc ::yowl::liberty::merge_main {args} {
    if {[llength $args] < 3} {
        fail "usage: yowl merge OUT LIBNAME CELLFILE..."
    }
    merge [lindex $args 0] [lindex $args 1] [lrange $args 2 end]
}
