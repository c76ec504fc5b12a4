# ECSM output waveforms: the writer's groups and its checks on them
namespace eval ::yowl::liberty {}

# A delay group is one whose tables are delay tables, whatever its timing_type, so CLK to GCLK
# (combinational_rise, combinational_fall) carries waveforms as CLK to Q does.
proc ::yowl::liberty::delay_group {group} {
    set table_kinds $::yowl::tables::table_kinds
    foreach kind [dict keys [dict get $group tables]] {
        if {[dict exists $table_kinds $kind] && [dict get $table_kinds $kind class] eq "delay"} {
            return 1
        }
    }
    return 0
}

proc ::yowl::liberty::voltage_template {templates_var voltages} {
    upvar 1 $templates_var templates
    set name ecsm_voltage_[llength $voltages]
    set template [dict create variable_1 normalized_voltage index_1 $voltages]
    if {[dict exists $templates $name] && [dict get $templates $name] ne $template} {
        fail "$name is declared with voltages [dict get $templates $name index_1] and [join $voltages {, }]"
    }
    dict set templates $name $template
    return $name
}

# One ecsm_waveform group per point of a transition table, numbered row-major (slew index
# times the number of loads, plus the load index)
proc ::yowl::liberty::waveform_text {tables group kind templates_var} {
    upvar 1 $templates_var templates
    if {![dict exists $group ecsm_waveform $kind]} {
        return ""
    }
    set where "[dict get $tables cell] pin [dict get $group pin] [::yowl::tables::arc_label $group]"
    set voltages [index_text $where normalized_voltage [dict get $tables normalized_voltage]]
    voltage_template templates $voltages
    set index_1 "                        index_1 (\"[join $voltages {, }]\");\n"

    set text ""
    set point 0
    foreach row [dict get $group ecsm_waveform $kind] {
        foreach times $row {
            append text "                    ecsm_waveform (\"$point\") \{\n"
            append text $index_1
            append text "                        values (\"[join [lmap time $times {format_value $time}] {, }]\");\n"
            append text "                    \}\n"
            incr point
        }
    }
    return $text
}

# Checks

# the unit of the last of seven significant digits, as format_value prints VALUE
proc ::yowl::liberty::printed_unit {value} {
    set value [format_value $value]
    if {$value == 0} {
        return 0.0
    }
    return [expr {10.0 ** (floor(log10(abs($value))) - 6)}]
}

# position of a header threshold among the recorded voltages
proc ::yowl::liberty::voltage_level {voltages header key} {
    set level [lsearch -real $voltages [expr {[dict get $header $key] / 100.0}]]
    if {$level < 0} {
        fail "the header's $key of [dict get $header $key] % is not among the normalized voltages [join $voltages {, }]"
    }
    return $level
}

# Every waveform of every delay group against its own tables, before the cell is written. The
# shape (a waveform for every point, a time for every voltage) is the tables check's.
proc ::yowl::liberty::check_waveforms {header tables} {
    check_header $header
    ::yowl::tables::check $tables
    set cell [dict get $tables cell]
    set voltages [dict get $tables normalized_voltage]
    index_text "$cell normalized_voltage" normalized_voltage $voltages
    set derate [dict get $header slew_derate_from_library]
    if {![finite $derate] || $derate <= 0} {
        fail "header slew_derate_from_library '$derate' is not a positive number"
    }

    foreach group [::yowl::tables::groups $tables] {
        if {![delay_group $group]} {
            if {[dict exists $group ecsm_waveform]} {
                fail "$cell [::yowl::tables::arc_label $group] is no delay arc but carries waveforms"
            }
            continue
        }
        foreach kind {rise_transition fall_transition} {
            set present [dict exists $group tables $kind]
            set waveform [dict exists $group ecsm_waveform $kind]
            if {$present && !$waveform} {
                fail "$cell [::yowl::tables::arc_label $group] when [dict get $group when]: $kind has no waveforms"
            }
            if {$waveform && !$present} {
                fail "$cell [::yowl::tables::arc_label $group] when [dict get $group when]: waveforms for $kind, which the group does not hold"
            }
            if {$present} {
                check_edge $header $tables $group [string map {_transition {}} $kind] $voltages $derate
            }
        }
    }
}

proc ::yowl::liberty::check_edge {header tables group edge voltages derate} {
    set label "[dict get $tables cell] [::yowl::tables::arc_label $group] when [dict get $group when] $edge"
    set delay_level [voltage_level $voltages $header output_threshold_pct_$edge]
    set lower_level [voltage_level $voltages $header slew_lower_threshold_pct_$edge]
    set upper_level [voltage_level $voltages $header slew_upper_threshold_pct_$edge]
    set index_1 [dict get $group index_1]
    set index_2 [dict get $group index_2]
    set delays [dict get $group tables cell_$edge]
    set transitions [dict get $group tables ${edge}_transition]
    set waveforms [dict get $group ecsm_waveform ${edge}_transition]

    set point 0
    foreach slew $index_1 delay_row $delays transition_row $transitions waveform_row $waveforms {
        foreach load $index_2 delay $delay_row transition $transition_row times $waveform_row {
            set at "$label point $point (slew $slew, load $load)"
            set written [lmap time $times {format_value $time}]

            # delay
            set crossing [lindex $written $delay_level]
            set printed [format_value $delay]
            if {abs($crossing - $printed) > ([printed_unit $crossing] + [printed_unit $printed]) / 2.0} {
                fail "$at: the [lindex $voltages $delay_level] crossing $crossing ns is not cell_$edge $printed ns"
            }

            # transition
            set lower [lindex $written $lower_level]
            set upper [lindex $written $upper_level]
            set span [expr {($edge eq "rise" ? $upper - $lower : $lower - $upper) / $derate}]
            set printed [format_value $transition]
            set limit [expr {([printed_unit $lower] + [printed_unit $upper]) / 2.0 / $derate + [printed_unit $printed] / 2.0}]
            if {abs($span - $printed) > $limit} {
                fail "$at: the [lindex $voltages $lower_level] to [lindex $voltages $upper_level] span [format %.7g $span] ns is not ${edge}_transition $printed ns"
            }

            # direction
            foreach earlier [lrange $written 0 end-1] later [lrange $written 1 end] voltage [lrange $voltages 1 end] {
                if {($edge eq "rise" && $later < $earlier) || ($edge eq "fall" && $later > $earlier)} {
                    fail "$at: the $voltage crossing $later ns is out of order after $earlier ns"
                }
            }
            incr point
        }
    }
}
