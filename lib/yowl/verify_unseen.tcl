namespace eval ::yowl::verify {}

# error of a looked-up value against a fresh run: the arc bound is 5 % or 2 ps, whichever is larger
proc ::yowl::verify::unseen_error {lookup fresh} {
    set error [expr {abs($lookup - $fresh)}]
    set limit [expr {max(0.05 * abs($fresh), 0.002)}]
    return [dict create error $error limit $limit pass [expr {$error <= $limit}] \
        percent [expr {$fresh != 0 ? 100.0 * $error / abs($fresh) : 0}]]
}

proc ::yowl::verify::unseen_points {cases index_1 index_2} {
    set points {}
    foreach entry [dict get $cases points] {
        lassign $entry slew_interval slew_fraction load_interval load_fraction
        set values {}
        foreach index [list $index_1 $index_2] interval [list $slew_interval $load_interval] fraction [list $slew_fraction $load_fraction] {
            if {$interval < 0 || $interval >= [llength $index] - 1} {
                ::yowl::util::fail "unseen point $entry: interval $interval is outside an index of [llength $index] entries"
            }
            if {![regexp {^([12])/3$} $fraction -> thirds]} {
                ::yowl::util::fail "unseen point $entry: fraction $fraction is not 1/3 or 2/3"
            }
            set low [lindex $index $interval]
            set high [lindex $index [expr {$interval + 1}]]
            lappend values [expr {$low * pow(double($high) / $low, $thirds / 3.0)}]
        }
        lappend points $values
    }
    return $points
}

proc ::yowl::verify::group_label {cell group} {
    return "$cell [dict get $group related_pin] to [dict get $group pin] when [dict get $group when]"
}

# the one timing group of the written Liberty file that matches a tables-file group
proc ::yowl::verify::written_timing {library cell group} {
    set found {}
    foreach cell_group [dict get $library groups] {
        if {[dict get $cell_group name] ne "cell" || [dict get $cell_group arguments] ne $cell} {
            continue
        }
        foreach pin [dict get $cell_group groups] {
            if {[dict get $pin name] ne "pin" || [dict get $pin arguments] ne [dict get $group pin]} {
                continue
            }
            foreach timing [dict get $pin groups] {
                set attributes {}
                foreach attribute [dict get $timing attributes] {
                    dict set attributes [lindex $attribute 0] [lindex $attribute 1]
                }
                set identity [lmap key {related_pin timing_type when} {
                    expr {[dict exists $attributes $key] ? [dict get $attributes $key] : ""}
                }]
                if {[dict get $timing name] eq "timing"
                    && $identity eq [lmap key {related_pin timing_type when} {dict get $group $key}]} {
                    lappend found $timing
                }
            }
        }
    }
    if {[llength $found] != 1} {
        ::yowl::util::fail "[group_label $cell $group]: [llength $found] timing groups in the written Liberty file, not one"
    }
    return [lindex $found 0]
}

# Delay, slew and constraint tables of one timing group as build/lib/cells/CELL.lib holds them, so
# a check judges what was written. The tables file's own crossings are dropped from the result, and
# written_waveforms reads the crossings from the Liberty file instead.
proc ::yowl::verify::written_group {library cell group} {
    set label [group_label $cell $group]
    set written {}
    foreach table [dict get [written_timing $library $cell $group] groups] {
        set axes {}
        set what "$label: written [dict get $table name]"
        foreach attribute [dict get $table attributes] {
            lassign $attribute name arguments line
            set rows [lmap row $arguments {
                ::yowl::reader::number_list [dict get $library path] $line "$what $name" [list $row]
            }]
            dict set axes $name [expr {$name eq "values" ? $rows : [lindex $rows 0]}]
        }
        foreach key {index_1 index_2 values} {
            if {![dict exists $axes $key]} {
                ::yowl::util::fail "$label: written [dict get $table name] has no $key"
            }
        }
        foreach key {index_1 index_2} {
            if {[dict exists $written $key] && [dict get $written $key] != [dict get $axes $key]} {
                ::yowl::util::fail "$label: written [dict get $table name] has another $key than the group's first table"
            }
            dict set written $key [dict get $axes $key]
        }
        dict set written tables [dict get $table name] [dict get $axes values]
    }
    if {![dict exists $written tables]} {
        ::yowl::util::fail "$label: the written timing group holds no table"
    }
    return [dict merge [dict remove $group ecsm_waveform] $written]
}

