# Audit of a bisected point: its probe records against the pass rule, and its result against them

# the probe records of one point, in order
proc ::yowl::bisect::records {values name outcome} {
    variable fields
    set count [dict get $values ${name}_probes]
    set records {}
    for {set probe 1} {$probe <= $count} {incr probe} {
        set record {}
        foreach field [dict get $fields [expr {[changes $outcome] ? "change" : "keep"}]] {
            set key ${name}_k${probe}_$field
            if {![dict exists $values $key] || ![finite [dict get $values $key]]} {
                fail "$name: probe $probe has no $field"
            }
            dict set record $field [dict get $values $key]
        }
        lappend records $record
    }
    return $records
}

# The relaxed delay a point was judged against. The point names the point of its deck whose
# relaxed probe it used: itself, in which case that is its first probe, or an earlier point
# whose pair edges have the same slews and whose relaxed delay it repeats. SPECS holds the
# deck's points by name.
proc ::yowl::bisect::relaxed_delay {values point case specs records open} {
    set name [dict get $point name]
    set key ${name}_relaxed_from
    if {![dict exists $values $key] || ![string is integer -strict [dict get $values $key]]} {
        fail "$name: names no relaxed probe"
    }
    set from p[dict get $values $key]
    if {$from ne [dict get $point relaxed_from]} {
        fail "$name: uses the relaxed probe of $from, not that of [dict get $point relaxed_from]"
    }
    set key [expr {$open ? "${name}_k1_delay" : "${name}_relaxed"}]
    if {![dict exists $values $key]} {
        fail "$name: no relaxed delay"
    }
    set relaxed [dict get $values $key]
    if {$relaxed <= 0} {
        fail "$name: relaxed delay $relaxed"
    }
    if {$from eq $name} {
        set first [lindex $records 0]
        if {![same [dict get $first offset] [dict get $point relaxed_offset]]
            || abs([dict get $first delay] - $relaxed) > 1e-5 * abs($relaxed)} {
            fail "$name: the first probe is not the relaxed probe"
        }
        return $relaxed
    }
    if {![dict exists $specs $from]} {
        fail "$name: uses the relaxed probe of $from, which is not a point of its deck"
    }
    set owner [dict get $specs $from]
    if {[dict get $owner relaxed_from] ne $from} {
        fail "$name: uses the relaxed probe of $from, which has none of its own"
    }
    foreach own [pair_slews $owner] slew [pair_slews $point] {
        if {![same $own $slew]} {
            fail "$name: uses the relaxed probe of $from, whose edges have slews of [join [pair_slews $owner] { and }] ns, not [join [pair_slews $point] { and }] ns"
        }
    }
    set owner_delay [dict get [lindex [records $values $from [dict get $case outcome]] 0] delay]
    if {abs($owner_delay - $relaxed) > 1e-5 * abs($relaxed)} {
        fail "$name: relaxed delay $relaxed is not that of the relaxed probe of $from ($owner_delay)"
    }
    return $relaxed
}

