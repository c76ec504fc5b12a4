package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set ::yowl::build [file join [::tcltest::temporaryDirectory] build-refine-[pid]]

# A bump that is 0 at every entry of INDEX and 1 at the log-centre of every interval
proc bump {index v} {
    set interval [::yowl::table::interval $index $v]
    set a [lindex $index $interval]
    set b [lindex $index $interval+1]
    set c [::yowl::refine::log_centre $a $b]
    return [expr {($v - $a) * ($b - $v) / (($c - $a) * ($b - $c))}]
}

# bilinear in the raw index, with four different corners to every cell (ns in, seconds out)
proc base {x y} {
    return [expr {(40.0 + 20.0 * $x + 10.0 * $y + 5.0 * $x * $y) * 1e-12}]
}

set grid {0.01 0.5 1.5}

# Constraint surfaces: base plus bumps of A along x, B along y and C across both, in ps
proc surface {a b c x y} {
    set p [bump $::grid $x]
    set q [bump $::grid $y]
    return [expr {[base $x $y] + 1e-12 * ($a * $p + $b * $q + $c * $p * $q)}]
}

# one constraint entry of one case with every point of FUNCTION stored: grid, centres, edges
proc entry_of {function {description {timing_type setup_rising}} {index_2 {}}} {
    if {$index_2 eq ""} {
        set index_2 $::grid
    }
    set index_1 $::grid
    set points {}
    foreach x $index_1 {
        foreach y $index_2 {
            lappend points [list $x $y]
        }
    }
    set cells [::yowl::refine::cells $index_1 $index_2]
    set all {}
    foreach cell $cells {
        lappend all [lrange $cell 0 1]
    }
    foreach cell $cells {
        lappend points [lrange $cell 2 3]
    }
    foreach edge [::yowl::refine::edge_points $index_1 $index_2 $all] {
        lappend points [lrange $edge 3 4]
    }
    set store {}
    foreach point $points {
        lassign $point x y
        set key [::yowl::constraint::store_key $description $x $y]
        dict set store $key [list [dict create value [{*}$function $x $y] probes 6 floor 0]]
    }
    return [dict create description $description index_1 $index_1 index_2 $index_2 \
        cases {{rise_constraint 0 {state {}}}} store $store done 0 report {} wanted {} edges {} missed {}]
}

# one round of the constraint rule on ENTRY: what it added and its report
proc judge {entry {round 0}} {
    set work [dict create C $entry]
    ::yowl::constraint::judge_centres work $round test
    if {![dict get $work C done]} {
        dict set work C edges_bisected [dict get $work C edges]
        ::yowl::constraint::judge_edges work $round test
    }
    return [list [dict get $work C index_1] [dict get $work C index_2] [dict get $work C done] [dict get $work C report]]
}

proc added {entry} {
    lassign [judge $entry] index_1 index_2
    list [lmap x $index_1 {format %.4g $x}] [lmap y $index_2 {format %.4g $y}]
}

# Constraint grid

test refine-axis-1 {curved along x only: rows only} -body {
    added [entry_of {surface 4 0 0}]
} -result {{0.01 0.07071 0.5 0.866 1.5} {0.01 0.5 1.5}}

test refine-axis-2 {curved along y only: columns only} -body {
    added [entry_of {surface 0 4 0}]
} -result {{0.01 0.5 1.5} {0.01 0.07071 0.5 0.866 1.5}}

test refine-axis-3 {curved along both: rows and columns, by both axes} -body {
    lassign [judge [entry_of {surface 3 3 0}]] index_1 index_2 done report
    list [llength $index_1] [llength $index_2] [string match "*4 cells, 0 by their x edges, 0 by their y edges, 4 by both and 0 by neither*" [lindex $report 1]]
} -result {5 5 1}

test refine-axis-4 {g(x) + h(y) with 1.5 ps at each edge and 3 ps at the centre: both axes miss} -body {
    lassign [judge [entry_of {surface 1.5 1.5 0}]] index_1 index_2 done report
    list [llength $index_1] [llength $index_2] [regexp {worst centre error 3.00 ps} [lindex $report 0]] \
        [string match "*4 by both and 0 by neither*worst edge error 1.50 ps" [lindex $report 1]]
} -result {5 5 1 1}

test refine-axis-5 {a cross term that no edge shows: the cell gains a row and a column} -body {
    lassign [judge [entry_of {surface 0 0 3}]] index_1 index_2 done report
    list [llength $index_1] [llength $index_2] [string match "*0 by both and 4 by neither edge, worst edge error 0.00 ps" [lindex $report 1]]
} -result {5 5 1}

