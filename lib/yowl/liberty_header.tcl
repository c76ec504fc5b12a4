# Kit header scan: the library header and the index vectors of one cell
namespace eval ::yowl::reader {
    # library-level simple attributes, kept in this order
    variable header_attributes {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
        default_max_transition default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage delay_model
    }
    # all but the units, the condition name and the delay model
    variable numeric_attributes [lsearch -all -inline -not -regexp $header_attributes \
        {_unit$|^default_operating_conditions$|^delay_model$}]
    variable condition_attributes {voltage process temperature tree_type}

    variable delay_variables {input_net_transition total_output_net_capacitance}
    variable constraint_variables {related_pin_transition constrained_pin_transition}
}

# Liberty header

# Parses the header from an open channel up to the first cell group. Returns
# {header HEADER templates TEMPLATES cell_line LINE} with state left after that line.
proc ::yowl::reader::parse_header {channel file stateVar} {
    variable header_attributes
    variable numeric_attributes
    variable condition_attributes
    upvar 1 $stateVar state

    set stack {}
    set values {}
    set conditions {}
    set voltages {}
    set templates {}
    set cell_line ""
    while {[set parts [next_line $channel $file state]] ne ""} {
        set number [dict get $state number]
        set line [lindex $parts end]
        if {[regexp {^\s*cell\s*\(} $line]} {
            if {[llength $stack] != 1} {
                ::yowl::util::fail "$file:$number: cell group outside the library group"
            }
            set cell_line $line
            break
        }
        lassign $parts kind name text
        set depth [llength $stack]
        if {$depth == 0 && $kind ne "group"} {
            ::yowl::util::fail "$file:$number: cannot parse: [string trim $line] (outside the library group)"
        }
        switch -- $kind {
            group {
                if {$depth == 0} {
                    if {$name ne "library"} {
                        ::yowl::util::fail "$file:$number: expected the library group, found $name"
                    }
                    dict set values library [lindex [arguments $file $number $text 1] 0]
                }
                if {$depth == 1 && $name in {operating_conditions lu_table_template}} {
                    set label [lindex [arguments $file $number $text 1] 0]
                    if {$name eq "operating_conditions"} {
                        if {[dict exists $conditions $label]} {
                            ::yowl::util::fail "$file:$number: operating_conditions $label given twice"
                        }
                        dict set conditions $label {}
                    } else {
                        dict set templates $label {}
                    }
                    lappend stack [list $name $label]
                } else {
                    lappend stack [list $name {}]
                }
            }
            close {
                set stack [lrange $stack 0 end-1]
                if {[llength $stack] == 0} {
                    ::yowl::util::fail "$file:$number: library group closed before any cell"
                }
            }
            simple {
                if {$depth == 1 && $name in $header_attributes} {
                    if {[dict exists $values $name]} {
                        ::yowl::util::fail "$file:$number: $name given twice"
                    }
                    if {$name in $numeric_attributes} {
                        require_number $file $number $name $text
                    }
                    dict set values $name $text
                } elseif {$depth == 2 && [lindex $stack end 0] eq "operating_conditions" && $name in $condition_attributes} {
                    if {$name ne "tree_type"} {
                        require_number $file $number $name $text
                    }
                    dict set conditions [lindex $stack end 1] $name $text
                } elseif {$depth == 2 && [lindex $stack end 0] eq "lu_table_template" && [regexp {^variable_(\d)$} $name -> slot]} {
                    dict set templates [lindex $stack end 1] $slot $text
                }
            }
            complex {
                if {$depth == 1 && $name eq "capacitive_load_unit"} {
                    set unit [arguments $file $number $text 2]
                    require_number $file $number $name [lindex $unit 0]
                    dict set values capacitive_load_unit $unit
                } elseif {$depth == 1 && $name eq "voltage_map"} {
                    lassign [arguments $file $number $text 2] supply volts
                    require_number $file $number "voltage_map $supply" $volts
                    if {[dict exists $voltages $supply]} {
                        ::yowl::util::fail "$file:$number: voltage_map $supply given twice"
                    }
                    dict set voltages $supply $volts
                }
            }
        }
    }
    if {$cell_line eq ""} {
        ::yowl::util::fail "$file: no cell group found after the library header"
    }

    # required keys, in a fixed order
    set header {}
    foreach key [list library {*}[lrange $header_attributes 0 4] capacitive_load_unit {*}[lrange $header_attributes 5 end]] {
        if {![dict exists $values $key]} {
            ::yowl::util::fail "$file: library header has no $key"
        }
        dict set header $key [dict get $values $key]
    }
    if {[dict size $conditions] == 0} {
        ::yowl::util::fail "$file: library header has no operating_conditions"
    }
    dict for {label condition} $conditions {
        foreach key $condition_attributes {
            if {![dict exists $condition $key]} {
                ::yowl::util::fail "$file: operating_conditions $label has no $key"
            }
        }
        dict set conditions $label [dict create {*}[concat {*}[lmap key $condition_attributes {list $key [dict get $condition $key]}]]]
    }
    if {![dict exists $conditions [dict get $header default_operating_conditions]]} {
        ::yowl::util::fail "$file: default_operating_conditions [dict get $header default_operating_conditions] names no operating_conditions group"
    }
    dict set header operating_conditions $conditions
    if {[dict size $voltages] == 0} {
        ::yowl::util::fail "$file: library header has no voltage_map"
    }
    dict set header voltage_map $voltages

    # template variables as a list, variable_1 first
    dict for {label slots} $templates {
        set variables {}
        for {set slot 1} {[dict exists $slots $slot]} {incr slot} {
            lappend variables [dict get $slots $slot]
        }
        if {[llength $variables] != [dict size $slots]} {
            ::yowl::util::fail "$file: lu_table_template $label has a gap in its variables"
        }
        dict set templates $label $variables
    }
    return [list header $header templates $templates cell_line $cell_line]
}

proc ::yowl::reader::read_header {path} {
    set channel [open_file $path]
    set state [new_state]
    try {
        set parsed [parse_header $channel $path state]
    } finally {
        close $channel
    }
    return [dict get $parsed header]
}

# Cell index vectors

proc ::yowl::reader::index_values {file number name text} {
    set items [arguments $file $number $text 1]
    set values {}
    foreach item [split [lindex $items 0] ,] {
        lappend values [require_number $file $number $name [string trim $item]]
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            ::yowl::util::fail "$file:$number: $name is not increasing: [join $values {, }]"
        }
    }
    return $values
}

