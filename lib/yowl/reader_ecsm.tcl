# ECSM output waveforms read back from a written Liberty file
namespace eval ::yowl::reader {}

# numbers of one quoted list ("0.05, 0.1, ..."), each finite
proc ::yowl::reader::number_list {path line what value} {
    if {[catch {llength $value} count] || $count != 1} {
        ::yowl::util::fail "$path:$line: $what is not one quoted list of numbers"
    }
    set numbers {}
    foreach item [split [lindex $value 0] ,] {
        set item [string trim $item]
        if {![::yowl::util::finite $item]} {
            ::yowl::util::fail "$path:$line: $what holds '$item', which is not a finite number"
        }
        lappend numbers $item
    }
    return $numbers
}

# two lists equal entry by entry as numbers, so 0.50 is 0.5
proc ::yowl::reader::same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach one $first other $second {
        if {$one != $other} {
            return 0
        }
    }
    return 1
}

proc ::yowl::reader::increasing {path line what numbers} {
    foreach previous [lrange $numbers 0 end-1] next [lrange $numbers 1 end] {
        if {$next <= $previous} {
            ::yowl::util::fail "$path:$line: $what does not increase strictly ($previous, then $next)"
        }
    }
    return $numbers
}

# attributes of one group by name, as {value line}; a name given twice fails
proc ::yowl::reader::attribute_map {group path what} {
    set map {}
    foreach attribute [dict get $group attributes] {
        lassign $attribute name value line
        if {[dict exists $map $name]} {
            ::yowl::util::fail "$path:$line: $what gives $name again (first on line [lindex [dict get $map $name] 1])"
        }
        dict set map $name [list $value $line]
    }
    return $map
}

proc ::yowl::reader::group_label {group} {
    return "[dict get $group name] ([join [dict get $group arguments] {, }])"
}

# voltages of the library's one lu_table_template whose variable_1 is normalized_voltage
proc ::yowl::reader::ecsm_voltages {library path} {
    set templates {}
    foreach group [dict get $library groups] {
        if {[dict get $group name] ne "lu_table_template"} {
            continue
        }
        foreach attribute [dict get $group attributes] {
            if {[lindex $attribute 0] eq "variable_1" && [lindex $attribute 1] eq "normalized_voltage"} {
                lappend templates $group
                break
            }
        }
    }
    if {![llength $templates]} {
        ::yowl::util::fail "$path:[dict get $library line]: no lu_table_template has variable_1 normalized_voltage"
    }
    set template [lindex $templates 0]
    set label [group_label $template]
    if {[llength $templates] > 1} {
        set second [lindex $templates 1]
        ::yowl::util::fail "$path:[dict get $second line]: [group_label $second] is a second normalized_voltage template" \
            "after $label on line [dict get $template line]"
    }

    set attributes [attribute_map $template $path $label]
    if {![dict exists $attributes index_1]} {
        ::yowl::util::fail "$path:[dict get $template line]: $label has no index_1"
    }
    lassign [dict get $attributes index_1] value line
    set voltages [increasing $path $line "$label index_1" [number_list $path $line "$label index_1" $value]]
    # a normalized voltage is a fraction of VDD
    foreach voltage $voltages {
        if {$voltage < 0 || $voltage > 1} {
            ::yowl::util::fail "$path:$line: $label index_1 holds $voltage, which is not a fraction of VDD between 0 and 1"
        }
    }
    return $voltages
}

# ecsm_waveform groups of one transition table by point number; COUNT is the table's number of points
proc ::yowl::reader::ecsm_groups {table count path} {
    set label [dict get $table name]
    set groups {}
    foreach group [dict get $table groups] {
        if {[dict get $group name] ne "ecsm_waveform"} {
            continue
        }
        set line [dict get $group line]
        set arguments [dict get $group arguments]
        set number [lindex $arguments 0]

        # Decimal only, because Tcl reads 010 as octal 8
        if {[llength $arguments] != 1 || ![regexp {^(0|[1-9][0-9]*)$} $number]} {
            ::yowl::util::fail "$path:$line: $label ecsm_waveform ([join $arguments {, }]) is not numbered by one whole number"
        }
        if {$number >= $count} {
            ::yowl::util::fail "$path:$line: $label ecsm_waveform $number is outside the table's $count points"
        }
        if {[dict exists $groups $number]} {
            ::yowl::util::fail "$path:$line: $label ecsm_waveform $number is given again" \
                "(first on line [dict get $groups $number line])"
        }
        dict set groups $number $group
    }
    return $groups
}

# crossing times of one ecsm_waveform group, on exactly the template's voltages
proc ::yowl::reader::ecsm_times {group what voltages path} {
    set attributes [attribute_map $group $path $what]
    foreach key {index_1 values} {
        if {![dict exists $attributes $key]} {
            ::yowl::util::fail "$path:[dict get $group line]: $what has no $key"
        }
    }

    lassign [dict get $attributes index_1] value line
    set index [increasing $path $line "$what index_1" [number_list $path $line "$what index_1" $value]]
    if {![same_numbers $index $voltages]} {
        ::yowl::util::fail "$path:$line: $what index_1 ([join $index {, }]) differs from the template's voltages ([join $voltages {, }])"
    }

    lassign [dict get $attributes values] value line
    set times [number_list $path $line "$what values" $value]
    if {[llength $times] != [llength $voltages]} {
        ::yowl::util::fail "$path:$line: $what holds [llength $times] times for [llength $voltages] voltages"
    }
    return $times
}

# One rise_transition or fall_transition group as a waveform table for ::yowl::table::lookup_waveform.
# The direction of the times is left alone, so a swapped waveform reaches the comparison with fresh runs.
proc ::yowl::reader::ecsm_table {table voltages path} {
    set label [dict get $table name]
    set attributes [attribute_map $table $path $label]
    set axes {}
    foreach axis {index_1 index_2} {
        if {![dict exists $attributes $axis]} {
            ::yowl::util::fail "$path:[dict get $table line]: $label has no $axis"
        }
        lassign [dict get $attributes $axis] value line
        dict set axes $axis [increasing $path $line "$label $axis" [number_list $path $line "$label $axis" $value]]
    }
    set slews [dict get $axes index_1]
    set loads [dict get $axes index_2]

    set groups [ecsm_groups $table [expr {[llength $slews] * [llength $loads]}] $path]
    set values {}
    set number 0
    foreach slew $slews {
        set row {}
        foreach load $loads {
            if {![dict exists $groups $number]} {
                ::yowl::util::fail "$path:[dict get $table line]: $label has no ecsm_waveform $number (slew $slew, load $load)"
            }
            lappend row [ecsm_times [dict get $groups $number] "$label ecsm_waveform $number" $voltages $path]
            incr number
        }
        lappend values $row
    }
    return [dict create index_1 $slews index_2 $loads values $values]
}
