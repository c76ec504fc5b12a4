# Constraint bisection: probe decks and the pass rule
namespace eval ::yowl::bisect {
    namespace path ::yowl::util

    # offsets probed lie within this distance of the reference edge (kit values reach 0.94 ns)
    variable limit 1.5e-9

    # Later points start this far either side of a neighbour's value; a refinement point starts
    # nearer its bilinear estimate, whose error the centre check has just measured.
    variable window 64e-12
    variable near_window 16e-12
    variable tolerance 1e-12
    variable max_probes 24
    # A 10 ps step moved results by 0.5 ps at most against 5 ps and 2 ps; the finer bisection
    # checks it with a 1 ps step.
    variable step 10e-12

    # the output must have settled this long after the last edge of a probe
    variable settle 1e-9

    # The relaxed probe sits this far past the top of the range, so that the upper end of a
    # first bracket is a probe of its own (C7)
    variable relaxed_margin 1e-9

    # precondition phases move their inputs with the side slew and wait this long
    variable side_settle 0.6e-9

    # The pair starts this long after the last precondition edge ends, the same for every probe.
    # An internal node of edfxtp_1 settles slowly after a D edge in the last phase, and its hold
    # where Q must change moves by about 0.5 ps for each doubling of this time (review D2).
    variable quiet 2e-9

    # A pulse reaches its rail with a 1 ps flat top at the least, so the shortest pulse probed is
    # the full ramp plus 1 ps. Two breakpoints at one time would stop the deck.
    variable flat_top 1e-12

    # outcome levels: an output within this share of VDD of a rail is at that rail
    variable rail 0.1

    # In a snapshot deck every probe starts from the node voltages at the end of the
    # precondition, and its pair starts this long after time zero. The finer check replays the
    # whole precondition in every probe instead (precondition replay).
    variable precondition snapshot
    variable lead 0.1e-9

    # A secant step aims this share of the tolerance past its root estimate, on the side of the
    # farther end, so that the next probes close the bracket from both sides under the tolerance.
    variable search secant
    variable close 0.4

    # probe fields echoed by the deck, by kind of outcome
    variable fields {
        change {offset pass start end kept delay stop tend}
        keep   {offset pass start end peak stop tend}
    }
}

# Where the probed edge sits against the reference edge: before it (-1), after it (1), or a pulse
proc ::yowl::bisect::sense {timing_type} {
    switch -glob -- $timing_type {
        setup_* - recovery_* {
            return -1
        }
        hold_* - removal_* {
            return 1
        }
        min_pulse_width {
            return pulse
        }
    }
    fail "timing_type $timing_type is not a constraint"
}

# Output levels of the pass rule and of the deck: the rails less the rail share, and the delay
# threshold (THRESHOLD, a share of VDD)
proc ::yowl::bisect::levels {outcome vdd threshold} {
    variable rail
    changes $outcome
    return [list [expr {(1.0 - $rail) * $vdd}] [expr {$rail * $vdd}] [expr {$threshold * $vdd}]]
}

# The slews of both edges of the pair, which a relaxed probe must share with every point that
# uses it. The slew of the carrying edge alone is not enough: on dfrtp_4 recovery at 0.01 ns on
# CLK the relaxed delay fell from 222.373 to 222.119 ps as the RESET_B slew went from 0.01 to
# 1.5 ns, and the shallow push-out there turned that into 3.9 ps of recovery.
proc ::yowl::bisect::pair_slews {spec} {
    return [list [dict get $spec related_slew] [dict get $spec constrained_slew]]
}

proc ::yowl::bisect::changes {outcome} {
    if {$outcome in {rise fall}} {
        return 1
    }
    if {$outcome in {low high}} {
        return 0
    }
    fail "unknown outcome $outcome"
}

# The pass rule as its conditions, each {holds value limit scale}: a condition within print
# rounding (six digits, 2e-5 of SCALE) of its limit is undecided at print precision. A new value
# (rise, fall) must end within 10 % of its new rail, stay within 10 % of it from its first
# crossing of that level to the end of the window (KEPT is the min or max there, second review
# S2), and its delay, from the edge that carries it, must be at most DEGRADE above RELAXED; no
# change (low, high) must keep the output within 10 % of its rail over the window (PEAK is the
# max or min).
proc ::yowl::bisect::conditions {outcome record relaxed vdd degrade} {
    lassign [levels $outcome $vdd 0.5] high low
    switch -- $outcome {
        rise - fall {
            set end [dict get $record end]
            set kept [dict get $record kept]
            set delay [dict get $record delay]
            set limit [expr {(1.0 + $degrade) * $relaxed}]
            set level [expr {$outcome eq "rise" ? $high : $low}]
            set reached [expr {$outcome eq "rise" ? $end >= $high : $end <= $low}]
            set held [expr {$outcome eq "rise" ? $kept >= $high : $kept <= $low}]
            return [list [list $reached $end $level $vdd] [list $held $kept $level $vdd] \
                [list [expr {$delay > 0 && $delay <= $limit}] [expr {$delay > 0 ? $delay : -inf}] $limit $limit]]
        }
        low {
            set peak [dict get $record peak]
            return [list [list [expr {$peak < $low}] $peak $low $vdd]]
        }
        high {
            set peak [dict get $record peak]
            return [list [list [expr {$peak > $high}] $peak $high $vdd]]
        }
    }
    fail "unknown outcome $outcome"
}

