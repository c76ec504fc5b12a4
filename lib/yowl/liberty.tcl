# Liberty writer: one cell file from its tables file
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

    variable pg_pins {
        VPWR {pg_type primary_power related_bias_pin VPB}
        VGND {pg_type primary_ground related_bias_pin VNB}
        VPB  {pg_type nwell physical_connection device_layer}
        VNB  {pg_type pwell physical_connection device_layer}
    }

    variable prefix sky130_fd_sc_hd__
}

# Numbers and text

# Seven significant digits, never in exponent form, so every index and value reads the same way.
proc ::yowl::liberty::format_value {value} {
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
    set voltage_map [dict get $header voltage_map]
    if {[catch {dict size $voltage_map}]} {
        fail "header voltage_map is not a dict"
    }
    foreach supply {VPWR VGND VPB VNB} {
        if {![dict exists $voltage_map $supply]} {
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
        set kind [expr {[dict exists $template power] ? "power_lut_template" : "lu_table_template"}]
        append text "    $kind (\"$name\") \{\n"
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
    set table_kinds $::yowl::tables::table_kinds
    upvar 1 $templates_var templates
    set prefix [dict get $table_kinds $kind prefix]
    lassign [dict get $table_kinds $kind variables] variable_1 variable_2

    set template [dict create variable_1 $variable_1]
    # a power table's template is a power_lut_template
    if {[dict get $table_kinds $kind class] eq "power"} {
        set template [dict create power 1 variable_1 $variable_1]
    }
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

# Cell group

proc ::yowl::liberty::table_text {kind template index_1 index_2 values {inner {}}} {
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
            lappend numbers [format_value $entry]
        }
        lappend rows "\"[join $numbers {, }]\""
    }
    append text "                    values ([join $rows ", \\\n                        "]);\n"
    append text $inner
    append text "                \}\n"
    return $text
}

proc ::yowl::liberty::cell_text {tables templates_var} {
    upvar 1 $templates_var templates
    if {![info exists templates]} {
        set templates {}
    }
    ::yowl::tables::check $tables
    set cell [dict get $tables cell]

    set text "    cell (\"$cell\") \{\n"
    append text "        area : [format_value [dict get $tables area]];\n"
    if {[dict exists $tables cell_attributes]} {
        dict for {name value} [dict get $tables cell_attributes] {
            append text "        $name : [quote $value];\n"
        }
    }
    append text [leakage_text $tables]
    append text [pg_pin_text]
    append text [storage_text $tables]
    foreach pin [lsort [dict keys [dict get $tables pins]]] {
        append text [pin_text $tables $pin templates]
    }
    append text "    \}\n"
    return $text
}

proc ::yowl::liberty::leakage_text {tables} {
    if {![dict exists $tables leakage_power]} {
        return ""
    }
    set text "        cell_leakage_power : [format_value [dict get $tables cell_leakage_power]];\n"
    foreach state [dict get $tables leakage_power] {
        append text "        leakage_power () \{\n"
        append text "            value : [format_value [dict get $state value]];\n"
        append text "            when : \"[dict get $state when]\";\n"
        append text "        \}\n"
    }
    return $text
}

proc ::yowl::liberty::pg_pin_text {} {
    variable pg_pins
    set text ""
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
    return $text
}

proc ::yowl::liberty::storage_text {tables} {
    set storage_keys $::yowl::tables::storage_keys
    if {![dict exists $tables storage]} {
        return ""
    }
    set storage [dict get $tables storage]
    set kind [dict get $storage kind]
    lassign [dict get $storage names] state inverse
    set text "        $kind (\"$state\",\"$inverse\") \{\n"
    foreach key [concat [dict get $storage_keys $kind required] [dict get $storage_keys $kind optional]] {
        if {[dict exists $storage $key]} {
            append text "            $key : \"[dict get $storage $key]\";\n"
        }
    }
    append text "        \}\n"
    return $text
}

proc ::yowl::liberty::pin_text {tables pin templates_var} {
    upvar 1 $templates_var templates
    set attributes [dict get $tables pins $pin]
    set direction [dict get $attributes direction]

    set text "        pin (\"$pin\") \{\n"
    append text "            direction : \"$direction\";\n"
    append text "            related_power_pin : \"VPWR\";\n"
    append text "            related_ground_pin : \"VGND\";\n"
    foreach key {capacitance rise_capacitance fall_capacitance max_transition} {
        if {[dict exists $attributes $key]} {
            append text "            $key : [format_value [dict get $attributes $key]];\n"
        }
    }
    if {[dict exists $attributes clock]} {
        append text "            clock : \"[dict get $attributes clock]\";\n"
    }
    if {$direction eq "output"} {
        append text "            function : \"[dict get $attributes function]\";\n"
        append text "            max_capacitance : [format_value [dict get $attributes max_capacitance]];\n"
    }
    if {[dict exists $tables pin_attributes $pin]} {
        dict for {name value} [dict get $tables pin_attributes $pin] {
            append text "            $name : [quote $value];\n"
        }
    }

    foreach group [::yowl::tables::groups $tables] {
        if {[dict get $group pin] eq $pin} {
            append text [timing_text $tables $group templates]
        }
    }
    append text [internal_power_text $tables $pin templates]
    append text "        \}\n"
    return $text
}

proc ::yowl::liberty::timing_text {tables group templates_var} {
    set table_kinds $::yowl::tables::table_kinds
    upvar 1 $templates_var templates
    set cell [dict get $tables cell]

    set text "            timing () \{\n"
    foreach key {related_pin timing_type timing_sense when} {
        append text "                $key : \"[dict get $group $key]\";\n"
    }
    if {[dict exists $group sdf_cond] && [dict get $group sdf_cond] ne ""} {
        append text "                sdf_cond : \"[dict get $group sdf_cond]\";\n"
    }
    set where "$cell pin [dict get $group pin] [::yowl::tables::arc_label $group]"
    set index_1 [index_text $where index_1 [dict get $group index_1]]
    set index_2 {}
    if {[dict exists $group index_2]} {
        set index_2 [index_text $where index_2 [dict get $group index_2]]
    }
    set group_tables [dict get $group tables]
    dict for {kind properties} $table_kinds {
        if {![dict exists $group_tables $kind]} {
            continue
        }
        set template [template_for templates $cell $kind $index_1 $index_2]
        set inner [waveform_text $tables $group $kind templates]
        append text [table_text $kind $template $index_1 $index_2 [dict get $group_tables $kind] $inner]
    }
    append text "            \}\n"
    return $text
}

# Internal power, one group for each related pin and when. The rise and fall arcs of
# dlclkp_2 each give one table of a group, each table on its own arc's index.
proc ::yowl::liberty::internal_power_text {tables pin templates_var} {
    upvar 1 $templates_var templates
    if {![dict exists $tables internal_power]} {
        return ""
    }
    set cell [dict get $tables cell]
    set merged {}
    dict for {arc power_groups} [dict get $tables internal_power] {
        foreach group $power_groups {
            if {[dict get $group pin] ne $pin} {
                continue
            }
            set key [list [dict get $group related_pin] [dict get $group when]]
            foreach kind {rise_power fall_power} {
                if {![dict exists $group tables $kind]} {
                    continue
                }
                dict set merged $key $kind [dict create arc $arc index_1 [dict get $group index_1] \
                    index_2 [dict get $group index_2] values [dict get $group tables $kind]]
            }
        }
    }

    set text ""
    dict for {key kinds} $merged {
        lassign $key related when
        append text "            internal_power () \{\n"
        if {$related ne ""} {
            append text "                related_pin : \"$related\";\n"
        }
        if {$when ne "1"} {
            append text "                when : \"$when\";\n"
        }
        foreach kind {rise_power fall_power} {
            if {![dict exists $kinds $kind]} {
                continue
            }
            set table [dict get $kinds $kind]
            set where "$cell pin $pin internal_power of [dict get $table arc]"
            set index_1 [index_text $where index_1 [dict get $table index_1]]
            set index_2 {}
            if {[llength [dict get $table index_2]]} {
                set index_2 [index_text $where index_2 [dict get $table index_2]]
            }
            set template [template_for templates $cell $kind $index_1 $index_2]
            append text [table_text $kind $template $index_1 $index_2 [dict get $table values]]
        }
        append text "            \}\n"
    }
    return $text
}

# an index as written, which must still increase strictly after rounding to seven digits
proc ::yowl::liberty::index_text {where name index} {
    set written [lmap entry $index {format_value $entry}]
    foreach previous [lrange $written 0 end-1] next [lrange $written 1 end] {
        if {$next <= $previous} {
            fail "$where: $name is written as $previous then $next"
        }
    }
    return $written
}

# Libraries

proc ::yowl::liberty::library_text {header libname tables_list} {
    set templates {}
    set cells {}
    set body {}
    foreach tables $tables_list {
        set cell [dict get $tables cell]
        if {$cell in $cells} {
            fail "$cell is given twice"
        }
        lappend cells $cell
        check_waveforms $header $tables
        append body [cell_text $tables templates]
    }
    if {[llength $cells] == 0} {
        fail "no cell to write into $libname"
    }
    return "[header_text $header $libname $templates]$body\}\n"
}

proc ::yowl::liberty::write_cell {tables_file out_file header} {
    set tables [::yowl::tables::read $tables_file]
    if {[catch {library_text $header [library_name $header] [list $tables]} text options]} {
        if {[dict get $options -errorcode] eq "YOWL"} {
            fail "$tables_file: $text"
        }
        return -options $options $text
    }
    write_file $out_file $text
}

proc ::yowl::liberty::main {args} {
    if {[llength $args] != 1} {
        fail "usage: yowl write CELL"
    }
    set cell [lindex $args 0]
    set library [build_dir lib cells $cell.lib]
    write_cell [::yowl::tables::path $cell] $library [::yowl::kit::load_header]
    puts "$cell: written to $library"
}
