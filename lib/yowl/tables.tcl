# Tables files: build/tables/CELL.tcl, the values that measuring hands to writing
namespace eval ::yowl::tables {
    namespace path ::yowl::util

    # sections, under Liberty's names where Liberty has one
    variable required {cell area normalized_voltage pins timing report}
    variable optional {storage cell_attributes pin_attributes code_digest leakage_power cell_leakage_power internal_power}

    # keys of a pin and of a timing group; the writer writes every one of them
    variable pin_keys {direction capacitance rise_capacitance fall_capacitance max_transition max_capacitance clock function}
    variable group_keys {pin related_pin timing_type timing_sense when sdf_cond index_1 index_2 tables ecsm_waveform}

    # timing types by table class
    variable timing_types {
        delay {rising_edge falling_edge combinational combinational_rise combinational_fall clear preset
            three_state_enable three_state_disable}
        constraint {setup_rising setup_falling hold_rising hold_falling recovery_rising recovery_falling
            removal_rising removal_falling min_pulse_width}
    }

    # table kinds in the order they are written, with their template prefix and variables
    variable table_kinds {
        cell_rise       {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        rise_transition {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        cell_fall       {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        fall_transition {class delay prefix del variables {input_net_transition total_output_net_capacitance}}
        rise_constraint {class constraint prefix vio variables {related_pin_transition constrained_pin_transition}}
        fall_constraint {class constraint prefix vio variables {related_pin_transition constrained_pin_transition}}
        rise_power      {class power prefix pwr variables {input_transition_time total_output_net_capacitance}}
        fall_power      {class power prefix pwr variables {input_transition_time total_output_net_capacitance}}
    }

    variable storage_keys {
        ff    {required {clocked_on next_state} optional {clear preset clear_preset_var1 clear_preset_var2}}
        latch {required {enable data_in} optional {clear preset clear_preset_var1 clear_preset_var2}}
    }
}

proc ::yowl::tables::path {cell} {
    return [build_dir tables $cell.tcl]
}

proc ::yowl::tables::read {path} {
    set tables [read_dict $path]
    if {[catch {check $tables} message options]} {
        if {[dict get $options -errorcode] eq "YOWL"} {
            fail "$path: $message"
        }
        return -options $options $message
    }
    return $tables
}

# one section a line, so a diff of two builds reads by section
proc ::yowl::tables::write {path tables generator} {
    check $tables
    set text "# tables of [dict get $tables cell], written by $generator\n"
    dict for {section value} $tables {
        append text [list $section $value] \n
    }
    write_file $path $text
}

# every timing group of the cell, arc by arc
proc ::yowl::tables::groups {tables} {
    set groups {}
    dict for {arc arc_groups} [dict get $tables timing] {
        lappend groups {*}$arc_groups
    }
    return $groups
}

proc ::yowl::tables::arc_label {group} {
    lassign [lmap key {related_pin pin timing_type} {
        expr {[dict exists $group $key] ? [dict get $group $key] : "?"}
    }] related pin type
    return "arc $related to $pin ($type)"
}

proc ::yowl::tables::elements {text what} {
    if {[catch {llength $text}]} {
        fail "$what is not a well-formed list"
    }
    return $text
}
