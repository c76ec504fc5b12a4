# Edge points: delay, slew and waveform crossings of one output edge per point
namespace eval ::yowl::edge {
    namespace path ::yowl::util

    # the header's delay and slew thresholds must be among these
    variable normalized_voltage {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}

    # arc bound: 5 % or 2 ps, whichever is larger
    variable bound_pct 5.0
    variable bound_ns 0.002

    variable step_min 1e-12
    variable step_max 10e-12

    # Each process loads the models once (about 4 s), so a deck carries at least 50 points,
    # which keeps loading under 15 % of ngspice time; larger batches spread over the workers.
    variable deck_points 50

    # inputs other than the related pin move with a 50 ps ramp
    variable side_slew 0.05e-9

    # Pilot window after the edge. 2 ns is seven times the slowest unloaded delay seen so far
    # (0.29 ns), and 15 ns/pF is 1.4 times the steepest 20 to 80 % slope (edfxtp_1 Q rise,
    # 10.5 ns/pF), which put that edge's 95 % crossing at 3.56 ns of a 4.58 ns window at
    # 0.171 pF in the build of de09ca8. A pilot that does not settle stops the cell.
    variable pilot_settle 2e-9
    variable pilot_settle_per_pf 15e-9
    variable pilot_step 5e-12
}

