# Side states: levels of the side inputs that an arc's when leaves free, and how a when maps to them
namespace eval ::yowl::side {
    namespace path ::yowl::util
}

# every level combination of PINS as pin -> 0/1 dicts, the last pin changing fastest
proc ::yowl::side::combinations {pins} {
    set combinations {{}}
    foreach pin $pins {
        set grown {}
        foreach levels $combinations {
            lappend grown [concat $levels [list $pin 0]] [concat $levels [list $pin 1]]
        }
        set combinations $grown
    }
    return $combinations
}

# every side state of the arc's free inputs, each a dict of label, levels and stimulus sequence
proc ::yowl::side::states {arc} {
    set free [expr {[dict exists $arc free] ? [dict get $arc free] : {}}]
    set states {}
    foreach levels [combinations $free] {
        set terms {}
        set phases [dict get $arc phases]
        dict for {pin level} $levels {
            lappend terms [expr {$level ? $pin : "!$pin"}]
            # whole names only, so @D never eats the start of @DE
            set phases [regsub -all "@${pin}(?!\\w)" $phases $level]
        }
        set label [expr {[llength $terms] ? [join $terms &] : "all"}]
        if {[string first @ $phases] >= 0} {
            fail "arc [dict get $arc related_pin] to [dict get $arc pin] has an unset side input in $phases"
        }
        lappend states [dict create label $label levels $levels \
            sequence [dict create init [dict get $arc init] phases $phases]]
    }
    return $states
}

# the slowest side state for each edge; a tie keeps the first
proc ::yowl::side::slowest {records} {
    set result {}
    foreach record $records {
        dict for {direction edge} $record {
            if {![dict exists $result $direction] || [dict get $edge delay] > [dict get $result $direction delay]} {
                dict set result $direction $edge
            }
        }
    }
    return $result
}

# the record of one timing group at one point: the slowest of its member states
proc ::yowl::side::group_record {records members} {
    set chosen {}
    foreach member $members {
        lappend chosen [lindex $records $member]
    }
    return [slowest $chosen]
}

# delay, transition and every waveform crossing of two edges, side by side
proc ::yowl::side::quantities {one other} {
    set pairs [list [dict get $one delay] [dict get $other delay] [dict get $one transition] [dict get $other transition]]
    foreach first [dict get $one waveform] second [dict get $other waveform] {
        lappend pairs $first $second
    }
    return $pairs
}

# two side states agree when every quantity lies within FRACTION of the arc bound
proc ::yowl::side::edges_agree {one other {fraction 1.0}} {
    foreach {first second} [quantities $one $other] {
        if {![::yowl::edge::within_bound [expr {max($first, $second)}] [expr {min($first, $second)}] $fraction]} {
            return 0
        }
    }
    return 1
}

# pairs of state indices that differ in PIN alone, the one with PIN low first
proc ::yowl::side::pairs {states pin} {
    set pairs {}
    set count [llength $states]
    for {set a 0} {$a < $count} {incr a} {
        for {set b 0} {$b < $count} {incr b} {
            set first [dict get [lindex $states $a] levels]
            set second [dict get [lindex $states $b] levels]
            if {[dict get $first $pin] == 0 && [dict get $second $pin] == 1
                && [dict remove $first $pin] eq [dict remove $second $pin]} {
                lappend pairs [list $a $b]
            }
        }
    }
    return $pairs
}

# Edges of every point of STORE for the pairs of states that differ in PIN alone, as
# {low high} pairs of edge dicts, PIN low first. Points where either state has no edge are left out.
proc ::yowl::side::paired_edges {states store pin} {
    set edges {}
    foreach pair [pairs $states $pin] {
        lassign $pair low high
        dict for {key records} $store {
            set one [lindex $records $low]
            set other [lindex $records $high]
            foreach direction {rise fall} {
                if {[dict exists $one $direction] && [dict exists $other $direction]} {
                    lappend edges [list [dict get $one $direction] [dict get $other $direction]]
                }
            }
        }
    }
    return $edges
}

# Free inputs split an arc into one timing group per level where two states that differ in that
# input alone are further apart than the arc bound anywhere; the other free inputs keep their
# slowest state. Returns the groups as dicts of label and members (indices into STATES).
proc ::yowl::side::groups {states store} {
    set free [dict keys [dict get [lindex $states 0] levels]]
    set splitting {}
    foreach pin $free {
        foreach edges [paired_edges $states $store $pin] {
            if {![edges_agree {*}$edges]} {
                dict set splitting $pin 1
            }
        }
    }

    set members {}
    set index 0
    foreach state $states {
        set terms {}
        foreach pin $free {
            if {[dict exists $splitting $pin]} {
                lappend terms [expr {[dict get $state levels $pin] ? $pin : "!$pin"}]
            }
        }
        set label [expr {[llength $terms] ? [join $terms &] : "all"}]
        dict lappend members $label $index
        incr index
    }
    set groups {}
    dict for {label indices} $members {
        lappend groups [dict create label $label members $indices]
    }
    return $groups
}