test refine-axis-6 {centres 2.4 ps off pass and add nothing, in round 0 after their edges are judged and in a later round without} -body {
    lassign [judge [entry_of {surface 1.2 1.2 0}]] index_1 index_2 done report
    lassign [judge [entry_of {surface 1.2 1.2 0}] 1] - - later_done later_report
    list [llength $index_1] [llength $index_2] $done [llength $report] $later_done [llength $later_report]
} -result {3 3 1 2 1 1}

# Review K6: curvature of opposite sign along the two axes cancels at the centre, as in dfrtp_4
# D hold where Q must fall (edges 8 to 11 ps off, centre 2.8 ps), so round 0 judges the edges of
# every cell
test refine-axis-9 {g(x) - h(y): edges 10 ps off either way and the centre on the plane gain a row and a column in round 0 only} -body {
    lassign [judge [entry_of {surface 10 -10 0}]] index_1 index_2 done report
    lassign [judge [entry_of {surface 10 -10 0}] 1] later_1 later_2 later_done
    list [llength $index_1] [llength $index_2] [regexp {worst centre error 0.00 ps} [lindex $report 0]] \
        [string match "*added for 4 cells, 0 by their x edges, 0 by their y edges, 4 by both and 0 by neither edge, 4 of them with a passing centre*" [lindex $report 1]] \
        [llength $later_1] [llength $later_2] $later_done
} -result {5 5 1 1 3 3 1}

test refine-axis-10 {in round 0 a passing centre gains only the axis whose edges miss, and nothing where none does} -body {
    list [added [entry_of {surface 2 -1 0}]] [added [entry_of {surface 1 -1 0}]]
} -result {{{0.01 0.07071 0.5 0.866 1.5} {0.01 0.5 1.5}} {{0.01 0.5 1.5} {0.01 0.5 1.5}}}

test refine-axis-7 {a centre just past 2.5 ps with one edge axis just inside and the other just past 1.25 ps, in both orders} -body {
    list [added [entry_of {surface 1.24 1.27 0}]] [added [entry_of {surface 1.27 1.24 0}]]
} -result {{{0.01 0.5 1.5} {0.01 0.07071 0.5 0.866 1.5}} {{0.01 0.07071 0.5 0.866 1.5} {0.01 0.5 1.5}}}

test refine-axis-8 {only the cells that miss gain their row or column} -body {
    # bumps of the first interval only
    set function {apply {{x y} {
        set p [expr {$x < 0.5 ? [bump $::grid $x] : 0.0}]
        return [expr {[base $x $y] + 4e-12 * $p}]
    }}}
    added [entry_of $function]
} -result {{0.01 0.07071 0.5 1.5} {0.01 0.5 1.5}}

test refine-pulse-1 {a pulse table has no y edges: a missing centre adds its row} -body {
    set description {timing_type min_pulse_width}
    set function {apply {{x y} {expr {(834.0 * $x + 4.0 * [bump $::grid $x]) * 1e-12}}}}
    lassign [judge [entry_of $function $description {0}]] index_1 index_2 done report
    list [lmap x $index_1 {format %.4g $x}] $index_2 [lindex $report 1]
} -result {{0.01 0.07071 0.5 0.866 1.5} 0 {round 0: 2 rows and 0 columns added for 2 cells of a one-axis table}}

test refine-last-1 {past the last round a centre outside 5 ps fails and one inside is reported} -body {
    set inside [judge [entry_of {surface 4.9 0 0}] 4]
    set outside [catch {judge [entry_of {surface 5.1 0 0}] 4} message]
    list [lindex $inside 0] [lindex $inside 3 end] $outside $message
} -result {{0.01 0.5 1.5} {refinement stopped after 4 rounds: 4 centre values miss half the 5 ps bound, none the whole bound, worst 4.90 ps} 1 {test C: 4 centre values miss the 5 ps bound after 4 rounds (worst 5.10 ps)}}

