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

# DIGEST is required, or optional for a file written before the digest line existed. A file that
# has the line is checked either way.
proc ::yowl::tables::read {path {digest required}} {
    if {$digest ni {required optional}} {
        fail "tables digest must be required or optional, not '$digest'"
    }
    lassign [unseal $path [read_file $path rb]] body sealed
    if {!$sealed && $digest eq "required"} {
        fail "$path: the last line is not the sha256 line, so the file is cut or older than the digest"
    }
    set lines {}
    foreach line [split [encoding convertfrom utf-8 $body] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    set tables [join $lines \n]
    if {![is_dict $tables]} {
        fail "$path is not a Tcl dict"
    }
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
    write_file $path [encoding convertto utf-8 [seal $text]] wb
}

# Digest line

# TEXT with its last line added, the SHA-256 of the UTF-8 bytes of TEXT
proc ::yowl::tables::seal {text} {
    if {$text ne "" && [string index $text end] ne "\n"} {
        append text \n
    }
    return "$text# sha256 [::sha2::sha256 -hex -- [encoding convertto utf-8 $text]]\n"
}

# The body of BYTES, every byte before the sha256 line, and whether that line is there. A last
# line that starts like a sha256 line but is cut or garbled fails even where the digest is optional.
proc ::yowl::tables::unseal {path bytes} {
    set start [string last \n [string range $bytes 0 end-1]]
    set last [string range $bytes [expr {$start + 1}] end]
    if {![string match "# sha256*" $last]} {
        return [list $bytes 0]
    }
    if {![regexp {^# sha256 ([0-9a-f]{64})\n$} $last -> stated]} {
        fail "$path: the sha256 line is cut or garbled"
    }
    set body [string range $bytes 0 $start]
    if {[::sha2::sha256 -hex -- $body] ne $stated} {
        fail "$path: the sha256 line does not match the body, so the file changed after it was written"
    }
    return [list $body 1]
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