# The tables of written_group plus, under waveforms, the ecsm_waveform crossings of its
# rise_transition and fall_transition groups in the Liberty file at PATH. The voltages come from the
# library's normalized_voltage template and are returned under voltages.
proc ::yowl::verify::written_waveforms {library path cell group} {
    set written [written_group $library $cell $group]
    set voltages [::yowl::reader::ecsm_voltages $library $path]
    foreach table [dict get [written_timing $library $cell $group] groups] {
        set name [dict get $table name]
        if {$name in {rise_transition fall_transition}} {
            dict set written waveforms $name [::yowl::reader::ecsm_table $table $voltages $path]
        }
    }
    if {![dict exists $written waveforms]} {
        ::yowl::util::fail "[group_label $cell $group]: the written timing group in $path holds no transition table"
    }
    dict set written voltages $voltages
    return $written
}

# Written and fresh crossings are paired level by level, so WHAT must hold the fresh runs' voltages
proc ::yowl::verify::same_voltages {what voltages} {
    set fresh $::yowl::edge::normalized_voltage
    if {![::yowl::reader::same_numbers $voltages $fresh]} {
        ::yowl::util::fail "$what records crossings at [join $voltages {, }], the fresh runs at [join $fresh {, }]"
    }
}

# cells and their arcs to run, from the command line and the unseen cases
proc ::yowl::verify::unseen_selection {cases arguments} {
    set usage "usage: yowl verify unseen CELL... ?--arc ARC?"
    set cells {}
    set only {}
    for {set position 0} {$position < [llength $arguments]} {incr position} {
        set argument [lindex $arguments $position]
        if {$argument ne "--arc"} {
            lappend cells $argument
            continue
        }
        if {[llength $only] || $position + 1 >= [llength $arguments]} {
            ::yowl::util::fail $usage
        }
        set only [list [lindex $arguments [incr position]]]
    }
    if {![llength $cells]} {
        ::yowl::util::fail $usage
    }

    set selection {}
    foreach cell $cells {
        if {![dict exists $cases arcs $cell]} {
            ::yowl::util::fail "tests/cases/unseen_points.tcl lists no arcs of $cell"
        }
        set arcs [dict get $cases arcs $cell]
        if {[llength $only]} {
            if {[lindex $only 0] ni $arcs} {
                ::yowl::util::fail "tests/cases/unseen_points.tcl lists no arc [lindex $only 0] of $cell" \
                    "(it lists [join $arcs {, }])"
            }
            set arcs $only
        }
        dict set selection $cell $arcs
    }
    return $selection
}

# report text and the number of tables that missed; nothing but a missed table's line holds MISS
proc ::yowl::verify::unseen_report {lines} {
    if {![llength $lines]} {
        ::yowl::util::fail "unseen points: no table was judged"
    }
    set misses 0
    foreach line $lines {
        if {[string match "MISS *" $line]} {
            incr misses
        }
    }
    set verdict [expr {$misses ? "FAIL: $misses table(s) miss the bound" : "PASS"}]
    set text "unseen points against fresh ngspice runs on the kit netlist (bound 5 % or 2 ps)\n[join $lines \n]\nverdict $verdict\n"
    return [list $text $misses]
}

# Fresh runs on the kit's own netlist at points the characterisation never simulated. Every written
# group is read and checked before the first run, so a damaged library stops the gate early.
proc ::yowl::verify::unseen {args} {
    set cases [::yowl::util::read_dict [file join $::yowl::root tests cases unseen_points.tcl]]
    set selection [unseen_selection $cases $args]
    set header [::yowl::kit::load_header]
    lassign [kit_netlist] models netlist

    set checks {}
    dict for {cell arcs} $selection {
        set facts [::yowl::kit::load_cell $cell]
        set description [::yowl::cells::load $cell]
        set tables [::yowl::tables::read [::yowl::tables::path $cell]]
        same_voltages "$cell: the tables file" [dict get $tables normalized_voltage]
        set path [::yowl::util::build_dir lib cells $cell.lib]
        set library [::yowl::reader::read_library $path]
        same_voltages "$path: the normalized_voltage template" [::yowl::reader::ecsm_voltages $library $path]
        set context [::yowl::deck::context $cell $header $models $netlist [dict get $facts pins]]

        foreach name $arcs {
            if {![dict exists $description arcs $name]} {
                ::yowl::util::fail "$cell has no arc $name in its description"
            }
            set arc [dict get $description arcs $name]
            if {![dict exists $tables timing $name]} {
                ::yowl::util::fail "$cell has no written timing group for $name"
            }
            set indices [dict get $facts indices [dict get $arc pin]]
            set points [unseen_points $cases [dict get $indices index_1] [dict get $indices index_2]]
            set groups [lmap group [dict get $tables timing $name] {written_waveforms $library $path $cell $group}]
            lappend checks [list $context $cell $name $arc $groups $points]
        }
    }

    set lines {}
    foreach check $checks {
        lassign $check context cell name arc groups points
        lappend lines {*}[unseen_arc $context $header $cell $name $arc $groups $points]
    }

    lassign [unseen_report $lines] text misses
    ::yowl::util::write_file [::yowl::util::build_dir reports unseen.txt] $text
    puts -nonewline $text
    if {$misses} {
        ::yowl::util::fail "unseen-point gate missed"
    }
}

