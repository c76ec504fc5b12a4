# Grid refinement: centres of the grid cells against bilinear lookup of the tables to be written
namespace eval ::yowl::refine {
    namespace path {::yowl::util ::yowl::edge}
    variable rounds 3
}

proc ::yowl::refine::log_centre {low high} {
    return [expr {sqrt($low * $high)}]
}

# one arc: every side state over a refined grid
proc ::yowl::refine::arc {context header arc index_1 index_2 label} {
    variable rounds
    set states [::yowl::side::states $arc]
    set pilots [pilots $context $header $arc $states $index_2 [lindex $index_1 0] $label]
    set active [lsearch -all $states *]

    # the step rule's own test rides along in the first round: one kit point at half the step
    set half_slew [lindex $index_1 [expr {[llength $index_1] / 2}]]
    set half_load [lindex $index_2 0]
    set half_point [plan_point [lindex $pilots 0] $header $half_slew $half_load 0.5]

    # store: key -> list of records, one per side state ({} where a state was not simulated)
    set store {}
    set slews $index_1
    set loads $index_2
    set report {}
    for {set round 0} {1} {incr round} {
        set wanted {}
        foreach slew $slews {
            foreach load $loads {
                if {![dict exists $store [key $slew $load]]} {
                    lappend wanted [list $slew $load]
                }
            }
        }
        set centres {}
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                set slew [log_centre [lindex $slews $i] [lindex $slews [expr {$i + 1}]]]
                set load [log_centre [lindex $loads $j] [lindex $loads [expr {$j + 1}]]]
                lappend centres [list $i $j $slew $load]
                if {![dict exists $store [key $slew $load]]} {
                    lappend wanted [list $slew $load]
                }
            }
        }
        set extra [expr {$round == 0 ? [list $half_point] : {}}]
        set extra_records [simulate store $context $header $arc $states $active $pilots $wanted $extra "$label round $round"]
        if {$round == 0} {
            set half_record [lindex $extra_records 0]
            set verdicts [::yowl::side::inert $states $store]
            set active [::yowl::side::active $states $verdicts]
            lappend report {*}[inert_lines $verdicts $states $active]
        }

        # centres held to half the arc bound, on the tables that will be written
        set groups [::yowl::side::groups $states $store]
        set tables [grid_tables $store $slews $loads $groups]
        set centre_records {}
        foreach centre $centres {
            lassign $centre i j slew load
            lappend centre_records [dict get $store [key $slew $load]]
        }
        set verdict [centre_check $tables $centres $centre_records $groups $slews $loads]
        set rows [dict get $verdict rows]
        set columns [dict get $verdict columns]
        set worst [dict get $verdict worst]
        lappend report "round $round: [llength $slews]x[llength $loads] grid, [llength $wanted] points simulated, [dict size $rows] rows and [dict size $columns] columns fail ([dict get $verdict where]), worst centre error [format %.2f [expr {100 * $worst}]] %"
        puts stderr "$label [dict get $arc related_pin]-[dict get $arc pin]: [lindex $report end]"
        if {[dict size $rows] == 0 && [dict size $columns] == 0} {
            break
        }
        if {$round == $rounds} {
            # past the last round, a centre outside the full bound leaves the arc unwritten
            if {[dict get $verdict misses]} {
                fail "$label [dict get $arc related_pin]-[dict get $arc pin]: [dict get $verdict misses] centre values miss the arc bound after $rounds rounds (worst [format %.2f [expr {100 * $worst}]] %)"
            }
            lappend report "refinement stopped after $rounds rounds with centres outside half the bound but inside the bound"
            break
        }
        set slews [lsort -real [concat $slews [dict values $rows]]]
        set loads [lsort -real [concat $loads [dict values $columns]]]
    }

    lappend report [::yowl::edge::half_step $half_point $half_record \
        [lindex [dict get $store [key $half_slew $half_load]] 0] $label]

    return [dict create slews $slews loads $loads store $store states $states groups $groups report $report]
}

