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

# fresh runs on the kit's own netlist at points the characterisation never simulated
proc ::yowl::verify::unseen {args} {
    if {![llength $args]} {
        ::yowl::util::fail "usage: yowl verify unseen CELL..."
    }
    set cases [::yowl::util::read_dict [file join $::yowl::root tests cases unseen_points.tcl]]
    foreach cell $args {
        if {![dict exists $cases arcs $cell]} {
            ::yowl::util::fail "tests/cases/unseen_points.tcl lists no arcs of $cell"
        }
    }
    set header [::yowl::kit::load_header]
    set paths [::yowl::kit::paths]
    set models [dict create file [dict get $paths models] section [dict get $paths section] \
        digest [concat {*}[::yowl::kit::load_models]]]
    set netlist ".include \"[dict get $paths spice]\""

    set lines {}
    set misses 0
    foreach cell $args {
        set facts [::yowl::kit::load_cell $cell]
        set description [::yowl::cells::load $cell]
        set tables [::yowl::util::read_dict [::yowl::util::build_dir tables $cell.tcl]]
        set context [::yowl::deck::context $cell $header $models $netlist [dict get $facts pins]]
        foreach name [dict get $cases arcs $cell] {
            set arc [dict get $description arcs $name]
            set indices [dict get $facts indices [dict get $arc pin]]
            set points [unseen_points $cases [dict get $indices index_1] [dict get $indices index_2]]
            set groups {}
            foreach group [dict get $tables arcs] {
                if {"[dict get $group related_pin]-[dict get $group pin]" eq $name} {
                    lappend groups $group
                }
            }
            if {![llength $groups]} {
                ::yowl::util::fail "$cell has no written timing group for $name"
            }
            foreach line [unseen_arc $context $header $cell $name $arc $groups $points] {
                lappend lines $line
                if {[string match *MISS* $line]} {
                    incr misses
                }
            }
        }
    }

    set verdict [expr {$misses ? "FAIL: $misses table(s) miss the bound" : "PASS"}]
    set text "unseen points against fresh ngspice runs on the kit netlist (bound 5 % or 2 ps)\n[join $lines \n]\nverdict $verdict\n"
    ::yowl::util::write_file [::yowl::util::build_dir reports unseen.txt] $text
    puts -nonewline $text
    if {$misses} {
        ::yowl::util::fail "unseen-point gate missed"
    }
}

proc ::yowl::verify::unseen_arc {context header cell name arc groups points} {
    set variants [::yowl::cells::variants $arc]
    set members [group_members $groups $variants "$cell $name"]

    # windows and steps planned from the written table, at half the characterisation step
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
        set ramp [::yowl::measure::ramp [expr {$slew * 1e-9}] $header]
        lappend plans [dict create slew $slew load $load \
            step [expr {[::yowl::measure::step_for $transition] / 2.0}] \
            settle [expr {1e-9 * (1.5 * $delay + 6.0 * $transition + 0.3) + $ramp / 2.0}]]
    }

    set per_variant [::yowl::measure::run_variants $context $header $arc $variants \
        [lrepeat [llength $variants] $plans] "[::yowl::cells::short_name $cell] unseen"]

    set lines {}
    set group_index 0
    foreach group $groups {
        set worst {}
        set index 0
        foreach point $points {
            lassign $point slew load
            set records {}
            foreach variant_records $per_variant {
                lappend records [lindex $variant_records $index]
            }
            set fresh [::yowl::measure::partition_record $records [lindex $members $group_index]]
            dict for {direction edge} $fresh {
                foreach {table_name quantity} [list cell_$direction delay ${direction}_transition transition] {
                    set table [dict create index_1 [dict get $group index_1] index_2 [dict get $group index_2] \
                        values [dict get $group tables $table_name]]
                    set lookup [dict get [::yowl::table::lookup $table $slew $load] value]
                    set verdict [unseen_error $lookup [dict get $edge $quantity]]
                    worst_update worst $table_name $verdict $slew $load
                }
                set table [dict create index_1 [dict get $group index_1] index_2 [dict get $group index_2] \
                    values [dict get $group waveforms $direction]]
                set crossings [dict get [::yowl::table::lookup_waveform $table $slew $load] value]
                foreach lookup $crossings fresh_time [dict get $edge waveform] {
                    worst_update worst ${direction}_waveform [unseen_error $lookup $fresh_time] $slew $load
                }
            }
            incr index
        }
        dict for {table_name entry} $worst {
            lassign $entry verdict slew load
            lappend lines [format "%s %s when %s %s: worst %.2f ps (%.2f %%) at slew %.4g ns load %.4g pF, %s" \
                [::yowl::cells::short_name $cell] $name [dict get $group when] $table_name \
                [expr {1000 * [dict get $verdict error]}] [dict get $verdict percent] $slew $load \
                [expr {[dict get $verdict pass] ? "pass" : "MISS"}]]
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

# side states that each written group covers, read from its when; every state must fall in exactly one group
proc ::yowl::verify::group_members {groups variants label} {
    set members {}
    set covered {}
    foreach group $groups {
        set indices {}
        set index 0
        foreach variant $variants {
            set state [dict get $variant state]
            set inside 1
            foreach term [split [dict get $group when] &] {
                set pin [string trimleft $term !]
                if {[dict exists $state $pin] && [dict get $state $pin] != ([string index $term 0] ne "!")} {
                    set inside 0
                }
            }
            if {$inside} {
                lappend indices $index
                dict incr covered $index
            }
            incr index
        }
        lappend members $indices
    }
    for {set index 0} {$index < [llength $variants]} {incr index} {
        if {![dict exists $covered $index] || [dict get $covered $index] != 1} {
            ::yowl::util::fail "$label: side state [dict get [lindex $variants $index] label] is not in exactly one written group"
        }
    }
    return $members
}