proc ::yowl::bisect::passes {outcome record relaxed vdd degrade} {
    foreach condition [conditions $outcome $record $relaxed $vdd $degrade] {
        if {![lindex $condition 0]} {
            return 0
        }
    }
    return 1
}

# Verdicts a probe can have at print precision: an undecided condition may go either way, since
# the deck decided it at full precision, and every other condition is applied as it stands
proc ::yowl::bisect::possible {outcome record relaxed vdd degrade} {
    set verdicts {1}
    foreach condition [conditions $outcome $record $relaxed $vdd $degrade] {
        lassign $condition holds value limit scale
        if {abs($value - $limit) <= 2e-5 * abs($scale)} {
            set verdicts [lsort -unique [concat $verdicts 0]]
        } elseif {!$holds} {
            set verdicts {0}
        }
    }
    return $verdicts
}

# equal within the deck's six printed digits
proc ::yowl::bisect::same {one other} {
    return [expr {abs($one - $other) <= 1e-5 * max(abs($one), abs($other)) + 1e-18}]
}

# Time layout of one point: ramps, where the pair of edges starts, and the offset limits. The
# window of each probe follows from its own offset (see window). In a snapshot deck the
# precondition ends in a snapshot at SNAPSHOT and the pair starts at lead; the quiet time
# before the pair is the same either way.
proc ::yowl::bisect::layout {case related_slew constrained_slew header quiet mode} {
    variable limit
    variable flat_top
    variable relaxed_margin
    variable side_settle
    variable lead
    set rr [::yowl::edge::ramp [expr {$related_slew * 1e-9}] $header]
    set rc [::yowl::edge::ramp [expr {$constrained_slew * 1e-9}] $header]
    set quiet_end [expr {[dict get $case timeline stop] - $side_settle + $quiet}]
    switch -- $mode {
        snapshot {
            set pair_start $lead
            set snapshot [expr {$quiet_end - $lead}]
        }
        replay {
            set pair_start $quiet_end
            set snapshot {}
        }
        default {
            fail "unknown precondition '$mode'"
        }
    }
    set layout [dict create rr $rr rc $rc pair_start $pair_start snapshot $snapshot precondition $mode \
        sign [dict get $case sign]]
    if {[dict get $case sign] eq "pulse"} {
        set floor [expr {max($rr, $rc) + $flat_top}]
        dict set layout limit_lo $floor
        dict set layout limit_hi [expr {$floor + $limit}]
        dict set layout floor 1
    } else {
        dict set layout limit_lo [expr {-$limit}]
        dict set layout limit_hi $limit
        dict set layout floor 0
    }
    dict set layout relaxed_offset [expr {[dict get $layout limit_hi] + $relaxed_margin}]
    return $layout
}

# Edge times of one probe at OFFSET: the earlier edge of the pair starts at pair_start, the
# reference edge is centred on tref and the probed one on tprobe, and the transient stops
# settle and a third of a step after the later edge ends. The deck works out the same in
# ngspice (window_lines). Where the output still moves after the edge, ngspice halves its steps
# and its time points come back onto the edge's grid of whole and half steps. A stop on that
# grid was then reached a sliver short, and a dfxbp_1 hold probe aborted with "Timestep too
# small" at the stop itself; a third of a step lies off every such point.
proc ::yowl::bisect::window {layout offset} {
    variable settle
    set rr [dict get $layout rr]
    set rc [dict get $layout rc]
    set pair_start [dict get $layout pair_start]
    if {[dict get $layout sign] eq "pulse"} {
        set tref [expr {$pair_start + $rr / 2}]
        set tprobe [expr {$tref + $offset}]
    } else {
        set sign [dict get $layout sign]
        set tref [expr {$pair_start + max($rr / 2, -$sign * $offset + $rc / 2)}]
        set tprobe [expr {$tref + $sign * $offset}]
    }
    set stop [expr {max($tref + $rr / 2, $tprobe + $rc / 2) + $settle + [dict get $layout step] / 3.0}]
    return [dict create tref $tref tprobe $tprobe stop $stop]
}

