# Grid refinement: centres of the grid cells against bilinear lookup of the tables to be written
namespace eval ::yowl::refine {
    namespace path {::yowl::util ::yowl::edge}
    variable rounds 3
}

proc ::yowl::refine::log_centre {low high} {
    return [expr {sqrt($low * $high)}]
}

# Rule by axis

# Grid cells of INDEX_1 by INDEX_2 with their log-space centres, as {i j x y}. A second axis of
# one entry (a pulse width) gives one cell per interval of the first axis.
proc ::yowl::refine::cells {index_1 index_2} {
    set cells {}
    for {set i 0} {$i < [llength $index_1] - 1} {incr i} {
        set x [log_centre [lindex $index_1 $i] [lindex $index_1 $i+1]]
        if {[llength $index_2] == 1} {
            lappend cells [list $i 0 $x [lindex $index_2 0]]
            continue
        }
        for {set j 0} {$j < [llength $index_2] - 1} {incr j} {
            lappend cells [list $i $j $x [log_centre [lindex $index_2 $j] [lindex $index_2 $j+1]]]
        }
    }
    return $cells
}

# Edge midpoints of the MISSED cells ({i j} each), four a cell, as {i j axis x y}. Axis x marks
# the two on the edges along the first axis, which lie on the row the cell would gain, and axis y
# the two on the column. A one-axis grid has none.
proc ::yowl::refine::edge_points {index_1 index_2 missed} {
    if {[llength $index_2] == 1} {
        return {}
    }
    set edges {}
    foreach cell $missed {
        lassign $cell i j
        if {$i < 0 || $j < 0 || $i >= [llength $index_1] - 1 || $j >= [llength $index_2] - 1} {
            fail "cell $i,$j lies outside the [llength $index_1] by [llength $index_2] grid"
        }
        set x_low [lindex $index_1 $i]
        set x_high [lindex $index_1 $i+1]
        set y_low [lindex $index_2 $j]
        set y_high [lindex $index_2 $j+1]
        set x [log_centre $x_low $x_high]
        set y [log_centre $y_low $y_high]
        lappend edges [list $i $j x $x $y_low] [list $i $j x $x $y_high] \
            [list $i $j y $x_low $y] [list $i $j y $x_high $y]
    }
    return $edges
}

# Rows and columns for the judged CELLS from the verdicts at their edge midpoints, VERDICTS
# holding 1 (missed half the centre aim) or 0 for each of EDGES. A miss on the x edges adds the
# cell's row and one on the y edges its column. A centre that misses while neither axis does
# comes from a cross term or a kink along the diagonal, so that cell gains both. PASSED lists
# the judged cells whose centre passed; such a cell gains only what its edges ask for.
# Returns rows (i -> x), columns (j -> y) and the cells by cause.
proc ::yowl::refine::additions {index_1 index_2 missed edges verdicts {passed {}}} {
    if {[llength $verdicts] != [llength $edges]} {
        fail "[llength $verdicts] verdicts for [llength $edges] edge midpoints"
    }
    set axes {}
    foreach edge $edges verdict $verdicts {
        if {$verdict ni {0 1}} {
            fail "edge verdict '$verdict' is neither 0 nor 1"
        }
        lassign $edge i j axis
        dict lappend axes $i,$j,$axis $verdict
    }

    set rows {}
    set columns {}
    set causes [dict create row 0 column 0 both 0 neither 0 one_axis 0 edges_only 0]
    foreach cell [concat $missed $passed] {
        lassign $cell i j
        set x [log_centre [lindex $index_1 $i] [lindex $index_1 $i+1]]
        if {[llength $index_2] == 1} {
            dict set rows $i $x
            dict incr causes one_axis
            continue
        }
        set y [log_centre [lindex $index_2 $j] [lindex $index_2 $j+1]]
        set miss {}
        foreach axis {x y} {
            if {![dict exists $axes $i,$j,$axis] || [llength [dict get $axes $i,$j,$axis]] != 2} {
                fail "cell $i,$j has no verdict at both of its $axis edge midpoints"
            }
            dict set miss $axis [expr {1 in [dict get $axes $i,$j,$axis]}]
        }
        set cause [dict get {00 neither 10 row 01 column 11 both} [dict get $miss x][dict get $miss y]]
        if {$cell in $passed} {
            if {$cause eq "neither"} {
                continue
            }
            dict incr causes edges_only
        }
        dict incr causes $cause
        if {$cause ne "column"} {
            dict set rows $i $x
        }
        if {$cause ne "row"} {
            dict set columns $j $y
        }
    }
    return [dict create rows $rows columns $columns causes $causes]
}

# POINTS whose key (KEYS holds one a point) is neither in STORE nor earlier in the list
proc ::yowl::refine::fresh {points keys store} {
    set seen {}
    set result {}
    foreach point $points key $keys {
        if {![dict exists $store $key] && ![dict exists $seen $key]} {
            dict set seen $key 1
            lappend result $point
        }
    }
    return $result
}

