namespace eval ::yowl::verify {
    variable histogram_bins {5 10 15 20 25 30 40 50}
    # clock-edge is every rising_edge and falling_edge arc of every cell, the latch's GATE_N to Q
    # among them, so the median over all clock-to-Q tables is judged as well as each class
    variable gated_classes {clock-to-output reset latch gating clock-edge}
}

proc ::yowl::verify::median {values} {
    if {![llength $values]} {
        ::yowl::util::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# arc class of a reference row: reset arcs by timing type, latch and gate cells by storage
proc ::yowl::verify::arc_class {timing_type storage cell_attributes} {
    if {$timing_type in {clear preset}} {
        return reset
    }
    if {[dict exists $cell_attributes clock_gating_integrated_cell]} {
        return gating
    }
    if {[dict get $storage kind] eq "latch"} {
        return latch
    }
    if {$timing_type in {rising_edge falling_edge}} {
        return clock-to-output
    }
    ::yowl::util::fail "no arc class for timing type $timing_type"
}

proc ::yowl::verify::read_limit {path name} {
    set text [::yowl::util::read_file $path]
    if {![regexp -line "^\\s*$name\\s*=\\s*(\[0-9.\]+)\\s*(#.*)?\$" $text -> value]} {
        ::yowl::util::fail "$path: no $name"
    }
    return $value
}

proc ::yowl::verify::on_index {value index} {
    foreach entry $index {
        if {abs($value - $entry) <= 1e-6 * abs($entry)} {
            return 1
        }
    }
    return 0
}

# rows of signoff's reference CSV with their class, kind and error against the kit
# TABLES and KIT map cell -> tables dict and kit facts
proc ::yowl::verify::reference_rows {text tables kit} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
        ::yowl::util::fail "reference CSV: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            ::yowl::util::fail "reference CSV line $number: cannot parse '$line'"
        }
        lassign $fields cell arc timing_type table index own kit_value
        if {$timing_type in [dict get $::yowl::tables::timing_types constraint]} {
            lappend rows [constraint_row $number $line $tables $fields]
            continue
        }
        if {![string is double -strict $own] || ![string is double -strict $kit_value] || $kit_value <= 0
            || [llength $index] != 2 || ![string is integer -strict [lindex $index 0]] || ![string is integer -strict [lindex $index 1]]} {
            ::yowl::util::fail "reference CSV line $number: cannot parse '$line'"
        }
        if {![dict exists $tables $cell] || ![dict exists $kit $cell]} {
            ::yowl::util::fail "reference CSV line $number: no tables or kit facts of $cell"
        }
        lassign [arc_parts $number $arc] related pin when
        # dlclkp_2 has a combinational_rise and a combinational_fall group under one when
        set group ""
        foreach candidate [::yowl::tables::groups [dict get $tables $cell]] {
            if {[dict get $candidate related_pin] eq $related && [dict get $candidate pin] eq $pin
                && [dict get $candidate when] eq $when && [dict get $candidate timing_type] eq $timing_type} {
                set group $candidate
            }
        }
        if {$group eq ""} {
            ::yowl::util::fail "reference CSV line $number: $cell has no written arc $arc"
        }
        set kind [expr {[string match cell_* $table] ? "delay" : [string match *_transition $table] ? "slew" : ""}]
        if {$kind eq ""} {
            ::yowl::util::fail "reference CSV line $number: unknown table $table"
        }
        lassign $index i j
        set slew [lindex [dict get $group index_1] $i]
        set load [lindex [dict get $group index_2] $j]
        if {$slew eq "" || $load eq ""} {
            ::yowl::util::fail "reference CSV line $number: index $index is outside the written table"
        }
        set kit_index [dict get $kit $cell indices $pin]
        set on_kit [expr {[on_index $slew [dict get $kit_index index_1]] && [on_index $load [dict get $kit_index index_2]]}]
        set cell_attributes [expr {[dict exists $tables $cell cell_attributes] ? [dict get $tables $cell cell_attributes] : {}}]
        lappend rows [dict create cell $cell arc $arc timing_type $timing_type table $table kind $kind on_kit $on_kit \
            class [arc_class $timing_type [dict get $tables $cell storage] $cell_attributes] \
            error [expr {100.0 * abs($own - $kit_value) / $kit_value}]]
    }
    if {![llength $rows]} {
        ::yowl::util::fail "reference CSV holds no rows"
    }
    return $rows
}

# related pin, pin and when of an arc name; signoff leaves out the @ part where when is "1"
proc ::yowl::verify::arc_parts {number arc} {
    if {![regexp {^([^-@]+)-([^@]+)(?:@(.+))?$} $arc -> related pin when]} {
        ::yowl::util::fail "reference CSV line $number: cannot parse arc '$arc'"
    }
    return [list $related $pin [expr {$when eq "" ? "1" : $when}]]
}

# A constraint row: its error is |own - kit| in ps, since a constraint can be zero or negative
proc ::yowl::verify::constraint_row {number line tables fields} {
    lassign $fields cell arc timing_type table index own kit_value
    if {$table ni {rise_constraint fall_constraint} || ![string is double -strict $own]
        || ![string is double -strict $kit_value] || [llength $index] ni {1 2}
        || [llength [lsearch -all -not -regexp $index {^[0-9]+$}]]} {
        ::yowl::util::fail "reference CSV line $number: cannot parse '$line'"
    }
    if {![dict exists $tables $cell]} {
        ::yowl::util::fail "reference CSV line $number: no tables of $cell"
    }
    lassign [arc_parts $number $arc] related pin when
    set found 0
    foreach group [::yowl::tables::groups [dict get $tables $cell]] {
        if {[dict get $group related_pin] eq $related && [dict get $group pin] eq $pin
            && [dict get $group when] eq $when && [dict exists $group timing_type]
            && [dict get $group timing_type] eq $timing_type && [dict exists $group tables $table]} {
            set found 1
            set values [dict get $group tables $table]
            if {[catch {lindex $values {*}$index} written] || ![string is double -strict $written]} {
                ::yowl::util::fail "reference CSV line $number: index $index is outside the written table"
            }
        }
    }
    if {!$found} {
        ::yowl::util::fail "reference CSV line $number: $cell has no written $timing_type $table for $arc"
    }
    return [dict create cell $cell arc $arc table $table kind constraint on_kit 0 class constraint \
        error [expr {abs($own - $kit_value)}]]
}