# Checks a point's probes against the pass rule and its result against its probes. Returns
# value, low (the largest failing offset), floor, probes and relaxed.
proc ::yowl::bisect::audit {values point case {specs {}}} {
    set name [dict get $point name]
    set outcome [dict get $case outcome]
    set vdd [dict get $case vdd]
    set degrade [dict get $case degrade]
    set records [records $values $name $outcome]
    set count [llength $records]
    if {$count > [dict get $point max_probes]} {
        fail "$name: $count probes, more than [dict get $point max_probes]"
    }

    set relaxed 0
    set open [expr {[dict exists $values ${name}_above] || [dict exists $values ${name}_below]}]
    if {[changes $outcome]} {
        set relaxed [relaxed_delay $values $point $case $specs $records $open]
    }

    # every verdict again, from the printed values
    set passing {}
    set failing {}
    set probe 0
    foreach record $records {
        incr probe
        set start [dict get $record start]
        set old_high [expr {$outcome in {fall high}}]
        lassign [levels $outcome $vdd 0.5] high low
        if {($old_high && $start < $high) || (!$old_high && $start > $low)} {
            fail "$name: probe $probe starts with the output at $start V, so the precondition did not set it"
        }
        # the level kept after the first crossing includes the end, so it lies on the old side of it
        if {[changes $outcome] && ($old_high ? [dict get $record kept] < [dict get $record end] - 1e-5 * $vdd
                                              : [dict get $record kept] > [dict get $record end] + 1e-5 * $vdd)} {
            fail "$name: probe $probe keeps [dict get $record kept] V after its crossing, past its end at [dict get $record end] V"
        }
        set stop [dict get [window $point [dict get $record offset]] stop]
        if {![same [dict get $record stop] $stop]} {
            fail "$name: probe $probe stops at [dict get $record stop], not at $stop as its offset gives"
        }
        set printed [dict get $record pass]
        if {$printed ni {0 1}} {
            fail "$name: probe $probe prints a verdict of $printed"
        }
        if {$printed ni [possible $outcome $record $relaxed $vdd $degrade]} {
            fail "$name: probe $probe at offset [dict get $record offset] is printed as [expr {$printed ? "passing" : "failing"}] against the pass rule"
        }
        lappend [expr {$printed ? "passing" : "failing"}] [dict get $record offset]
    }
    # an open end: both ends pass (the boundary lies below) or the upper end fails (above)
    if {$open} {
        if {![dict get $point open_ends]} {
            fail "$name: an open end where the bracket must close"
        }
        set claim [expr {[dict exists $values ${name}_above] ? "above" : "below"}]
        set ends [list [dict get $point limit_lo] [dict get $point limit_hi]]
        set seen {}
        foreach record $records {
            foreach end $ends {
                if {[same [dict get $record offset] $end]} {
                    dict set seen $end [dict get $record pass]
                }
            }
        }
        set upper [expr {[dict exists $seen [lindex $ends 1]] ? [dict get $seen [lindex $ends 1]] : ""}]
        set lower [expr {[dict exists $seen [lindex $ends 0]] ? [dict get $seen [lindex $ends 0]] : ""}]
        if {!(($claim eq "above" && $upper eq "0") || ($claim eq "below" && $upper eq "1" && $lower eq "1"))} {
            fail "$name: reported $claim the bracket, which its end probes do not show"
        }
        return [dict create value {} side $claim probes $count relaxed $relaxed]
    }
    if {![llength $passing]} {
        fail "$name: no probe passes"
    }

    # one boundary: every passing offset above every failing one
    set value [tcl::mathfunc::min {*}$passing]
    set result [dict get $values ${name}_result]
    if {![same $result $value]} {
        fail "$name: result $result is not the least passing offset $value"
    }
    set floor [dict get $values ${name}_floor]
    if {$floor} {
        if {!([dict get $point floor]) || ![same $value [dict get $point limit_lo]]} {
            fail "$name: a floor result where the point has no floor at $value"
        }
        if {[llength $failing] && [tcl::mathfunc::max {*}$failing] > $value} {
            fail "$name: a failing probe above the floor result"
        }
        return [dict create value $value low $value floor 1 probes $count relaxed $relaxed side within]
    }
    if {![llength $failing]} {
        fail "$name: no probe fails, so nothing brackets the result"
    }
    set low [tcl::mathfunc::max {*}$failing]
    if {$low >= $value} {
        fail "$name: a probe fails at $low, above the passing offset $value"
    }
    # the loop compares full-precision offsets, the audit six-digit ones, each within half a unit
    # of its sixth digit
    if {$value - $low >= [dict get $point tolerance] + 5e-6 * (abs($value) + abs($low))} {
        fail "$name: the final bracket $low to $value is not under [dict get $point tolerance]"
    }
    return [dict create value $value low $low floor 0 probes $count relaxed $relaxed side within]
}
