# Constraint tables: every case of a cell's constraints bisected over a refined grid
namespace eval ::yowl::constraint {
    namespace path ::yowl::util

    # constraint bound of the finer bisection; centres are held to half of it
    variable bound 5e-12

    # Refinement rounds at most, as for the delay grid, which allows three from the kit's 7 by 7:
    # a constraint table starts from 3 by 3, one round behind, so it gets four. A pulse table has
    # one axis, and the floor of its values (the shortest full-swing pulse) puts a kink in it
    # that each round narrows by about half; its rounds add a point or two each, so it gets eight.
    variable rounds {table 4 pulse 8}

    # points of a later round per deck, so that the rounds spread over the workers
    variable deck_points 40
}

proc ::yowl::constraint::key {related constrained} {
    return [format %.6g/%.6g $related $constrained]
}

# Cases of one constraint in deck form: a list of {kind index case}, index counting within kind
proc ::yowl::constraint::cases {name description header vdd degrade} {
    set cases {}
    foreach kind {rise_constraint fall_constraint} {
        if {![dict exists $description $kind]} {
            continue
        }
        set index 0
        foreach case [dict get $description $kind] {
            set state [expr {[dict exists $case state] ? [dict get $case state] : ""}]
            if {![dict exists $case carrier]} {
                dict set case carrier related
            }
            dict set case group $name
            dict set case label "$kind $index[expr {$state eq "" ? "" : " $state"}]"
            dict set case state $state
            lappend cases [list $kind $index [::yowl::bisect::prepare $case [dict get $description timing_type] $header $vdd $degrade]]
            incr index
        }
    }
    return $cases
}

proc ::yowl::constraint::pulse {description} {
    return [expr {[dict get $description timing_type] eq "min_pulse_width"}]
}

# A pulse moves one pin, so its table has one axis; it is kept with a second axis of the single
# entry 0, and its points are stored under the related slew twice.
proc ::yowl::constraint::store_key {description related constrained} {
    return [key $related [slew_of $description $related $constrained]]
}

# table of one case over the grid, for estimates and lookups
proc ::yowl::constraint::table {store case_number description index_1 index_2} {
    set values {}
    foreach related $index_1 {
        set row {}
        foreach constrained $index_2 {
            lappend row [dict get [lindex [dict get $store [store_key $description $related $constrained]] $case_number] value]
        }
        lappend values $row
    }
    return [flat_table $index_1 $index_2 $values]
}