proc ::yowl::reader::cell_indices {path cell} {
    variable delay_variables
    variable constraint_variables
    set channel [open_file $path]
    set state [new_state]
    try {
        set parsed [parse_header $channel $path state]
        set templates [dict replace [dict get $parsed templates] scalar {}]

        # find the cell group
        set line [dict get $parsed cell_line]
        set pattern {^\s*cell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{\s*$}
        while {!([string first $cell $line] >= 0 && [regexp $pattern $line -> name] && $name eq $cell)} {
            if {[gets $channel line] < 0} {
                ::yowl::util::fail "$path: no cell $cell"
            }
            dict incr state number
        }

        set result {}
        set constraint {}
        set degrade {}
        set stack {cell}
        set pin {}
        set table {}
        while {[llength $stack] > 0} {
            set parts [next_line $channel $path state]
            set number [dict get $state number]
            if {$parts eq ""} {
                ::yowl::util::fail "$path:$number: cell $cell not closed at end of file"
            }
            lassign $parts kind name text
            set depth [llength $stack]
            switch -- $kind {
                group {
                    if {$name in {bus bundle cell}} {
                        ::yowl::util::fail "$path:$number: $name group in cell $cell is not supported"
                    }
                    if {$name eq "pin" && $depth == 1} {
                        set pin [dict create names [arguments $path $number $text] direction {} delay {}]
                    }
                    set items [arguments $path $number $text]
                    if {$depth == 3 && [lindex $stack 1] eq "pin" && [lindex $stack 2] eq "timing" && [llength $items] == 1} {
                        set template [lindex $items 0]
                        if {![dict exists $templates $template]} {
                            ::yowl::util::fail "$path:$number: template $template of $name is not in the library header"
                        }
                        set variables [dict get $templates $template]
                        if {$variables eq $delay_variables} {
                            set table [dict create kind delay name $name line $number]
                        } elseif {$name in {rise_constraint fall_constraint} && $variables eq $constraint_variables} {
                            set table [dict create kind constraint name $name line $number]
                        }
                    }
                    lappend stack $name
                }
                close {
                    if {$depth == 4 && $table ne ""} {
                        foreach axis {index_1 index_2} {
                            if {![dict exists $table $axis]} {
                                ::yowl::util::fail "$path:[dict get $table line]: [dict get $table name] of $cell has no $axis"
                            }
                        }
                        set indices [dict filter $table key index_*]
                        if {[dict get $table kind] eq "delay" && [dict get $pin delay] eq ""} {
                            dict set pin delay $indices
                        } elseif {[dict get $table kind] eq "constraint" && $constraint eq ""} {
                            set constraint $indices
                        }
                        set table {}
                    }
                    if {$depth == 2 && [lindex $stack 1] eq "pin"} {
                        set direction [dict get $pin direction]
                        if {$direction eq ""} {
                            ::yowl::util::fail "$path:$number: pin [dict get $pin names] of $cell has no direction"
                        }
                        if {$direction eq "output"} {
                            if {[dict get $pin delay] eq ""} {
                                ::yowl::util::fail "$path:$number: output [dict get $pin names] of $cell has no 2-D delay table"
                            }
                            foreach name [dict get $pin names] {
                                dict set result $name [dict get $pin delay]
                            }
                        }
                        set pin {}
                    }
                    set stack [lrange $stack 0 end-1]
                }
                simple {
                    if {$depth == 2 && [lindex $stack 1] eq "pin" && $name eq "direction"} {
                        dict set pin direction $text
                    }
                    if {$depth == 3 && [lindex $stack 2] eq "timing" && $name eq "violation_delay_degrade_pct"} {
                        lappend degrade [require_number $path $number $name [string trim $text {"}]]
                    }
                }
                complex {
                    if {$depth == 4 && $table ne "" && $name in {index_1 index_2}} {
                        dict set table $name [index_values $path $number $name $text]
                    }
                }
            }
        }
    } finally {
        close $channel
    }

    if {$constraint ne ""} {
        dict set result constraint $constraint
    }
    if {[llength [lsort -unique -real $degrade]] > 1} {
        ::yowl::util::fail "$path: cell $cell gives violation_delay_degrade_pct as [join [lsort -unique -real $degrade] {, }]"
    }
    if {[llength $degrade]} {
        dict set result violation_delay_degrade_pct [lindex $degrade 0]
    }
    return $result
}
