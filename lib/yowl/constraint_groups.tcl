# Constraint groups: cases merged by state into the written timing groups, and their report

# Written groups: cases of one state label take the largest value; labels split into groups of
# their own where two differ by more than the bound anywhere, else the largest of all is kept
proc ::yowl::constraint::groups {description cases store index_1 index_2} {
    variable bound
    set labels {}
    foreach entry $cases {
        set state [dict get [lindex $entry 2] state]
        if {$state ni $labels} {
            lappend labels $state
        }
    }
    set per_label {}
    foreach label $labels {
        dict set per_label $label [kind_tables $description $cases $store $index_1 $index_2 [list $label]]
    }
    set split 0
    foreach kind {rise_constraint fall_constraint} {
        for {set a 0} {$a < [llength $labels]} {incr a} {
            for {set b [expr {$a + 1}]} {$b < [llength $labels]} {incr b} {
                set first [lindex $labels $a]
                set second [lindex $labels $b]
                if {![dict exists $per_label $first $kind] || ![dict exists $per_label $second $kind]} {
                    continue
                }
                foreach one [concat {*}[dict get $per_label $first $kind]] other [concat {*}[dict get $per_label $second $kind]] {
                    if {abs($one - $other) > $bound} {
                        set split 1
                    }
                }
            }
        }
    }
    if {$split} {
        set result {}
        foreach label $labels {
            lappend result [dict create label $label labels [list $label] tables [dict get $per_label $label]]
        }
        return $result
    }
    return [list [dict create label "" labels $labels tables [kind_tables $description $cases $store $index_1 $index_2 $labels]]]
}

# The largest value over MEMBERS (case numbers) of one point's RESULTS, and the case that gave
# it; of equal values the first case is kept
proc ::yowl::constraint::largest_case {results members} {
    set largest {}
    set from {}
    foreach member $members {
        set value [dict get [lindex $results $member] value]
        if {$largest eq "" || $value > $largest} {
            set largest $value
            set from $member
        }
    }
    return [list $largest $from]
}

# case numbers of KIND whose state label is in LABELS
proc ::yowl::constraint::members {cases kind labels} {
    set members {}
    set number 0
    foreach entry $cases {
        if {[lindex $entry 0] eq $kind && [dict get [lindex $entry 2] state] in $labels} {
            lappend members $number
        }
        incr number
    }
    return $members
}

# rise and fall tables over the grid, each entry the largest over the cases whose label is in LABELS
proc ::yowl::constraint::kind_tables {description cases store index_1 index_2 labels} {
    set tables {}
    foreach kind {rise_constraint fall_constraint} {
        set members [members $cases $kind $labels]
        if {![llength $members]} {
            continue
        }
        set values {}
        foreach related $index_1 {
            set row {}
            foreach constrained $index_2 {
                set results [dict get $store [store_key $description $related $constrained]]
                lappend row [lindex [largest_case $results $members] 0]
            }
            lappend values $row
        }
        dict set tables $kind $values
    }
    return $tables
}

# the tables file's timing groups of one constraint
proc ::yowl::constraint::timing_groups {entry} {
    set description [dict get $entry description]
    set timing {}
    foreach group [dict get $entry groups] {
        set when [::yowl::side::conjoin [dict get $description when] [dict get $group label]]
        # bisection works in seconds, the tables file in ns
        set tables {}
        dict for {kind values} [dict get $group tables] {
            dict set tables $kind [lmap row $values {lmap value $row {expr {$value * 1e9}}}]
        }
        set written [dict create pin [dict get $description pin] related_pin [dict get $description related_pin] \
            timing_type [dict get $description timing_type] timing_sense non_unate \
            when $when sdf_cond [::yowl::side::sdf_condition $when] index_1 [dict get $entry index_1]]
        if {[pulse $description]} {
            dict for {kind values} $tables {
                dict set tables $kind [lmap row $values {lindex $row 0}]
            }
        } else {
            dict set written index_2 [dict get $entry index_2]
        }
        dict set written tables $tables
        lappend timing $written
    }
    return $timing
}

proc ::yowl::constraint::report_lines {entry} {
    set lines [dict get $entry report]
    lappend lines "cost: [cost_text $entry]"
    set floors 0
    dict for {key results} [dict get $entry store] {
        foreach result $results {
            if {$result ne "" && [dict get $result floor]} {
                incr floors
            }
        }
    }
    if {$floors} {
        lappend lines "$floors bisections ended at the shortest full-swing pulse (ramp plus 1 ps), which the cell meets"
    }
    foreach group [dict get $entry groups] {
        dict for {kind values} [dict get $group tables] {
            set all [concat {*}$values]
            lappend lines [format "%s%s: %.1f to %.1f ps" $kind [expr {[dict get $group label] eq "" ? "" : " when [dict get $group label]"}] \
                [expr {1e12 * [tcl::mathfunc::min {*}$all]}] [expr {1e12 * [tcl::mathfunc::max {*}$all]}]]
            set decided [decided_line $entry [dict get $group labels] $kind]
            if {$decided ne ""} {
                lappend lines $decided
            }
        }
    }
    return $lines
}

# Which case, that is which starting history, gave the written value at how many grid points of
# one table; empty where the table has one case
proc ::yowl::constraint::decided_line {entry labels kind} {
    set description [dict get $entry description]
    set cases [dict get $entry cases]
    set members [members $cases $kind $labels]
    if {[llength $members] < 2} {
        return ""
    }
    set counts [dict create]
    foreach member $members {
        dict set counts $member 0
    }
    set points 0
    foreach related [dict get $entry index_1] {
        foreach constrained [dict get $entry index_2] {
            set results [dict get $entry store [store_key $description $related $constrained]]
            dict incr counts [lindex [largest_case $results $members] 1]
            incr points
        }
    }
    set parts {}
    dict for {member count} $counts {
        set case [lindex $cases $member 2]
        set history [expr {[llength [dict get $case phases]] ? [join [dict get $case phases] ", "] : "DC"}]
        lappend parts "[dict get $case label] (from $history) at $count"
    }
    return "$kind largest by case: [join $parts {; }] of $points grid points"
}

# Bisections, probes, transient time points and ngspice process time of COST. A deck served from
# the cache counts with the rows and seconds of the run that filled the entry.
proc ::yowl::constraint::cost_text {cost} {
    foreach field {bisections probes rows seconds decks cached} {
        set $field [dict get $cost $field]
    }
    return [format "%d bisections, %d probes (%.1f a bisection), %d time points (%.0f a probe), %.1f s of ngspice process time in %d decks (%.2f s a bisection), %d decks from the cache" \
        $bisections $probes [expr {double($probes) / max($bisections, 1)}] $rows [expr {double($rows) / max($probes, 1)}] \
        $seconds $decks [expr {$seconds / max($bisections, 1)}] $cached]
}

proc ::yowl::constraint::total_line {work} {
    set total [dict create bisections 0 probes 0 rows 0 seconds 0.0 decks 0 cached 0]
    dict for {name entry} $work {
        dict for {field value} $total {
            dict set total $field [expr {$value + [dict get $entry $field]}]
        }
    }
    return "cost of all [dict size $work] constraints of the cell: [cost_text $total]"
}