# A 1-D table gets a second, flat axis so that bilinear lookup serves it
proc ::yowl::constraint::flat_table {index_1 index_2 values} {
    if {[llength $index_2] == 1} {
        set values [lmap row $values {list [lindex $row 0] [lindex $row 0]}]
        set index_2 [list [lindex $index_2 0] [expr {[lindex $index_2 0] + 1.0}]]
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

proc ::yowl::constraint::estimate {table related constrained} {
    return [dict get [::yowl::table::lookup $table $related $constrained] value]
}

# centres of the grid cells, as {i j related constrained}
proc ::yowl::constraint::centres {description index_1 index_2} {
    set centres {}
    for {set i 0} {$i < [llength $index_1] - 1} {incr i} {
        set related [::yowl::refine::log_centre [lindex $index_1 $i] [lindex $index_1 $i+1]]
        if {[pulse $description]} {
            lappend centres [list $i 0 $related 0]
            continue
        }
        for {set j 0} {$j < [llength $index_2] - 1} {incr j} {
            lappend centres [list $i $j $related [::yowl::refine::log_centre [lindex $index_2 $j] [lindex $index_2 $j+1]]]
        }
    }
    return $centres
}

# Rows and columns to insert where a written table misses a simulated centre by more than half
# the bound, a row and a column through each such centre as for the delay grid; MISSES counts
# centres outside the whole bound
proc ::yowl::constraint::centre_check {description groups cases store index_1 index_2 centres} {
    variable bound
    set rows {}
    set columns {}
    set worst 0.0
    set misses 0
    set half 0
    set pulse [pulse $description]
    foreach group $groups {
        set labels [dict get $group labels]
        dict for {kind values} [dict get $group tables] {
            set table [flat_table $index_1 $index_2 $values]
            foreach centre $centres {
                lassign $centre i j related constrained
                set centre_key [store_key $description $related $constrained]
                set centre_store [dict create $centre_key [dict get $store $centre_key]]
                set simulated [lindex [dict get [kind_tables $description $cases $centre_store [list $related] [list $constrained] $labels] $kind] 0 0]
                set error [expr {abs([estimate $table $related $constrained] - $simulated)}]
                set worst [expr {max($worst, $error)}]
                if {$error > $bound} {
                    incr misses
                }
                if {$error <= $bound / 2} {
                    continue
                }
                incr half
                dict set rows $i $related
                if {!$pulse} {
                    dict set columns $j $constrained
                }
            }
        }
    }
    return [dict create rows $rows columns $columns worst $worst misses $misses half $half]
}

# Starting bracket of each wanted point: in the first round the first grid point is bracketed
# wide and the others start from a neighbour's result in the same deck; later rounds start from
# the case's own bilinear estimate
proc ::yowl::constraint::plan {description grid_points centre_points first_round estimate_table} {
    set points {}
    set numbers {}
    set number 0
    foreach point $grid_points {
        lassign $point i j related constrained
        if {!$first_round} {
            set start [list near [::yowl::deck::spice_value [estimate $estimate_table $related $constrained]]]
        } elseif {$i == 0 && $j == 0} {
            set start wide
        } elseif {$j > 0} {
            set start [list around r[dict get $numbers $i,[expr {$j - 1}]]]
        } else {
            set start [list around r[dict get $numbers [expr {$i - 1}],0]]
        }
        dict set numbers $i,$j $number
        lappend points [list $related [slew_of $description $related $constrained] $start]
        incr number
    }
    foreach point $centre_points {
        lassign $point i j related constrained
        if {$first_round} {
            set corners [list r[dict get $numbers $i,$j] r[dict get $numbers [expr {$i + 1}],$j]]
            if {![pulse $description]} {
                lappend corners r[dict get $numbers $i,[expr {$j + 1}]] r[dict get $numbers [expr {$i + 1}],[expr {$j + 1}]]
            }
            set start [list around "([join $corners { + }]) / [llength $corners]"]
        } else {
            set start [list near [::yowl::deck::spice_value [estimate $estimate_table $related $constrained]]]
        }
        lappend points [list $related [slew_of $description $related $constrained] $start]
    }
    return $points
}

proc ::yowl::constraint::slew_of {description related constrained} {
    return [expr {[pulse $description] ? $related : $constrained}]
}

# Every constraint of a cell, in lockstep rounds so that each round's decks share the workers.
# Returns name -> {groups report}.
proc ::yowl::constraint::measure {setup constraints} {
    variable rounds
    set header [dict get $setup header]
    set facts [dict get $setup facts]
    if {![dict exists $facts violation_delay_degrade_pct]} {
        fail "[dict get $facts cell]: the kit gives no violation_delay_degrade_pct"
    }
    set degrade [expr {[dict get $facts violation_delay_degrade_pct] / 100.0}]
    set kit_index [dict get $facts indices constraint]

    set work {}
    dict for {name description} $constraints {
        set index_2 [expr {[pulse $description] ? {0} : [dict get $kit_index index_2]}]
        dict set work $name [dict create description $description index_1 [dict get $kit_index index_1] \
            index_2 $index_2 cases [cases $name $description $header [dict get $header nom_voltage] $degrade] \
            store {} done 0 report {} bisections 0 probes 0 seconds 0.0]
    }

    set last [tcl::mathfunc::max {*}[dict values $rounds]]
    for {set round 0} {$round <= $last} {incr round} {
        set seconds_before $::yowl::spice::seconds
        lassign [round_jobs $setup work $round] jobs owners
        if {![llength $jobs]} {
            break
        }
        set results [::yowl::bisect::run $jobs [lmap owner $owners {lindex $owner 2}]]
        store_results work $owners $results [expr {$::yowl::spice::seconds - $seconds_before}]
        refine work $round [dict get $setup label]
    }

    set measured {}
    dict for {name entry} $work {
        dict set measured $name [dict create groups [timing_groups $entry] report [report_lines $entry]]
    }
    return $measured
}

# every point of a round that is not in the store yet: the grid, then the centres
proc ::yowl::constraint::wanted {entry} {
    set description [dict get $entry description]
    set index_1 [dict get $entry index_1]
    set index_2 [dict get $entry index_2]
    set store [dict get $entry store]
    set grid_points {}
    for {set i 0} {$i < [llength $index_1]} {incr i} {
        for {set j 0} {$j < [llength $index_2]} {incr j} {
            set related [lindex $index_1 $i]
            set constrained [lindex $index_2 $j]
            if {![dict exists $store [store_key $description $related $constrained]]} {
                lappend grid_points [list $i $j $related $constrained]
            }
        }
    }
    set centre_points {}
    foreach centre [centres $description $index_1 $index_2] {
        lassign $centre i j related constrained
        if {![dict exists $store [store_key $description $related $constrained]]} {
            lappend centre_points $centre
        }
    }
    return [list $grid_points $centre_points]
}

# Decks of one round for every constraint still refining; OWNERS gives each deck's
# constraint, case number and case
proc ::yowl::constraint::round_jobs {setup work_var round} {
    upvar 1 $work_var work
    variable deck_points
    set facts [dict get $setup facts]
    set jobs {}
    set owners {}
    dict for {name entry} $work {
        if {[dict get $entry done]} {
            continue
        }
        set description [dict get $entry description]
        lassign [wanted $entry] grid_points centre_points
        dict set work $name wanted [concat $grid_points $centre_points]
        set number 0
        foreach entry_case [dict get $entry cases] {
            set case [lindex $entry_case 2]
            set estimate_table [expr {$round == 0 ? {} : [table [dict get $entry store] $number $description \
                [dict get $entry simulated_1] [dict get $entry simulated_2]]}]
            set points [plan $description $grid_points $centre_points [expr {$round == 0}] $estimate_table]
            set load [expr {[lindex [dict get $facts indices [dict get $case output] index_2] 0] * 1e-12}]

            # the first round chains neighbours in one deck; later points stand alone
            set size [expr {$round == 0 ? [llength $points] : $deck_points}]
            foreach chunk [::yowl::edge::chunks $points $size] {
                lappend jobs [::yowl::bisect::job [dict get $setup context] $case $chunk $load \
                    "[dict get $setup label] round $round" [dict create header [dict get $setup header]]]
                lappend owners [list $name $number $case]
            }
            incr number
        }
    }
    return [list $jobs $owners]
}

# audited results into each constraint's store, one list entry per case; a case's decks come
# in the order of its wanted points. SECONDS is shared out by points.
proc ::yowl::constraint::store_results {work_var owners results seconds} {
    upvar 1 $work_var work
    set total_points 0
    foreach points $results {
        incr total_points [llength $points]
    }
    set consumed {}
    foreach owner $owners points $results {
        lassign $owner name number
        set description [dict get $work $name description]
        set store [dict get $work $name store]
        set first [expr {[dict exists $consumed $name,$number] ? [dict get $consumed $name,$number] : 0}]
        dict set consumed $name,$number [expr {$first + [llength $points]}]
        set wanted [lrange [dict get $work $name wanted] $first [expr {$first + [llength $points] - 1}]]
        foreach point $wanted result $points {
            lassign $point i j related constrained
            set key [store_key $description $related $constrained]
            set list [expr {[dict exists $store $key] ? [dict get $store $key] : {}}]
            while {[llength $list] <= $number} {
                lappend list {}
            }
            lset list $number $result
            dict set store $key $list
            dict set work $name probes [expr {[dict get $work $name probes] + [dict get $result probes]}]
            dict set work $name bisections [expr {[dict get $work $name bisections] + 1}]
        }
        dict set work $name store $store
        dict set work $name seconds [expr {[dict get $work $name seconds] + $seconds * [llength $points] / max($total_points, 1)}]
    }
}

# groups of every constraint still refining, and the rows and columns its centres ask for
proc ::yowl::constraint::refine {work_var round label} {
    upvar 1 $work_var work
    variable rounds
    variable bound
    dict for {name entry} $work {
        if {[dict get $entry done]} {
            continue
        }
        set description [dict get $entry description]
        set index_1 [dict get $entry index_1]
        set index_2 [dict get $entry index_2]
        set cases [dict get $entry cases]
        set store [dict get $entry store]
        set groups [groups $description $cases $store $index_1 $index_2]
        set verdict [centre_check $description $groups $cases $store $index_1 $index_2 [centres $description $index_1 $index_2]]
        set rows [dict get $verdict rows]
        set columns [dict get $verdict columns]
        set line "round $round: [llength $index_1]x[llength $index_2] grid, [llength [dict get $entry wanted]] points bisected in each of [llength $cases] cases, [dict size $rows] rows and [dict size $columns] columns to add, worst centre error [format %.2f [expr {1e12 * [dict get $verdict worst]}]] ps"
        dict set work $name report [linsert [dict get $work $name report] end $line]
        puts stderr "$label $name: $line"
        dict set work $name groups $groups
        if {![dict size $rows] && ![dict size $columns]} {
            dict set work $name done 1
            continue
        }
        set cap [dict get $rounds [expr {[pulse $description] ? "pulse" : "table"}]]
        if {$round == $cap} {
            # past the last round, as for the delay grid: a centre outside the whole bound leaves
            # the cell unwritten, and one outside half of it is reported
            if {[dict get $verdict misses]} {
                fail [format "%s %s: %d centre values miss the %.0f ps bound after %d rounds (worst %.2f ps)" $label $name \
                    [dict get $verdict misses] [expr {1e12 * $bound}] $cap [expr {1e12 * [dict get $verdict worst]}]]
            }
            set line [format "refinement stopped after %d rounds: %d centre values miss half the %.0f ps bound, none the whole bound, worst %.2f ps" \
                $cap [dict get $verdict half] [expr {1e12 * $bound}] [expr {1e12 * [dict get $verdict worst]}]]
            dict set work $name report [linsert [dict get $work $name report] end $line]
            dict set work $name done 1
            continue
        }
        dict set work $name simulated_1 $index_1
        dict set work $name simulated_2 $index_2
        dict set work $name index_1 [lsort -real [concat $index_1 [dict values $rows]]]
        dict set work $name index_2 [lsort -real [concat $index_2 [dict values $columns]]]
    }
}