# full ramp of a linear input whose 20 to 80 % time is SLEW
proc ::yowl::edge::ramp {slew header} {
    set share [expr {([dict get $header slew_upper_threshold_pct_rise] - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    return [expr {$slew / $share}]
}

# positions of the delay and slew thresholds among the normalized voltages
proc ::yowl::edge::thresholds {header} {
    variable normalized_voltage
    set names {
        delay input_threshold_pct_rise output_threshold_pct_rise
        lower slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        upper slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    set levels {}
    foreach {role first second} $names {
        set value [dict get $header $first]
        if {$value != [dict get $header $second]} {
            fail "$first and $second differ; rise and fall thresholds must agree"
        }
        set level [lsearch -real $normalized_voltage [expr {$value / 100.0}]]
        if {$level < 0} {
            fail "threshold $value % is not among the recorded voltages $normalized_voltage"
        }
        dict set levels $role $level
    }
    if {[dict get $header input_threshold_pct_fall] != [dict get $header input_threshold_pct_rise]
        || [dict get $header output_threshold_pct_fall] != [dict get $header input_threshold_pct_rise]} {
        fail "input and output delay thresholds differ"
    }
    return $levels
}

# delay, slew and waveform of one edge from its crossing times (absolute, seconds)
proc ::yowl::edge::record {crossings start_in direction levels derate} {
    set waveform {}
    foreach time $crossings {
        lappend waveform [expr {($time - $start_in) * 1e9}]
    }
    set delay [lindex $waveform [dict get $levels delay]]
    set lower [lindex $waveform [dict get $levels lower]]
    set upper [lindex $waveform [dict get $levels upper]]
    set span [expr {$direction eq "rise" ? $upper - $lower : $lower - $upper}]
    if {$span <= 0} {
        fail "$direction edge crosses its slew thresholds in the wrong order"
    }
    set previous ""
    foreach time $waveform {
        if {$previous ne "" && (($direction eq "rise" && $time < $previous) || ($direction eq "fall" && $time > $previous))} {
            fail "$direction waveform is not monotonic: $waveform"
        }
        set previous $time
    }
    return [dict create delay $delay transition [expr {$span / $derate}] waveform $waveform]
}

# supplies that deliver energy: name -> volts, those above 0 V
proc ::yowl::edge::supplies {context} {
    set supplies {}
    dict for {port volts} [dict get $context supply_voltages] {
        if {$volts > 0} {
            dict set supplies $port $volts
        }
    }
    return $supplies
}

# Energy of one edge in pJ: what the supplies delivered over its phase (WINDOW ns), less the
# load's C V2 where the output rises, since the load takes that from the supply. Leakage over
# the window comes off later, once the cell's leakage is known.
proc ::yowl::edge::energy {values prefix supplies direction load vdd window} {
    set energy 0.0
    dict for {supply volts} $supplies {
        set key ${prefix}_q_[string tolower $supply]
        if {![dict exists $values $key] || ![finite [dict get $values $key]]} {
            fail "$prefix: no charge from V$supply"
        }
        # the source current is into its + node, so a delivering supply integrates negative
        set energy [expr {$energy - $volts * [dict get $values $key] * 1e12}]
    }
    set supplied $energy
    if {$direction eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return [dict create supplied $supplied energy $energy window $window]
}

# a measured output must end past its 95 % crossing before the next phase starts
proc ::yowl::edge::settled {direction final vdd} {
    if {$direction eq "rise"} {
        return [expr {$final > 0.95 * $vdd}]
    }
    return [expr {$final < 0.05 * $vdd}]
}

# FRACTION of the arc bound
proc ::yowl::edge::within_bound {value reference fraction} {
    variable bound_pct
    variable bound_ns
    set limit [expr {max($fraction * $bound_pct / 100.0 * abs($reference), $fraction * $bound_ns)}]
    return [expr {abs($value - $reference) <= $limit}]
}

proc ::yowl::edge::key {slew load} {
    return [format %.6g,%.6g $slew $load]
}

proc ::yowl::edge::step_for {transition} {
    variable step_min
    variable step_max
    return [expr {min($step_max, max($step_min, $transition * 1e-9 / 20.0))}]
}

# expected output timing from the pilot, by load
proc ::yowl::edge::expect {pilot load} {
    set loads [dict keys $pilot]
    set index [::yowl::table::interval $loads $load]
    set low [lindex $loads $index]
    set high [lindex $loads [expr {$index + 1}]]
    set share [expr {($load - $low) / ($high - $low)}]
    set result {}
    foreach name {delay transition} {
        set a [dict get $pilot $low $name]
        set b [dict get $pilot $high $name]
        dict set result $name [expr {$a + $share * ($b - $a)}]
    }
    return $result
}

# A point is a dict of slew (ns), load (pF), step (s) and settle (s). Its window after the
# measured edge is the expected delay plus six transitions and 0.3 ns.
proc ::yowl::edge::plan_point {pilot header slew load {scale 1.0}} {
    set expected [expect $pilot $load]
    set transition [dict get $expected transition]
    set settle [expr {1e-9 * ([dict get $expected delay] + 6.0 * $transition + 0.3) + [ramp [expr {$slew * 1e-9}] $header] / 2.0}]
    return [dict create slew $slew load $load step [expr {$scale * [step_for $transition]}] settle $settle]
}

# Runs

# decks of one side state's points
proc ::yowl::edge::jobs {context header arc state points size label} {
    variable side_slew
    variable normalized_voltage

    set vdd [dict get $context vdd]
    set pin [dict get $arc pin]
    set related [dict get $arc related_pin]
    set sequence [dict get $state sequence]

    set jobs {}
    foreach chunk [chunks $points $size] {
        set control {}
        set expected {}
        set sentinels {}
        set timelines {}
        set number 0
        foreach point $chunk {
            set ramp [ramp [expr {[dict get $point slew] * 1e-9}] $header]
            set timeline [::yowl::deck::timeline $sequence $related $ramp [dict get $point settle] \
                [ramp $side_slew $header] [dict get $point settle]]
            lassign [::yowl::deck::sources $timeline $vdd] sources params
            dict set params [::yowl::deck::load_param $pin] [expr {[dict get $point load] * 1e-12}]
            set name p$number
            lassign [::yowl::deck::edge_point $name $timeline $params [dict get $point step] $normalized_voltage $vdd \
                [dict keys [supplies $context]]] lines names
            lappend control {*}$lines
            lappend expected {*}$names
            dict set sentinels $name [::yowl::deck::stop_time $timeline [dict get $point step]]
            lappend timelines [list $name $timeline $ramp]
            incr number
        }
        # the deck's own .param lines take the last point's values, since each point sets its own
        set deck [::yowl::deck::edge_deck $context $related-$pin [dict get $state label] $pin $params $sources $control]
        lappend jobs [dict create deck $deck expected $expected sentinels $sentinels \
            label "$label $related-$pin [dict get $state label]" points $chunk timelines $timelines \
            supplies [supplies $context]]
    }
    return $jobs
}

# records of every point of every job, in order
proc ::yowl::edge::results {jobs results header} {
    variable normalized_voltage
    set levels [thresholds $header]
    set derate [dict get $header slew_derate_from_library]
    set vdd [dict get $header nom_voltage]
    set records {}
    foreach job $jobs values $results {
        foreach point [dict get $job points] entry [dict get $job timelines] {
            lassign $entry name timeline ramp
            set record {}
            set edge 0
            foreach measure [dict get $timeline measures] {
                lassign $measure phase pin direction
                set start [lindex [dict get $timeline starts] $phase]
                set crossings {}
                for {set level 0} {$level < [llength $normalized_voltage]} {incr level} {
                    lappend crossings [dict get $values ${name}_e${edge}_v$level]
                }
                set final [dict get $values ${name}_e${edge}_end]
                if {![settled $direction $final $vdd]} {
                    fail "[dict get $job label] slew [dict get $point slew] load [dict get $point load]: $pin $direction ends at $final V"
                }
                if {[dict exists $record $direction]} {
                    fail "[dict get $job label] measures two $direction edges"
                }
                set edge_record [record $crossings [expr {$start + $ramp / 2.0}] $direction $levels $derate]
                set stop [lindex [dict get $timeline starts] [expr {$phase + 1}]]
                dict set record $direction [dict merge $edge_record [energy $values ${name}_e$edge [dict get $job supplies] \
                    $direction [dict get $point load] $vdd [expr {($stop - [dict get $point step] - $start) * 1e9}]]]
                incr edge
            }
            lappend records $record
        }
    }
    return $records
}

# points a deck for a batch of TOTAL points: at least deck_points, or the batch over the workers
proc ::yowl::edge::deck_size {total workers} {
    variable deck_points
    return [expr {max($deck_points, ($total + $workers - 1) / $workers)}]
}

# POINTS in as few decks of at most SIZE as will hold them, as even as they can be
proc ::yowl::edge::chunks {points size} {
    set count [llength $points]
    if {$count == 0} {
        return {}
    }
    set decks [expr {($count + $size - 1) / $size}]
    set base [expr {$count / $decks}]
    set larger [expr {$count % $decks}]
    set chunks {}
    set first 0
    for {set deck 0} {$deck < $decks} {incr deck} {
        set length [expr {$base + ($deck < $larger)}]
        lappend chunks [lrange $points $first [expr {$first + $length - 1}]]
        incr first $length
    }
    return $chunks
}

# every side state's points in one batch of runs; one list of records per side state
proc ::yowl::edge::run_states {context header arc states points_by_state label} {
    set total 0
    foreach points $points_by_state {
        incr total [llength $points]
    }
    set size [deck_size $total [::yowl::spice::workers]]
    set all_jobs {}
    set counts {}
    foreach state $states points $points_by_state {
        set jobs [jobs $context $header $arc $state $points $size $label]
        lappend counts [llength $jobs]
        lappend all_jobs {*}$jobs
    }
    set values [::yowl::spice::run_all $all_jobs]

    set per_state {}
    set offset 0
    foreach count $counts {
        set last [expr {$offset + $count - 1}]
        lappend per_state [results [lrange $all_jobs $offset $last] [lrange $values $offset $last] $header]
        incr offset $count
    }
    return $per_state
}

# pilot: every load at the fastest slew, with a long window and a 5 ps step, in every side state
proc ::yowl::edge::pilots {context header arc states loads slew label} {
    variable pilot_settle
    variable pilot_settle_per_pf
    variable pilot_step
    set points {}
    foreach load $loads {
        lappend points [dict create slew $slew load $load step $pilot_step \
            settle [expr {$pilot_settle + $pilot_settle_per_pf * $load}]]
    }
    set per_state [run_states $context $header $arc $states [lrepeat [llength $states] $points] "$label pilot"]

    set pilots {}
    foreach records $per_state {
        set pilot {}
        foreach load $loads record $records {
            set delay 0
            set transition 0
            dict for {direction edge} $record {
                set delay [expr {max($delay, [dict get $edge delay])}]
                set transition [expr {max($transition, [dict get $edge transition])}]
            }
            dict set pilot $load [dict create delay $delay transition $transition]
        }
        lappend pilots $pilot
    }
    return $pilots
}

# The step rule's own test: one point again at half the step, held to a quarter of the bound.
# RECORD is the half-step run and REFERENCE the same point at the planned step.
proc ::yowl::edge::half_step {point record reference label} {
    set slew [dict get $point slew]
    set load [dict get $point load]
    set lines {}
    dict for {direction edge} $record {
        foreach quantity {delay transition} {
            set fine [dict get $edge $quantity]
            set coarse [dict get $reference $direction $quantity]
            if {![within_bound $coarse $fine 0.25]} {
                fail "$label: $direction $quantity at slew $slew load $load moves from $coarse to $fine ns at half the step"
            }
            lappend lines [format "%s %s %.5f ns, %+.5f ns at half step" $direction $quantity $coarse [expr {$fine - $coarse}]]
        }
    }
    return "half step at slew $slew load $load ([format %.2f [expr {[dict get $point step] * 1e12}]] ps): [join $lines {; }]"
}