test refine-stored-1 {a missing or garbled stored value at a centre or an edge midpoint fails} -body {
    set entry [entry_of {surface 4 0 0}]
    set centre [::yowl::constraint::key [::yowl::refine::log_centre 0.01 0.5] [::yowl::refine::log_centre 0.01 0.5]]
    set edge [::yowl::constraint::key [::yowl::refine::log_centre 0.01 0.5] 0.01]
    set results {}
    foreach {key value} [list $centre {} $centre {{value 4e-11x probes 6 floor 0}} $edge {} $edge {{probes 6 floor 0}}] {
        set store [dict get $entry store]
        if {$value eq ""} {
            dict unset store $key
        } else {
            dict set store $key $value
        }
        lappend results [catch {judge [dict replace $entry store $store]} message] $message
    }
    set results
} -result {1 {no bisection stored at slews 0.0707107/0.0707107} 1 {case 0 at slews 0.0707107/0.0707107 holds no bisected value} 1 {no bisection stored at slews 0.0707107/0.01} 1 {case 0 at slews 0.0707107/0.01 holds no bisected value}}

# Rule by axis

test refine-rule-1 {edge midpoints of one cell: two on its row, two on its column} -body {
    lmap edge [::yowl::refine::edge_points {1.0 4.0} {9.0 16.0} {{0 0}}] {
        lassign $edge i j axis x y
        list $axis [format %.4g $x] [format %.4g $y]
    }
} -result {{x 2 9} {x 2 16} {y 1 12} {y 4 12}}

test refine-rule-2 {a shared edge midpoint is bisected once} -body {
    set edges [::yowl::refine::edge_points {1.0 4.0 16.0} {1.0 4.0} {{0 0} {1 0}}]
    set points [lmap edge $edges {lrange $edge 3 4}]
    list [llength $points] [llength [::yowl::refine::fresh $points [lmap point $points {::yowl::edge::key {*}$point}] {}]]
} -result {8 7}

test refine-rule-3 {a stored midpoint is not bisected again} -body {
    set points {{2.0 1.0} {2.0 4.0}}
    ::yowl::refine::fresh $points [lmap point $points {::yowl::edge::key {*}$point}] [dict create [::yowl::edge::key 2.0 1.0] {}]
} -result {{2.0 4.0}}

test refine-rule-4 {a verdict that is missing or not 0 or 1 fails} -body {
    set edges [::yowl::refine::edge_points {1.0 4.0} {9.0 16.0} {{0 0}}]
    list [catch {::yowl::refine::additions {1.0 4.0} {9.0 16.0} {{0 0}} $edges {0 0 1}} one] $one \
        [catch {::yowl::refine::additions {1.0 4.0} {9.0 16.0} {{0 0}} $edges {0 0 1 x}} two] $two \
        [catch {::yowl::refine::additions {1.0 4.0} {9.0 16.0} {{0 0}} [lrange $edges 0 1] {0 0}} three] $three
} -result {1 {3 verdicts for 4 edge midpoints} 1 {edge verdict 'x' is neither 0 nor 1} 1 {cell 0,0 has no verdict at both of its y edge midpoints}}

test refine-rule-5 {a cell outside the grid fails} -body {
    ::yowl::refine::edge_points {1.0 4.0} {9.0 16.0} {{1 0}}
} -returnCodes error -result {cell 1,0 lies outside the 2 by 2 grid}

# Delay grid: the edges held to a quarter of the arc bound

proc delay_record {delay} {
    return [list [dict create fall [dict create delay $delay transition 0.05 waveform {}]]]
}

# A 2 by 2 delay table near 1 ns, checked at the midpoint of its slew edge at the lightest load,
# where the lookup is FACTOR times the simulated value
proc delay_edge {factor} {
    set slews {0.01 0.04}
    set loads {0.001 0.004}
    set table [dict create index_1 $slews index_2 $loads values {{1.00 1.02} {1.01 1.03}}]
    set point [list [::yowl::refine::log_centre 0.01 0.04] 0.001]
    set estimate [dict get [::yowl::table::lookup $table {*}$point] value]
    set verdict [::yowl::refine::check [list [dict create fall.delay $table]] [list $point] \
        [list [delay_record [expr {$estimate / $factor}]]] {{label all members 0}} 0.25]
    dict get $verdict missed
}

test refine-delay-1 {an edge midpoint 1.24 % off passes and 1.26 % off misses} -body {
    list [delay_edge 1.0124] [delay_edge 1.0126] [delay_edge 0.9876] [delay_edge 0.9874]
} -result {0 1 0 1}

test refine-delay-2 {a missing or garbled delay record fails} -body {
    set table [dict create index_1 {0.01 0.04} index_2 {0.001 0.004} values {{1.00 1.02} {1.01 1.03}}]
    set tables [list [dict create fall.delay $table]]
    list [catch {::yowl::refine::records_at {} {{0.02 0.002}}} one] $one \
        [catch {::yowl::refine::check $tables {{0.02 0.002}} [list [delay_record 1.0x]] {{label all members 0}} 0.25} two] $two \
        [catch {::yowl::refine::check $tables {{0.02 0.002}} {{{}}} {{label all members 0}} 0.25} three] $three
} -result {1 {no simulation stored at slew 0.02 load 0.002} 1 {fall.delay at slew 0.02 load 0.002: '1.0x' is not a number} 1 {no fall edge of group all simulated at slew 0.02 load 0.002}}

