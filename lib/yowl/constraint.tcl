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

# Error of the written tables at each of POINTS ({related constrained} each): the largest over
# the groups and their rise and fall tables, a point's value being the largest over the group's cases
proc ::yowl::constraint::check {description groups cases store index_1 index_2 points} {
    set tables {}
    foreach group $groups {
        dict for {kind values} [dict get $group tables] {
            lappend tables [dict get $group labels] $kind [flat_table $index_1 $index_2 $values]
        }
    }
    if {![llength $tables]} {
        fail "no constraint table to compare at the [llength $points] points checked"
    }
    set errors {}
    foreach point $points {
        lassign $point related constrained
        set key [store_key $description $related $constrained]
        set point_store [dict create $key [stored $store $key [llength $cases]]]
        set error 0.0
        foreach {labels kind table} $tables {
            set simulated [lindex [dict get [kind_tables $description $cases $point_store \
                [list $related] [list $constrained] $labels] $kind] 0 0]
            set error [expr {max($error, abs([estimate $table $related $constrained] - $simulated))}]
        }
        lappend errors $error
    }
    return $errors
}

# the results of every case at KEY, each with a value that is a number
proc ::yowl::constraint::stored {store key count} {
    if {![dict exists $store $key]} {
        fail "no bisection stored at slews $key"
    }
    set results [dict get $store $key]
    for {set number 0} {$number < $count} {incr number} {
        set result [lindex $results $number]
        if {[catch {dict get $result value} value] || ![finite $value]} {
            fail "case $number at slews $key holds no bisected value"
        }
    }
    return $results
}

# Starting bracket of each wanted point: in the first round the first grid point is bracketed
# wide and the others start from a neighbour's result in the same deck; later rounds and edge
# midpoints start from the case's own bilinear estimate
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

# Every constraint of a cell, in lockstep rounds so that each batch of decks shares the workers.
# A round bisects the grid and the centres, then the edge midpoints of the cells whose centre missed.
# Returns name -> {groups report}.
proc ::yowl::constraint::measure {setup constraints} {
    variable rounds
    set header [dict get $setup header]
    set facts [dict get $setup facts]
    set label [dict get $setup label]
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
            store {} done 0 report {} edges {} missed {} passed {} \
            bisections 0 probes 0 rows 0 seconds 0.0 decks 0 cached 0]
    }

    set last [tcl::mathfunc::max {*}[dict values $rounds]]
    for {set round 0} {$round <= $last} {incr round} {
        run_batch work {*}[round_jobs $setup work $round]
        judge_centres work $round $label
        run_batch work {*}[edge_jobs $setup work $round]
        judge_edges work $round $label
    }

    set measured {}
    dict for {name entry} $work {
        if {![dict get $entry done]} {
            fail "$label $name: refinement did not finish in $last rounds"
        }
        dict set measured $name [dict create groups [timing_groups $entry] report [report_lines $entry]]
    }
    set final [lindex [dict keys $measured] end]
    dict set measured $final report [linsert [dict get $measured $final report] end [total_line $work]]
    return $measured
}

# every point of a round that is not in the store yet: the grid, then the centres
proc ::yowl::constraint::wanted {entry} {
    set description [dict get $entry description]
    set index_1 [dict get $entry index_1]
    set index_2 [dict get $entry index_2]
    set store [dict get $entry store]
    set grid {}
    for {set i 0} {$i < [llength $index_1]} {incr i} {
        for {set j 0} {$j < [llength $index_2]} {incr j} {
            lappend grid [list $i $j [lindex $index_1 $i] [lindex $index_2 $j]]
        }
    }
    set centres [::yowl::refine::cells $index_1 $index_2]
    set fresh {}
    foreach points [list $grid $centres] {
        set keys [lmap point $points {store_key $description {*}[lrange $point 2 3]}]
        lappend fresh [::yowl::refine::fresh $points $keys $store]
    }
    return $fresh
}

# Grid and centre decks of one round for every constraint still refining; OWNERS gives each
# deck's constraint, case number and case
proc ::yowl::constraint::round_jobs {setup work_var round} {
    upvar 1 $work_var work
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
            set estimate_table [expr {$round == 0 ? {} : [table [dict get $entry store] $number $description \
                [dict get $entry simulated_1] [dict get $entry simulated_2]]}]
            set points [plan $description $grid_points $centre_points [expr {$round == 0}] $estimate_table]

            # the first round chains neighbours in one deck; later points stand alone
            deck_jobs $setup $name $number [lindex $entry_case 2] $points [expr {$round == 0}] "round $round" jobs owners
            incr number
        }
    }
    return [list $jobs $owners]
}