# A free input is inert when the two levels of every pair of states that differ in it alone agree
# within a tenth of the arc bound in delay, transition and every crossing, at every point of STORE.
# Returns per free input: inert (0 or 1), the largest difference seen (ns), and the level to keep,
# which is the one with the larger delay summed over the points.
proc ::yowl::side::inert {states store} {
    set free [dict keys [dict get [lindex $states 0] levels]]
    set verdicts {}
    foreach pin $free {
        set inert 1
        set largest 0.0
        set compared 0
        set delays {0 0.0 1 0.0}
        foreach edges [paired_edges $states $store $pin] {
            lassign $edges first second
            foreach {a b} [quantities $first $second] {
                set largest [expr {max($largest, abs($a - $b))}]
            }
            if {![edges_agree $first $second 0.1]} {
                set inert 0
            }
            dict set delays 0 [expr {[dict get $delays 0] + [dict get $first delay]}]
            dict set delays 1 [expr {[dict get $delays 1] + [dict get $second delay]}]
            incr compared
        }
        if {!$compared} {
            fail "side input $pin: no pair of states to compare"
        }
        dict set verdicts $pin [dict create inert $inert difference $largest \
            level [expr {[dict get $delays 1] > [dict get $delays 0]}]]
    }
    return $verdicts
}

# indices of the states still simulated: every inert input at its kept level
proc ::yowl::side::active {states verdicts} {
    set active {}
    set index 0
    foreach state $states {
        set kept 1
        dict for {pin verdict} $verdicts {
            if {[dict get $verdict inert] && [dict get $state levels $pin] != [dict get $verdict level]} {
                set kept 0
            }
        }
        if {$kept} {
            lappend active $index
        }
        incr index
    }
    return $active
}

# Liberty form of a group's side state, for when and sdf_cond
proc ::yowl::side::conjoin {when extra} {
    if {$extra eq "all" || $extra eq ""} {
        return $when
    }
    if {$when eq "1"} {
        return $extra
    }
    return "$when&$extra"
}

proc ::yowl::side::sdf_condition {when} {
    if {$when eq "1"} {
        return "1'b1"
    }
    return [string map {& " && " | " || "} $when]
}

# timing groups of one measured arc, in the tables file's form; each carries under power the
# energy (pJ, load C V2 taken off) and window (ns) of its edges, which characterise moves to
# the internal_power section
proc ::yowl::side::timing_groups {arc result} {
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set store [dict get $result store]

    set timing {}
    foreach group [dict get $result groups] {
        set when [conjoin [dict get $arc when] [dict get $group label]]
        set tables {}
        set waveforms {}
        set power {}
        foreach slew $slews {
            set rows {}
            foreach load $loads {
                set record [group_record [dict get $store [::yowl::edge::key $slew $load]] [dict get $group members]]
                if {![dict size $record]} {
                    fail "[dict get $arc related_pin] to [dict get $arc pin] when $when: no state simulated at slew $slew load $load"
                }
                dict for {direction edge} $record {
                    dict lappend rows cell_$direction [dict get $edge delay]
                    dict lappend rows ${direction}_transition [dict get $edge transition]
                    dict lappend rows ${direction}_waveform [dict get $edge waveform]
                    dict lappend rows ${direction}_power [dict get $edge energy]
                    dict lappend rows ${direction}_window [dict get $edge window]
                }
            }
            dict for {name row} $rows {
                if {[regexp {^(rise|fall)_waveform$} $name -> direction]} {
                    dict lappend waveforms ${direction}_transition $row
                } elseif {[regexp {_(power|window)$} $name]} {
                    dict lappend power $name $row
                } else {
                    dict lappend tables $name $row
                }
            }
        }
        lappend timing [dict create \
            pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
            timing_type [dict get $arc timing_type] timing_sense [dict get $arc timing_sense] \
            when $when sdf_cond [sdf_condition $when] \
            index_1 $slews index_2 $loads tables $tables ecsm_waveform $waveforms power $power]
    }
    return $timing
}

# side states that each written group covers, read from its when; every state must fall in exactly one group
proc ::yowl::side::members {groups states label} {
    set members {}
    set covered {}
    foreach group $groups {
        set indices {}
        set index 0
        foreach state $states {
            set levels [dict get $state levels]
            set inside 1
            foreach term [split [dict get $group when] &] {
                set pin [string trimleft $term !]
                if {[dict exists $levels $pin] && [dict get $levels $pin] != ([string index $term 0] ne "!")} {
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
    for {set index 0} {$index < [llength $states]} {incr index} {
        if {![dict exists $covered $index] || [dict get $covered $index] != 1} {
            fail "$label: side state [dict get [lindex $states $index] label] is not in exactly one written group"
        }
    }
    return $members
}