# Lockstep rounds with the bisection replaced by the surface, and the cost of every deck

proc stub_bisection {function} {
    rename ::yowl::bisect::job ::yowl::bisect::job_real
    rename ::yowl::bisect::run ::yowl::bisect::run_real
    rename ::yowl::bisect::prepare ::yowl::bisect::prepare_real
    proc ::yowl::bisect::prepare {case timing_type header vdd degrade} {
        return [dict merge $case {output Q}]
    }
    proc ::yowl::bisect::job {context case points load label options} {
        lappend ::decks [list $label [llength $points] [lsort -unique [lmap point $points {lindex $point 2 0}]]]
        foreach point $points {
            lappend ::bisected [list [dict get $case group] [dict get $case label] {*}[lrange $point 0 1]]
        }
        return [dict create points $points]
    }
    proc ::yowl::bisect::run {jobs cases} [string map [list @FUNCTION@ [list $function]] {
        set ::yowl::spice::costs {}
        set results {}
        foreach job $jobs {
            set points [dict get $job points]
            lappend ::yowl::spice::costs [dict create rows [expr {100 * [llength $points]}] seconds 2.0 cached [expr {[llength $::yowl::spice::costs] % 2}]]
            lappend results [lmap point $points {
                dict create value [{*}@FUNCTION@ {*}[lrange $point 0 1]] probes 6 floor 0
            }]
        }
        return $results
    }]
}

proc unstub_bisection {} {
    foreach name {job run prepare} {
        rename ::yowl::bisect::$name {}
        rename ::yowl::bisect::${name}_real ::yowl::bisect::$name
    }
}

proc measure_stubbed {constraints} {
    set ::decks {}
    set ::bisected {}
    set facts [dict create cell x violation_delay_degrade_pct 10 \
        indices [dict create constraint [dict create index_1 $::grid index_2 $::grid] Q {index_2 {0.0005 0.0016}}]]
    set setup [dict create header {nom_voltage 1.8} facts $facts context {} label test]
    return [::yowl::constraint::measure $setup $constraints]
}

set setup_description {
    pin D related_pin CLK timing_type setup_rising when 1 sdf_cond 1'b1
    rise_constraint {{constrained {D 1}}} fall_constraint {{constrained {D 0}}}
}

test refine-measure-1 {rows only where the surface curves along the related slew, edge decks start near their estimate, costs per constraint and in total} -setup {
    stub_bisection {apply {{x y} {expr {[base $x $y] + 2e-12 * log($x) ** 2}}}}
} -body {
    set measured [measure_stubbed [dict create D-setup $::setup_description D-hold [dict replace $::setup_description timing_type hold_rising]]]
    set group [lindex [dict get $measured D-setup groups] 0]
    set report [dict get $measured D-hold report]
    set edge_starts [lsort -unique [concat {*}[lmap deck $::decks {
        expr {[string match "*edges" [lindex $deck 0]] ? [lindex $deck 2] : {}}
    }]]]
    list [expr {[llength [dict get $group index_1]] > 3}] [dict get $group index_2] $edge_starts \
        [expr {[llength $::bisected] == [llength [lsort -unique $::bisected]]}] \
        [lsearch -all -inline -glob [dict get $measured D-setup report] cost:*] \
        [lsearch -all -inline -glob [dict get $measured D-setup report] "cost of all*"] \
        [string match "cost of all 2 constraints of the cell: * bisections, * time points *" [lindex $report end]]
} -cleanup {
    unstub_bisection
} -match glob -result {1 {0.01 0.5 1.5} near 1 {{cost: * bisections, * probes (6.0 a bisection), * time points (* a probe), * s of ngspice process time in * decks (* s a bisection), * decks from the cache}} {} 1}