# One case of a constraint table, ready for decks: its precondition timeline and edges
proc ::yowl::bisect::prepare {case timing_type header vdd degrade} {
    variable side_settle
    set side_ramp [::yowl::edge::ramp $::yowl::edge::side_slew $header]
    set sequence [dict create init [dict get $case init] phases [dict get $case phases]]
    set timeline [::yowl::deck::timeline $sequence "" $side_ramp $side_settle $side_ramp $side_settle]
    set sign [sense $timing_type]
    lassign [dict get $case outcome] output outcome
    changes $outcome
    set threshold [dict get $header output_threshold_pct_[expr {$outcome eq "fall" ? "fall" : "rise"}]]
    return [dict merge $case [dict create timeline $timeline sign $sign output $output outcome $outcome \
        vdd $vdd degrade $degrade threshold [expr {$threshold / 100.0}] pair [dict create reference [dict get $case related] \
        probed [dict get $case constrained] sign [expr {$sign eq "pulse" ? 1 : $sign}]]]]
}

# One deck: the points of one case in order, each starting from its own START ({wide},
# {around rN} for the result of point N of this deck, {around VALUE}, or {near VALUE} with the
# narrower window of a refinement point). Points whose pair edges have the same slews share the
# relaxed probe of the first of them.
proc ::yowl::bisect::job {context case points load label options} {
    set header [dict get $options header]
    set settings {}
    foreach key {step tolerance window near_window max_probes quiet precondition search close} {
        dict set settings $key [expr {[dict exists $options $key] ? [dict get $options $key] : [set ::yowl::bisect::$key]}]
    }
    if {[dict get $settings search] ni {secant halving}} {
        fail "unknown search '[dict get $settings search]'"
    }

    set specs {}
    set owners {}
    set number 0
    foreach point $points {
        lassign $point related_slew constrained_slew start
        set spec [layout $case $related_slew $constrained_slew $header [dict get $settings quiet] [dict get $settings precondition]]
        dict set spec open_ends [expr {[dict exists $options open_ends] && [dict get $options open_ends]}]
        if {[dict exists $options limits]} {
            lassign [dict get $options limits $number] lo hi
            dict set spec limit_lo $lo
            dict set spec limit_hi $hi
        }
        dict set spec name p$number
        dict set spec result_vector r$number
        dict set spec related_slew $related_slew
        dict set spec constrained_slew $constrained_slew
        dict set spec start $start
        set slew [lmap value [pair_slews $spec] {::yowl::deck::spice_value $value}]
        if {![dict exists $owners $slew]} {
            dict set owners $slew p$number
        }
        dict set spec relaxed_from [dict get $owners $slew]
        lappend specs [dict merge $spec $settings]
        incr number
    }

    set first [lindex $specs 0]
    set mode [dict get $settings precondition]
    set vdd [dict get $case vdd]
    lassign [sources [dict get $case timeline] [dict get $case pair] $vdd \
        [window $first [dict get $first relaxed_offset]] $first $mode] sources create edges
    set control [phase_lines]
    set sentinels {}
    set initial "* none: every probe replays the precondition"
    if {$mode eq "snapshot"} {
        set inputs [dict keys [dict get $case timeline breaks]]
        lassign [snapshot [snapshot_nodes $context $inputs] [dict get $first snapshot] [dict get $settings step]] \
            initial lines
        lappend control {*}$lines
        dict set sentinels snapshot [dict get $first snapshot]
    }
    lappend control {*}$create
    set expected {}
    set probes {}
    foreach spec $specs {
        lassign [point_lines $spec $case $edges [dict get $spec relaxed_from]] lines names
        lappend control {*}$lines
        lappend expected {*}$names
        lappend probes [dict get $spec name]
    }
    set deck [deck_text $context [dict get $case group] [dict get $case label] \
        [dict get $case output] $load $sources $initial $control]
    return [dict create deck $deck expected $expected sentinels $sentinels probes $probes specs $specs \
        label "$label [dict get $case group] [dict get $case label]"]
}

# Runs JOBS and audits every point; returns one list of audited results per job
proc ::yowl::bisect::run {jobs cases} {
    set results [::yowl::spice::run_all $jobs]
    set audited {}
    foreach job $jobs case $cases values $results {
        set points {}
        set by_name {}
        foreach spec [dict get $job specs] {
            dict set by_name [dict get $spec name] $spec
        }
        foreach spec [dict get $job specs] {
            if {[catch {audit $values $spec $case $by_name} result options]} {
                if {[dict get $options -errorcode] eq "YOWL"} {
                    fail "[dict get $job label] (deck [::yowl::spice::hash [dict get $job deck]]): $result"
                }
                return -options $options $result
            }
            lappend points $result
        }
        lappend audited $points
    }
    return $audited
}