# Edge midpoint decks of one round, each midpoint starting from its case's bilinear estimate on
# the grid just bisected
proc ::yowl::constraint::edge_jobs {setup work_var round} {
    upvar 1 $work_var work
    set jobs {}
    set owners {}
    dict for {name entry} $work {
        if {[dict get $entry done] || ![llength [dict get $entry edges]]} {
            continue
        }
        set description [dict get $entry description]
        set midpoints [lmap edge [dict get $entry edges] {list {*}[lrange $edge 0 1] {*}[lrange $edge 3 4]}]
        set keys [lmap point $midpoints {store_key $description {*}[lrange $point 2 3]}]
        set fresh [::yowl::refine::fresh $midpoints $keys [dict get $entry store]]
        dict set work $name wanted $fresh
        dict set work $name edges_bisected $fresh
        set number 0
        foreach entry_case [dict get $entry cases] {
            set estimate_table [table [dict get $entry store] $number $description [dict get $entry index_1] [dict get $entry index_2]]
            set points [plan $description {} $fresh 0 $estimate_table]
            deck_jobs $setup $name $number [lindex $entry_case 2] $points 0 "round $round edges" jobs owners
            incr number
        }
    }
    return [list $jobs $owners]
}

# decks of one case's POINTS onto JOBS and OWNERS, all in one deck when CHAINED
proc ::yowl::constraint::deck_jobs {setup name number case points chained stage jobs_var owners_var} {
    upvar 1 $jobs_var jobs $owners_var owners
    variable deck_points
    set load [expr {[lindex [dict get $setup facts indices [dict get $case output] index_2] 0] * 1e-12}]
    set size [expr {$chained ? [llength $points] : $deck_points}]
    foreach chunk [::yowl::edge::chunks $points $size] {
        lappend jobs [::yowl::bisect::job [dict get $setup context] $case $chunk $load \
            "[dict get $setup label] $stage" [dict create header [dict get $setup header]]]
        lappend owners [list $name $number $case]
    }
}

proc ::yowl::constraint::run_batch {work_var jobs owners} {
    upvar 1 $work_var work
    if {![llength $jobs]} {
        return
    }
    set results [::yowl::bisect::run $jobs [lmap owner $owners {lindex $owner 2}]]
    store_results work $owners $results $::yowl::spice::costs
}

# Audited results into each constraint's store, one list entry per case; a case's decks come in
# the order of its wanted points. COSTS holds each deck's {rows seconds cached}, which is charged
# to the deck's constraint.
proc ::yowl::constraint::store_results {work_var owners results costs} {
    upvar 1 $work_var work
    if {[llength $costs] != [llength $owners] || [llength $results] != [llength $owners]} {
        fail "[llength $results] results and [llength $costs] costs for [llength $owners] decks"
    }
    set consumed {}
    foreach owner $owners points $results cost $costs {
        lassign $owner name number
        foreach field {rows seconds cached} {
            if {[catch {dict get $cost $field} value] || ![finite $value]} {
                fail "cost of a $name deck has no $field"
            }
        }
        set description [dict get $work $name description]
        set store [dict get $work $name store]
        set first [expr {[dict exists $consumed $name,$number] ? [dict get $consumed $name,$number] : 0}]
        dict set consumed $name,$number [expr {$first + [llength $points]}]
        set wanted [lrange [dict get $work $name wanted] $first [expr {$first + [llength $points] - 1}]]
        if {[llength $wanted] != [llength $points]} {
            fail "$name case $number: [llength $points] results for [llength $wanted] wanted points"
        }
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
        dict set work $name rows [expr {[dict get $work $name rows] + [dict get $cost rows]}]
        dict set work $name seconds [expr {[dict get $work $name seconds] + [dict get $cost seconds]}]
        dict set work $name decks [expr {[dict get $work $name decks] + 1}]
        dict set work $name cached [expr {[dict get $work $name cached] + [dict get $cost cached]}]
    }
}

