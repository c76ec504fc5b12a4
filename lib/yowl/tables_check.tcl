# Tables files: schema checks, applied on every read and write
namespace eval ::yowl::tables {}

# WHERE prefixes every message; an empty WHERE leaves it out
proc ::yowl::tables::check_index {where name index positive} {
    set at [expr {$where eq "" ? "" : "$where: "}]
    if {[catch {llength $index}] || [llength $index] == 0} {
        fail "$at$name is empty or not a list"
    }
    set previous {}
    foreach entry $index {
        if {![finite $entry]} {
            fail "$at$name entry '$entry' is not a finite number"
        }
        if {$previous ne "" && $entry <= $previous} {
            fail "$at$name does not increase strictly ($previous then $entry)"
        }
        set previous $entry
    }
    if {$positive && [lindex $index 0] <= 0} {
        fail "$at$name starts at a transition of [lindex $index 0], which must be above 0"
    }
}

proc ::yowl::tables::is_dict {value} {
    return [expr {![catch {dict size $value}]}]
}

proc ::yowl::tables::check {tables} {
    variable required
    variable optional
    if {![is_dict $tables]} {
        fail "the cell tables are not a dict"
    }
    foreach key $required {
        if {![dict exists $tables $key]} {
            fail "the cell tables have no $key"
        }
    }
    set cell [dict get $tables cell]
    foreach key [dict keys $tables] {
        if {$key ni $required && $key ni $optional} {
            fail "$cell: unknown section $key"
        }
    }
    if {![finite [dict get $tables area]] || [dict get $tables area] <= 0} {
        fail "$cell: area '[dict get $tables area]' is not a positive number"
    }
    set levels [dict get $tables normalized_voltage]
    check_index "$cell normalized_voltage" values $levels 0
    if {[lindex $levels 0] <= 0 || [lindex $levels end] >= 1} {
        fail "$cell: normalized_voltage runs from [lindex $levels 0] to [lindex $levels end], not inside 0 to 1"
    }
    if {![is_dict [dict get $tables report]]} {
        fail "$cell: report is not a dict"
    }
    check_pins $cell $tables
    check_storage $cell $tables
    check_timing $cell $tables [llength $levels]
    check_leakage $cell $tables
    check_power $cell $tables
    check_digest $cell $tables
}

# one code for every arc, so a file that --arc rewrote in part after a code change is refused
proc ::yowl::tables::check_digest {cell tables} {
    if {![dict exists $tables code_digest]} {
        return
    }
    set digests [dict get $tables code_digest]
    if {![is_dict $digests] || [dict size $digests] == 0} {
        fail "$cell: code_digest is empty or not a dict"
    }
    set first [lindex $digests 1]
    dict for {part digest} $digests {
        if {$digest ne $first} {
            fail "$cell: [lindex $digests 0] and $part were characterised by different code; characterise the whole cell again"
        }
    }
    foreach arc [dict keys [dict get $tables timing]] {
        if {![dict exists $digests $arc]} {
            fail "$cell: arc $arc has no code digest"
        }
    }
}