# Simulates WANTED ({slew load} pairs) in the ACTIVE states and stores one record per state.
# EXTRA points run with the first active state's batch; their records are returned.
proc ::yowl::refine::simulate {store_var context header arc states active pilots wanted extra label} {
    upvar 1 $store_var store
    if {![llength $wanted] && ![llength $extra]} {
        return {}
    }
    set first [lindex $active 0]
    set points_by_state {}
    foreach pilot $pilots index [lsearch -all $states *] {
        set points {}
        if {$index in $active} {
            foreach pair $wanted {
                lassign $pair slew load
                lappend points [plan_point $pilot $header $slew $load]
            }
        }
        if {$index == $first} {
            lappend points {*}$extra
        }
        lappend points_by_state $points
    }
    set per_state [run_states $context $header $arc $states $points_by_state $label]

    set index 0
    foreach pair $wanted {
        set records {}
        foreach state_records $per_state {
            lappend records [expr {$index < [llength $state_records] ? [lindex $state_records $index] : {}}]
        }
        dict set store [key {*}$pair] $records
        incr index
    }
    return [lrange [lindex $per_state $first] [llength $wanted] end]
}

# report lines of the inert rule
proc ::yowl::refine::inert_lines {verdicts states active} {
    set lines {}
    dict for {pin verdict} $verdicts {
        set difference [format %.2f [expr {1000 * [dict get $verdict difference]}]]
        if {[dict get $verdict inert]} {
            lappend lines "$pin is inert (largest difference $difference ps, within a tenth of the bound at every point of round 0), so later rounds simulate $pin=[dict get $verdict level] only"
        } else {
            lappend lines "$pin is not inert (largest difference $difference ps)"
        }
    }
    if {[llength $active] < [llength $states]} {
        lappend lines "later rounds simulate [llength $active] of [llength $states] side states"
    }
    return $lines
}

# tables of each timing group, as a list of dicts "direction.quantity" -> table
proc ::yowl::refine::grid_tables {store slews loads groups} {
    set sets {}
    foreach group $groups {
        set members [dict get $group members]
        set tables {}
        foreach slew $slews {
            set rows_of {}
            foreach load $loads {
                set record [::yowl::side::group_record [dict get $store [key $slew $load]] $members]
                dict for {direction edge} $record {
                    foreach quantity {delay transition} {
                        dict lappend rows_of $direction.$quantity [dict get $edge $quantity]
                    }
                    set level 0
                    foreach crossing [dict get $edge waveform] {
                        dict lappend rows_of $direction.crossing$level $crossing
                        incr level
                    }
                }
            }
            dict for {name row} $rows_of {
                dict lappend tables $name $row
            }
        }
        set table_set {}
        dict for {name values} $tables {
            dict set table_set $name [dict create index_1 $slews index_2 $loads values $values]
        }
        lappend sets $table_set
    }
    return $sets
}

# rows and columns to insert where bilinear lookup misses a centre by more than half the arc bound
# TABLE_SETS holds one set of tables per timing group, as grid_tables gives them
proc ::yowl::refine::centre_check {table_sets centres centre_records groups slews loads} {
    set rows {}
    set columns {}
    set where {}
    set worst 0
    set misses 0
    set compared 0
    foreach centre $centres records $centre_records {
        lassign $centre i j slew load
        set candidates {}
        foreach group $groups {
            lappend candidates [::yowl::side::group_record $records [dict get $group members]]
        }
        foreach record $candidates table_set $table_sets {
            dict for {name table} $table_set {
                lassign [split $name .] direction quantity
                if {![dict exists $record $direction]} {
                    continue
                }
                if {[regexp {^crossing(\d+)$} $quantity -> level]} {
                    set simulated [lindex [dict get $record $direction waveform] $level]
                } else {
                    set simulated [dict get $record $direction $quantity]
                }
                set estimate [dict get [::yowl::table::lookup $table $slew $load] value]
                set worst [expr {max($worst, abs($estimate - $simulated) / max(abs($simulated), 1e-9))}]
                incr compared
                if {![within_bound $estimate $simulated 1.0]} {
                    incr misses
                }
                if {![within_bound $estimate $simulated 0.5]} {
                    dict incr where $name
                    dict set rows $i [log_centre [lindex $slews $i] [lindex $slews [expr {$i + 1}]]]
                    dict set columns $j [log_centre [lindex $loads $j] [lindex $loads [expr {$j + 1}]]]
                }
            }
        }
    }
    if {!$compared} {
        fail "no table value to compare at the grid centres"
    }
    return [dict create rows $rows columns $columns worst $worst where $where misses $misses]
}