# Groups of every constraint still refining, and its centres held to half the bound. Cells whose
# centre missed, and in round 0 every cell of a two-axis table, leave their edge midpoints for
# the round's second batch.
proc ::yowl::constraint::judge_centres {work_var round label} {
    upvar 1 $work_var work
    variable rounds
    variable bound
    dict for {name entry} $work {
        dict set work $name edges {}
        dict set work $name edges_bisected {}
        if {[dict get $entry done]} {
            continue
        }
        set description [dict get $entry description]
        set index_1 [dict get $entry index_1]
        set index_2 [dict get $entry index_2]
        set cases [dict get $entry cases]
        set store [dict get $entry store]
        set groups [groups $description $cases $store $index_1 $index_2]
        dict set work $name groups $groups
        set cells [::yowl::refine::cells $index_1 $index_2]
        set errors [check $description $groups $cases $store $index_1 $index_2 [lmap cell $cells {lrange $cell 2 3}]]
        set missed {}
        set outside 0
        foreach cell $cells error $errors {
            if {$error > $bound / 2} {
                lappend missed [lrange $cell 0 1]
            }
            if {$error > $bound} {
                incr outside
            }
        }
        set worst [expr {1e12 * [tcl::mathfunc::max 0.0 {*}$errors]}]
        note work $name $label [format "round %d: %dx%d grid, %d points bisected in each of %d cases, %d of %d centres miss half the bound, worst centre error %.2f ps" \
            $round [llength $index_1] [llength $index_2] [llength [dict get $entry wanted]] [llength $cases] \
            [llength $missed] [llength $cells] $worst]
        # The kit's first constraint interval spans a factor of 50 in slew, and curvature of
        # opposite sign along the two axes can cancel at a centre, so round 0 judges the edges
        # of every cell of a two-axis table (review K6, K7).
        set passed {}
        if {$round == 0 && ![pulse $description]} {
            foreach cell $cells {
                if {[lrange $cell 0 1] ni $missed} {
                    lappend passed [lrange $cell 0 1]
                }
            }
        }
        if {![llength $missed] && ![llength $passed]} {
            dict set work $name done 1
            continue
        }
        set cap [dict get $rounds [expr {[pulse $description] ? "pulse" : "table"}]]
        if {$round == $cap} {
            # past the last round, as for the delay grid: a centre outside the whole bound leaves
            # the cell unwritten, and one outside half of it is reported
            if {$outside} {
                fail [format "%s %s: %d centre values miss the %.0f ps bound after %d rounds (worst %.2f ps)" $label $name \
                    $outside [expr {1e12 * $bound}] $cap $worst]
            }
            note work $name $label [format "refinement stopped after %d rounds: %d centre values miss half the %.0f ps bound, none the whole bound, worst %.2f ps" \
                $cap [llength $missed] [expr {1e12 * $bound}] $worst]
            dict set work $name done 1
            continue
        }
        dict set work $name missed $missed
        dict set work $name passed $passed
        dict set work $name edges [::yowl::refine::edge_points $index_1 $index_2 [concat $missed $passed]]
    }
}

# Each axis of a judged cell held to a quarter of the bound at its edge midpoints, and the rows
# and columns that follow
proc ::yowl::constraint::judge_edges {work_var round label} {
    upvar 1 $work_var work
    variable bound
    dict for {name entry} $work {
        if {[dict get $entry done]} {
            continue
        }
        set description [dict get $entry description]
        set index_1 [dict get $entry index_1]
        set index_2 [dict get $entry index_2]
        set edges [dict get $entry edges]
        set midpoints [lmap edge $edges {lrange $edge 3 4}]
        set errors [check $description [dict get $entry groups] [dict get $entry cases] [dict get $entry store] \
            $index_1 $index_2 $midpoints]
        set verdicts [lmap error $errors {expr {$error > $bound / 4}}]
        set added [::yowl::refine::additions $index_1 $index_2 [dict get $entry missed] $edges $verdicts \
            [dict get $entry passed]]
        set line [::yowl::refine::additions_line $added]
        if {[llength $edges]} {
            set line [format "%d edge midpoints bisected in each of %d cases, %s, worst edge error %.2f ps" \
                [llength [dict get $entry edges_bisected]] [llength [dict get $entry cases]] $line \
                [expr {1e12 * [tcl::mathfunc::max {*}$errors]}]]
        }
        note work $name $label "round $round: $line"
        if {![dict size [dict get $added rows]] && ![dict size [dict get $added columns]]} {
            dict set work $name done 1
            continue
        }
        dict set work $name simulated_1 $index_1
        dict set work $name simulated_2 $index_2
        dict set work $name index_1 [lsort -real [concat $index_1 [dict values [dict get $added rows]]]]
        dict set work $name index_2 [lsort -real [concat $index_2 [dict values [dict get $added columns]]]]
    }
}

proc ::yowl::constraint::note {work_var name label line} {
    upvar 1 $work_var work
    dict set work $name report [linsert [dict get $work $name report] end $line]
    puts stderr "$label $name: $line"
}