# text that goes between quotes in Liberty must not end the string or the statement
proc ::yowl::tables::check_text {where name value} {
    if {[regexp {["\\;{}\n]} $value]} {
        fail "$where: $name '$value' holds a character that Liberty cannot quote"
    }
}

proc ::yowl::tables::check_pins {cell tables} {
    set pins [dict get $tables pins]
    if {![is_dict $pins] || [dict size $pins] == 0} {
        fail "$cell: pins are empty or not a dict"
    }
    variable pin_keys
    dict for {pin attributes} $pins {
        if {![is_dict $attributes]} {
            fail "$cell pin $pin: attributes are not a dict"
        }
        check_text "$cell" "pin name" $pin
        foreach key [dict keys $attributes] {
            if {$key ni $pin_keys} {
                fail "$cell pin $pin: unknown attribute $key"
            }
        }
        if {[dict exists $attributes function]} {
            check_text "$cell pin $pin" function [dict get $attributes function]
        }
        if {![dict exists $attributes direction]} {
            fail "$cell pin $pin: no direction"
        }
        switch -- [dict get $attributes direction] {
            input {set needed {capacitance}}
            output {set needed {function max_capacitance}}
            default {fail "$cell pin $pin: direction '[dict get $attributes direction]' is neither input nor output"}
        }
        foreach key $needed {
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
            if {![is_dict $attributes]} {
                fail "$cell pin $pin: pin_attributes are not a dict"
            }
        }
    }
    if {[dict exists $tables cell_attributes] && ![is_dict [dict get $tables cell_attributes]]} {
        fail "$cell: cell_attributes are not a dict"
    }
}

proc ::yowl::tables::check_storage {cell tables} {
    variable storage_keys
    if {![dict exists $tables storage]} {
        dict for {pin attributes} [dict get $tables pins] {
            if {[dict exists $attributes clock]} {
                fail "$cell: clock pin $pin but no storage group"
            }
        }
        return
    }
    set storage [dict get $tables storage]
    if {![is_dict $storage] || ![dict exists $storage kind] || ![dict exists $storage_keys [dict get $storage kind]]} {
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
    dict for {key value} $storage {
        if {$key ni $known} {
            fail "$cell: $kind storage has an unknown attribute $key"
        }
        foreach text $value {
            check_text "$cell $kind storage" $key $text
        }
    }
}

proc ::yowl::tables::check_timing {cell tables levels} {
    set timing [dict get $tables timing]
    if {![is_dict $timing]} {
        fail "$cell: timing is not a dict of arcs"
    }
    set seen {}
    set edges {}
    dict for {arc groups} $timing {
        if {[catch {llength $groups}] || [llength $groups] == 0} {
            fail "$cell: arc $arc has no timing group"
        }
        foreach group $groups {
            if {![is_dict $group]} {
                fail "$cell: a timing group of $arc is not a dict"
            }
            check_group $cell [dict get $tables pins] $group $levels
            set identity [lmap key {pin related_pin timing_type when} {dict get $group $key}]
            if {[dict exists $seen $identity]} {
                fail "$cell: [arc_label $group] when [dict get $group when] is written under both [dict get $seen $identity] and $arc"
            }
            dict set seen $identity $arc

            # one group for each output edge of a related pin and when, whatever its timing_type
            foreach edge {rise fall} {
                if {![dict exists $group tables cell_$edge] && ![dict exists $group tables ${edge}_transition]} {
                    continue
                }
                set key [list [dict get $group pin] [dict get $group related_pin] [dict get $group when] $edge]
                if {[dict exists $edges $key]} {
                    fail "$cell: [dict get $group related_pin] to [dict get $group pin] $edge when [dict get $group when] is timed by both [dict get $edges $key] and $arc ([dict get $group timing_type])"
                }
                dict set edges $key "$arc ([dict get $group timing_type])"
            }
        }
    }
}

proc ::yowl::tables::check_group {cell pins group levels} {
    variable table_kinds
    variable group_keys
    variable timing_types
    set label [arc_label $group]
    if {![dict exists $group pin]} {
        fail "$cell $label: no pin"
    }
    set pin [dict get $group pin]
    set where "$cell pin $pin $label"
    if {![dict exists $pins $pin]} {
        fail "$where: $pin is not a pin of the cell"
    }
    foreach key {related_pin timing_type timing_sense when} {
        if {![dict exists $group $key] || [dict get $group $key] eq ""} {
            fail "$where: no $key"
        }
    }
    foreach key [dict keys $group] {
        if {$key ni $group_keys} {
            fail "$where: unknown key $key"
        }
    }
    foreach key {when sdf_cond} {
        if {[dict exists $group $key]} {
            check_text $where $key [dict get $group $key]
        }
    }
    set related [dict get $group related_pin]
    if {![dict exists $pins $related]} {
        fail "$where: related_pin $related is not a pin of the cell"
    }
    if {[dict get $pins $related direction] ne "input"} {
        fail "$where: related_pin $related is not an input"
    }
    if {[dict get $group timing_sense] ni {positive_unate negative_unate non_unate}} {
        fail "$where: timing_sense '[dict get $group timing_sense]' is not a unateness"
    }
    foreach key {index_1 tables} {
        if {![dict exists $group $key]} {
            fail "$where: no $key"
        }
    }
    set group_tables [dict get $group tables]
    if {![is_dict $group_tables] || [dict size $group_tables] == 0} {
        fail "$where: tables are empty or not a dict"
    }
    set index_1 [dict get $group index_1]
    set index_2 [expr {[dict exists $group index_2] ? [dict get $group index_2] : {}}]

    dict for {kind values} $group_tables {
        set at "$where table $kind"
        if {![dict exists $table_kinds $kind]} {
            fail "$at: unknown table kind"
        }
        set class [dict get $table_kinds $kind class]
        if {![dict exists $timing_types $class] || [dict get $group timing_type] ni [dict get $timing_types $class]} {
            fail "$at: timing_type [dict get $group timing_type] does not take a $class table"
        }
        # combinational_rise and combinational_fall time one output edge each
        if {[regexp {_(rise|fall)$} [dict get $group timing_type] -> edge] && ![string match *$edge* $kind]} {
            fail "$at: timing_type [dict get $group timing_type] takes no $kind table"
        }
        set direction [dict get $pins $pin direction]
        if {$class eq "delay" && $direction ne "output"} {
            fail "$at: a delay table belongs on an output, $pin is an $direction"
        }
        if {$class eq "constraint" && $direction ne "input"} {
            fail "$at: a constraint table belongs on an input, $pin is an $direction"
        }
        check_index $at index_1 $index_1 [expr {$class eq "delay"}]
        if {$class eq "delay" || [llength $index_2] > 0} {
            check_index $at index_2 $index_2 0
        }
        if {$class eq "delay" && [lindex $index_2 0] < 0} {
            fail "$at: index_2 starts at a load of [lindex $index_2 0], which must not be negative"
        }
        check_values $at $kind $values $index_1 $index_2 0
    }

    if {![dict exists $group ecsm_waveform]} {
        return
    }
    set waveforms [dict get $group ecsm_waveform]
    if {![is_dict $waveforms]} {
        fail "$where: ecsm_waveform is not a dict"
    }
    dict for {kind rows} $waveforms {
        # the rows sit in the transition table of their edge
        if {$kind ni {rise_transition fall_transition} || ![dict exists $group_tables $kind]} {
            fail "$where: ecsm_waveform of $kind, which is not a transition table of the group"
        }
        check_values "$where ecsm_waveform of $kind" $kind $rows $index_1 $index_2 $levels
    }
}

# rows against both indices; LEVELS above 0 means each entry is a list of that many crossing times
proc ::yowl::tables::check_values {at kind values index_1 index_2 levels} {
    if {[llength $index_2] == 0} {
        set grid [list $values]
        set rows 1
        set columns [llength $index_1]
    } else {
        set grid $values
        set rows [llength $index_1]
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
            set numbers [list $entry]
            if {$levels > 0} {
                if {[catch {llength $entry} count] || $count != $levels} {
                    fail "$at: row $row_number holds '$entry', not $levels crossing times"
                }
                set numbers $entry
            }
            foreach number $numbers {
                if {![finite $number]} {
                    fail "$at: row $row_number entry '$number' is not a finite number"
                }
                if {$levels == 0 && [string match *_transition $kind] && $number <= 0} {
                    fail "$at: row $row_number holds a transition of $number, which must be above 0"
                }
            }
        }
    }
}

# One 2-D table, as the interpolator takes it: index_1, index_2 and values.
# A waveform table holds a list of crossing times in each entry.
proc ::yowl::tables::check_table {table {kind scalar}} {
    if {$kind ni {scalar waveform}} {
        fail "unknown table kind '$kind'"
    }
    if {![is_dict $table]} {
        fail "table is not a dict"
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            fail "table has no $key"
        }
    }

    # indices
    foreach axis {index_1 index_2} {
        set index [elements [dict get $table $axis] $axis]
        if {[llength $index] < 2} {
            fail "$axis has [llength $index] entries, at least 2 are needed"
        }
        check_index "" $axis $index 0
        set size($axis) [llength $index]
    }

    # values
    set rows [elements [dict get $table values] values]
    if {[llength $rows] != $size(index_1)} {
        fail "values has [llength $rows] rows, index_1 has $size(index_1) entries"
    }
    set width {}
    for {set i 0} {$i < $size(index_1)} {incr i} {
        set row [elements [lindex $rows $i] "values row $i"]
        if {[llength $row] != $size(index_2)} {
            fail "values row $i has [llength $row] entries, index_2 has $size(index_2)"
        }
        for {set j 0} {$j < $size(index_2)} {incr j} {
            set entry [lindex $row $j]
            if {$kind eq "scalar"} {
                if {![finite $entry]} {
                    fail "values entry ($i,$j) '$entry' is not a number"
                }
                continue
            }
            set times [elements $entry "values entry ($i,$j)"]
            if {[llength $times] == 0} {
                fail "values entry ($i,$j) is empty"
            }
            if {$width eq {}} {
                set width [llength $times]
            } elseif {[llength $times] != $width} {
                fail "values entry ($i,$j) has [llength $times] times, entry (0,0) has $width"
            }
            foreach time $times {
                if {![finite $time]} {
                    fail "values entry ($i,$j) holds '$time', which is not a number"
                }
            }
        }
    }
}