# report text of one round's additions
proc ::yowl::refine::additions_line {added} {
    set causes [dict get $added causes]
    set cells [tcl::mathop::+ {*}[dict values [dict remove $causes edges_only]]]
    set text "[dict size [dict get $added rows]] rows and [dict size [dict get $added columns]] columns added for $cells cells"
    if {[dict get $causes one_axis]} {
        return "$text of a one-axis table"
    }
    set text "$text, [dict get $causes row] by their x edges, [dict get $causes column] by their y edges, [dict get $causes both] by both and [dict get $causes neither] by neither edge"
    if {[dict get $causes edges_only]} {
        append text ", [dict get $causes edges_only] of them with a passing centre"
    }
    return $text
}

# Delay grid

# one arc: every side state over a refined grid
proc ::yowl::refine::arc {context header arc index_1 index_2 label} {
    variable rounds
    set name "$label [dict get $arc related_pin]-[dict get $arc pin]"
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
        set cells [cells $slews $loads]
        set centres [lmap cell $cells {lrange $cell 2 3}]
        set points {}
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $slew $load]
            }
        }
        lappend points {*}$centres
        set wanted [fresh $points [lmap point $points {key {*}$point}] $store]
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
        set verdict [check $tables $centres [records_at $store $centres] $groups 0.5]
        set missed {}
        foreach cell $cells miss [dict get $verdict missed] {
            if {$miss} {
                lappend missed [lrange $cell 0 1]
            }
        }
        set worst [format %.2f [expr {100 * [dict get $verdict worst]}]]
        lappend report "round $round: [llength $slews]x[llength $loads] grid, [llength $wanted] points simulated, [llength $missed] of [llength $cells] centres miss half the bound ([dict get $verdict where]), worst centre error $worst %"
        puts stderr "$name: [lindex $report end]"
        if {![llength $missed]} {
            break
        }
        if {$round == $rounds} {
            # past the last round, a centre outside the full bound leaves the arc unwritten
            if {[dict get $verdict outside]} {
                fail "$name: [dict get $verdict outside] centre values miss the arc bound after $rounds rounds (worst $worst %)"
            }
            lappend report "refinement stopped after $rounds rounds with centres outside half the bound but inside the bound"
            break
        }

        # each axis of a missed cell held to a quarter of the bound at its edge midpoints
        set edges [edge_points $slews $loads $missed]
        set midpoints [lmap edge $edges {lrange $edge 3 4}]
        set wanted [fresh $midpoints [lmap point $midpoints {key {*}$point}] $store]
        simulate store $context $header $arc $states $active $pilots $wanted {} "$label round $round edges"
        set edge_verdict [check $tables $midpoints [records_at $store $midpoints] $groups 0.25]
        set added [additions $slews $loads $missed $edges [dict get $edge_verdict missed]]
        lappend report "round $round: [llength $wanted] edge midpoints simulated, [additions_line $added] (edge misses by quantity: [expr {[dict size [dict get $edge_verdict where]] ? [dict get $edge_verdict where] : "none"}])"
        puts stderr "$name: [lindex $report end]"
        set slews [lsort -real [concat $slews [dict values [dict get $added rows]]]]
        set loads [lsort -real [concat $loads [dict values [dict get $added columns]]]]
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

# the stored records of every {slew load} of POINTS
proc ::yowl::refine::records_at {store points} {
    return [lmap point $points {
        if {![dict exists $store [key {*}$point]]} {
            fail "no simulation stored at slew [lindex $point 0] load [lindex $point 1]"
        }
        dict get $store [key {*}$point]
    }]
}

# Bilinear lookup of the tables to be written against the simulated POINTS ({slew load} each),
# every quantity held to FRACTION of the arc bound. TABLE_SETS holds one set of tables per
# timing group, as grid_tables gives them, and RECORDS the records of each point. Returns per
# point whether any quantity missed (missed), the misses by quantity (where), the worst relative
# error and the values outside the whole bound (outside).
proc ::yowl::refine::check {table_sets points records groups fraction} {
    set missed {}
    set where {}
    set worst 0
    set outside 0
    set compared 0
    foreach point $points point_records $records {
        lassign $point slew load
        set miss 0
        foreach group $groups table_set $table_sets {
            set record [::yowl::side::group_record $point_records [dict get $group members]]
            dict for {name table} $table_set {
                lassign [split $name .] direction quantity
                if {![dict exists $record $direction]} {
                    fail "no $direction edge of group [dict get $group label] simulated at slew $slew load $load"
                }
                if {[regexp {^crossing(\d+)$} $quantity -> level]} {
                    set simulated [lindex [dict get $record $direction waveform] $level]
                } else {
                    set simulated [dict get $record $direction $quantity]
                }
                if {![finite $simulated]} {
                    fail "$name at slew $slew load $load: '$simulated' is not a number"
                }
                set estimate [dict get [::yowl::table::lookup $table $slew $load] value]
                set worst [expr {max($worst, abs($estimate - $simulated) / max(abs($simulated), 1e-9))}]
                incr compared
                if {![within_bound $estimate $simulated 1.0]} {
                    incr outside
                }
                if {![within_bound $estimate $simulated $fraction]} {
                    dict incr where $name
                    set miss 1
                }
            }
        }
        lappend missed $miss
    }
    if {!$compared} {
        fail "no table value to compare at the [llength $points] points checked"
    }
    return [dict create missed $missed where $where worst $worst outside $outside]
}