test refine-measure-2 {the total line adds up the costs of every constraint} -setup {
    stub_bisection {apply {{x y} {expr {[base $x $y] + 2e-12 * log($x) ** 2}}}}
} -body {
    set measured [measure_stubbed [dict create D-setup $::setup_description D-hold [dict replace $::setup_description timing_type hold_rising]]]
    set sums {}
    foreach name {D-setup D-hold} {
        set line [lsearch -inline -glob [dict get $measured $name report] cost:*]
        regexp {(\d+) bisections, (\d+) probes.*, (\d+) time points.*, ([\d.]+) s of .* in (\d+) decks.*, (\d+) decks from} $line -> b p r s d c
        lappend sums [list $b $p $r $s $d $c]
    }
    regexp {(\d+) bisections, (\d+) probes.*, (\d+) time points.*, ([\d.]+) s of .* in (\d+) decks.*, (\d+) decks from} \
        [lindex [dict get $measured D-hold report] end] -> b p r s d c
    set total [list $b $p $r $s $d $c]
    set agree [lmap one [lindex $sums 0] other [lindex $sums 1] value $total {expr {$one + $other == $value}}]
    list $agree [expr {$r == 100 * $b}] [expr {$s == 2.0 * $d}] [expr {$c > 0 && $c < $d}]
} -cleanup {
    unstub_bisection
} -result {{1 1 1 1 1 1} 1 1 1}

test refine-measure-3 {costs that do not match the decks fail} -body {
    set work [dict create C [entry_of {surface 0 0 0}]]
    dict set work C wanted {{0 0 0.01 0.01}}
    foreach field {bisections probes rows seconds decks cached} {
        dict set work C $field 0
    }
    list [catch {::yowl::constraint::store_results work {{C 0 {}}} {{{value 1e-11 probes 4}}} {}} one] $one \
        [catch {::yowl::constraint::store_results work {{C 0 {}}} {{{value 1e-11 probes 4}}} {{rows 10 cached 0}}} two] $two
} -result {1 {1 results and 0 costs for 1 decks} 1 {cost of a C deck has no seconds}}

# Delay grid end to end, with the runs replaced by a surface

proc stub_runs {delay} {
    foreach name {pilots plan_point run_states half_step} {
        rename ::yowl::edge::$name ::yowl::edge::${name}_real
    }
    proc ::yowl::edge::pilots {args} {
        return {{}}
    }
    proc ::yowl::edge::plan_point {pilot header slew load {scale 1.0}} {
        return [dict create slew $slew load $load scale $scale]
    }
    proc ::yowl::edge::half_step {args} {
        return "half step"
    }
    proc ::yowl::edge::run_states {context header arc states points_by_state label} [string map [list @DELAY@ [list $delay]] {
        lmap points $points_by_state {
            lmap point $points {
                dict with point {
                    lappend ::simulated [::yowl::edge::key $slew $load]
                    set delay [{*}@DELAY@ $slew $load]
                    set transition [expr {0.02 + 0.5 * $slew + 3.0 * $load}]
                    dict create fall [dict create delay $delay transition $transition \
                        waveform [list [expr {$delay - 0.5 * $transition}] $delay [expr {$delay + 0.5 * $transition}]]]
                }
            }
        }
    }]
}

proc unstub_runs {} {
    foreach name {pilots plan_point run_states half_step} {
        rename ::yowl::edge::$name {}
        rename ::yowl::edge::${name}_real ::yowl::edge::$name
    }
}

set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set loads {0.0005 0.00160702 0.00516502 0.0166006 0.0533548 0.171484 0.551157}

test refine-arc-1 {a delay that bends along the load only gains a column, and no point but the half-step one is simulated twice} -setup {
    set ::simulated {}
    # 40 ps of bend below about 5 fF, linear above
    stub_runs {apply {{slew load} {expr {0.1 + 0.4 * $slew + 2.0 * $load + 0.04 * exp(-$load / 0.005)}}}}
} -body {
    set result [::yowl::refine::arc {} {} {related_pin CLK pin Q init {CLK 0} phases {{CLK 1 measure {Q fall}}}} \
        $::slews $::loads test]
    set report [dict get $result report]
    list [expr {[dict get $result slews] eq $::slews}] [llength [dict get $result loads]] \
        [expr {[llength $::simulated] == [llength [lsort -unique $::simulated]] + 1}] {*}[lrange $report 0 end-1]
} -cleanup {
    unstub_runs
} -match glob -result {1 8 1 {round 0: 7x7 grid, 85 points simulated, 4 of 36 centres miss half the bound (*), worst centre error * %} {round 0: 13 edge midpoints simulated, 0 rows and 1 columns added for 4 cells, 0 by their x edges, 4 by their y edges, 0 by both and 0 by neither edge (*)} {round 1: 7x8 grid, 14 points simulated, 0 of 42 centres miss half the bound (), worst centre error * %}}

cleanupTests