proc ::yowl::verify::histogram_lines {errors} {
    variable histogram_bins
    set lines {}
    set low 0
    foreach high [concat $histogram_bins inf] {
        set count 0
        foreach error $errors {
            if {$error >= $low && ($high eq "inf" || $error < $high)} {
                incr count
            }
        }
        set label [expr {$high eq "inf" ? "$low % and over" : "$low to $high %"}]
        lappend lines [format "    %-16s %5d %s" $label $count [string repeat # [expr {($count * 50 + [llength $errors] - 1) / [llength $errors]}]]]
        set low $high
    }
    return $lines
}

# the gate: each delay arc class on its own, delays and slews together at the kit's own index points
proc ::yowl::verify::kit_gate {rows limit} {
    variable gated_classes
    set present {clock-to-output 1 clock-edge 1}
    set errors {}
    foreach row $rows {
        set class [dict get $row class]
        if {$class eq "constraint"} {
            continue
        }
        if {$class ni $gated_classes || $class eq "clock-edge"} {
            ::yowl::util::fail "the kit median gate has no arc class $class"
        }
        set groups [list $class]
        if {[dict get $row timing_type] in {rising_edge falling_edge}} {
            lappend groups clock-edge
        }
        foreach group $groups {
            dict set present $group 1
            if {[dict get $row on_kit]} {
                dict lappend errors $group [dict get $row error]
            }
        }
    }

    # A class without an entry on the kit's index points fails rather than drops out, because every
    # written grid starts from the kit's index and such a class means the rows are wrong.
    set classes {}
    set missed {}
    foreach class $gated_classes {
        if {![dict exists $present $class]} {
            continue
        }
        if {![dict exists $errors $class]} {
            ::yowl::util::fail "no $class entry lies on the kit's index points"
        }
        set values [dict get $errors $class]
        set value [median $values]
        set pass [expr {$value <= $limit}]
        lappend classes [dict create class $class count [llength $values] median $value pass $pass]
        if {!$pass} {
            lappend missed $class
        }
    }
    return [dict create classes $classes missed $missed pass [expr {![llength $missed]}]]
}

proc ::yowl::verify::kit_gate_lines {gate limit} {
    set lines {}
    foreach class [dict get $gate classes] {
        lappend lines [format "gate: %s tables at the kit's index points, %d entries, median %.1f %% (limit %s %%): %s" \
            [dict get $class class] [dict get $class count] [dict get $class median] $limit \
            [expr {[dict get $class pass] ? "PASS" : "FAIL"}]]
    }
    if {[dict get $gate pass]} {
        lappend lines "gate verdict: PASS"
    } else {
        lappend lines "gate verdict: FAIL ([join [dict get $gate missed] {, }])"
    }
    return $lines
}

proc ::yowl::verify::histogram {args} {
    set csv [::yowl::util::build_dir signoff yowl models reference.tt.csv]
    set limits [file join $::yowl::root signoff yowl.limits.toml]
    if {[llength $args] >= 1} {
        set csv [lindex $args 0]
    }
    if {[llength $args] >= 2} {
        set limits [lindex $args 1]
    }
    if {[llength $args] > 2} {
        ::yowl::util::fail "usage: yowl verify histogram ?CSV? ?LIMITS?"
    }
    set limit [read_limit $limits reference_plain_pct]
    set text [::yowl::util::read_file $csv]

    set tables {}
    set kit {}
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        set cell [lindex [split $line ,] 0]
        if {![dict exists $tables $cell]} {
            dict set tables $cell [::yowl::tables::read [::yowl::tables::path $cell]]
            dict set kit $cell [::yowl::kit::load_cell $cell]
        }
    }
    set rows [reference_rows $text $tables $kit]

    set lines [list "kit error |own - kit| / kit by arc class, from $csv"]
    set groups {}
    set constraints {}
    foreach row $rows {
        if {[dict get $row class] eq "constraint"} {
            lappend constraints [dict get $row error]
            continue
        }
        dict lappend groups "[dict get $row class] [dict get $row kind]" [dict get $row error]
        dict lappend groups "[dict get $row class] both" [dict get $row error]
    }
    foreach name [lsort [dict keys $groups]] {
        set errors [dict get $groups $name]
        lappend lines [format "%s: %d entries, median %.1f %%" $name [llength $errors] [median $errors]]
        if {![string match "* both" $name]} {
            lappend lines {*}[histogram_lines $errors]
        }
    }
    if {[llength $constraints]} {
        lappend lines [format "constraints (not gated): %d entries, median |own - kit| %.1f ps, largest %.1f ps" \
            [llength $constraints] [median $constraints] [tcl::mathfunc::max {*}$constraints]]
    }
    set gate [kit_gate $rows $limit]
    lappend lines {*}[kit_gate_lines $gate $limit]
    set report [join $lines \n]\n
    ::yowl::util::write_file [::yowl::util::build_dir reports histogram.txt] $report
    puts -nonewline $report
    if {![dict get $gate pass]} {
        ::yowl::util::fail "kit median gate missed"
    }
}