proc ::yowl::verify::unseen_arc {context header cell name arc groups points} {
    if {![llength $points]} {
        ::yowl::util::fail "$cell $name: no unseen point selected"
    }
    set states [::yowl::side::states $arc]
    set members [::yowl::side::members $groups $states "$cell $name"]

    # Windows and steps are planned from the written table: the step is half of a twentieth of its
    # transition, and the window takes 1.5 times its delay, so that a table wrong by far more than
    # the bound still gives a complete run and the error is reported rather than a window failure.
    set reference [lindex $groups 0]
    set plans {}
    foreach point $points {
        lassign $point slew load
        set delay 0
        set transition 0
        dict for {table_name table} [dict get $reference tables] {
            set value [dict get [::yowl::table::lookup [dict create index_1 [dict get $reference index_1] \
                index_2 [dict get $reference index_2] values $table] $slew $load] value]
            if {[string match cell_* $table_name]} {
                set delay [expr {max($delay, $value)}]
            } else {
                set transition [expr {max($transition, $value)}]
            }
        }
        set ramp [::yowl::edge::ramp [expr {$slew * 1e-9}] $header]
        lappend plans [dict create slew $slew load $load \
            step [expr {[::yowl::edge::step_for $transition] / 2.0}] \
            settle [expr {1e-9 * (1.5 * $delay + 6.0 * $transition + 0.3) + $ramp / 2.0}]]
    }

    set per_state [::yowl::edge::run_states $context $header $arc $states \
        [lrepeat [llength $states] $plans] "[::yowl::cells::short_name $cell] unseen"]

    set short [::yowl::cells::short_name $cell]
    set lines {}
    set group_index 0
    foreach group $groups {
        set label "$short $name when [dict get $group when]"
        set worst {}
        set judged 0
        set index 0
        foreach point $points {
            lassign $point slew load
            set records {}
            foreach state_records $per_state {
                lappend records [lindex $state_records $index]
            }
            set fresh [::yowl::side::group_record $records [lindex $members $group_index]]
            dict for {direction edge} $fresh {
                foreach {table_name quantity} [list cell_$direction delay ${direction}_transition transition] {
                    if {![dict exists $group tables $table_name]} {
                        ::yowl::util::fail "$label: the written group has no $table_name table"
                    }
                    set table [dict create index_1 [dict get $group index_1] index_2 [dict get $group index_2] \
                        values [dict get $group tables $table_name]]
                    set lookup [dict get [::yowl::table::lookup $table $slew $load] value]
                    set verdict [unseen_error $lookup [dict get $edge $quantity]]
                    worst_update worst $table_name $verdict $slew $load
                }

                if {![dict exists $group waveforms ${direction}_transition]} {
                    ::yowl::util::fail "$label: the written group has no ${direction}_transition waveforms"
                }
                set crossings [dict get [::yowl::table::lookup_waveform \
                    [dict get $group waveforms ${direction}_transition] $slew $load] value]
                set fresh_times [dict get $edge waveform]
                if {[llength $crossings] != [llength $fresh_times]} {
                    ::yowl::util::fail "$label: [llength $crossings] written ${direction} crossings," \
                        "[llength $fresh_times] fresh ones"
                }
                foreach lookup $crossings fresh_time $fresh_times {
                    worst_update worst ${direction}_waveform [unseen_error $lookup $fresh_time] $slew $load
                    incr judged
                }
            }
            incr index
        }
        if {!$judged} {
            ::yowl::util::fail "$label: no waveform point was judged"
        }

        dict for {table_name entry} $worst {
            lassign $entry verdict slew load
            lappend lines [format "%s %s %s: worst %.2f ps (%.2f %%) at slew %.4g ns load %.4g pF" \
                [expr {[dict get $verdict pass] ? "pass" : "MISS"}] $label $table_name \
                [expr {1000 * [dict get $verdict error]}] [dict get $verdict percent] $slew $load]
        }
        incr group_index
    }
    return $lines
}

# keep the worst point of each table: a miss beats a pass, then the larger share of its limit
proc ::yowl::verify::worst_update {worst_var name verdict slew load} {
    upvar 1 $worst_var worst
    set score [expr {[dict get $verdict error] / [dict get $verdict limit]}]
    if {[dict exists $worst $name]} {
        set old [lindex [dict get $worst $name] 0]
        if {$score <= [dict get $old error] / [dict get $old limit]} {
            return
        }
    }
    dict set worst $name [list $verdict $slew $load]
}
