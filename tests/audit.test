package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

# Points and printed values

# a setup point p0 at 10 ps on both pins, with ARGS replacing its fields
proc audit_point {args} {
    set point {name p0 limit_lo -1.5e-9 limit_hi 1.5e-9 relaxed_offset 2.5e-9 open_ends 0 tolerance 1e-12 max_probes 24
        floor 0 sign -1 rr 16.7e-12 rc 16.7e-12 pair_start 2e-9 relaxed_from p0 related_slew 0.01 constrained_slew 0.01 step 10e-12}
    return [dict merge $point $args]
}

proc audit_case {args} {
    return [dict merge {outcome rise vdd 1.8 degrade 0.1 carrier related} $args]
}

# Printed values of POINT from probe rows, {offset pass end delay} where the output must change
# (the level kept after its crossing is the end)
# and {offset pass peak} where it must stay. An owner's first row is its relaxed probe; a
# point that shares another's relaxed probe is given its relaxed delay.
proc probe_values {point rows {outcome rise} {relaxed {}}} {
    set name [dict get $point name]
    set change [expr {$outcome in {rise fall}}]
    set start [expr {$outcome in {fall high} ? 1.8 : 0.0}]
    set values {}
    set number 0
    foreach row $rows {
        incr number
        if {$change} {
            lassign $row offset pass end delay
            set fields [list offset $offset pass $pass end $end kept $end delay $delay]
        } else {
            lassign $row offset pass peak
            set fields [list offset $offset pass $pass end $start peak $peak]
        }
        set stop [dict get [::yowl::bisect::window $point $offset] stop]
        foreach {field value} [concat $fields [list start $start stop $stop tend $stop]] {
            dict set values ${name}_k${number}_$field $value
        }
    }
    set passing [lmap row $rows {expr {[lindex $row 1] ? [lindex $row 0] : [continue]}}]
    dict set values ${name}_probes $number
    if {[llength $passing]} {
        dict set values ${name}_result [tcl::mathfunc::min {*}$passing]
    }
    dict set values ${name}_floor 0
    if {$change} {
        if {$relaxed eq ""} {
            set relaxed [lindex $rows 0 3]
        }
        dict set values ${name}_relaxed $relaxed
        dict set values ${name}_relaxed_from [string range [dict get $point relaxed_from] 1 end]
    }
    return $values
}

# relaxed, upper end, lower end, then a final bracket from LOW (failing) to HIGH (passing)
proc good_rows {low high} {
    return [list {2.5e-9 1 1.8 200e-12} {1.5e-9 1 1.8 201e-12} {-1.5e-9 0 0.0 -1} {5e-12 1 1.8 210e-12} \
        [list $low 0 1.8 230e-12] [list $high 1 1.8 215e-12]]
}

proc audit {values point {case {}} {specs {}}} {
    if {$case eq ""} {
        set case [audit_case]
    }
    return [::yowl::bisect::audit $values $point $case $specs]
}

# the message of a failing audit, or "passes"
proc verdict {args} {
    if {[catch {audit {*}$args} message]} {
        return $message
    }
    return passes
}

# Probe limit

test audit-probes-1 {24 probes pass and a 25th fails} -body {
    set rows [good_rows -0.6e-12 0.3e-12]
    for {set extra 0} {$extra < 18} {incr extra} {
        lappend rows [list [expr {10e-12 + $extra * 1e-12}] 1 1.8 210e-12]
    }
    set full [dict get [audit [probe_values [audit_point] $rows] [audit_point]] probes]
    lappend rows {40e-12 1 1.8 210e-12}
    list $full [verdict [probe_values [audit_point] $rows] [audit_point]]
} -result {24 {p0: 25 probes, more than 24}}

# Pulse floor

proc pulse_point {args} {
    return [audit_point sign pulse floor 1 limit_lo 35e-12 limit_hi 1.535e-9 relaxed_offset 2.535e-9 {*}$args]
}

proc floor_values {point rows} {
    set values [probe_values $point $rows]
    dict set values p0_floor 1
    return $values
}

test audit-floor-1 {a floor result at the limit of a point with a floor passes} -body {
    set point [pulse_point]
    set result [audit [floor_values $point {{2.535e-9 1 1.8 200e-12} {1.535e-9 1 1.8 200e-12} {35e-12 1 1.8 212e-12}}] $point]
    list [dict get $result value] [dict get $result floor]
} -result {35e-12 1}

test audit-floor-2 {a floor result where the point has no floor, or above its limit, fails} -body {
    set rows {{2.535e-9 1 1.8 200e-12} {1.535e-9 1 1.8 200e-12} {35e-12 1 1.8 212e-12}}
    set point [pulse_point]
    set above [pulse_point limit_lo 34e-12]
    list [verdict [floor_values $point $rows] [pulse_point floor 0]] [verdict [floor_values $above $rows] $above]
} -result {{p0: a floor result where the point has no floor at 35e-12} {p0: a floor result where the point has no floor at 35e-12}}

test audit-floor-3 {a floor result with a failing probe above it fails} -body {
    set point [pulse_point]
    set rows {{2.535e-9 1 1.8 200e-12} {1.535e-9 1 1.8 200e-12} {36e-12 0 1.8 230e-12} {35e-12 1 1.8 212e-12}}
    verdict [floor_values $point $rows] $point
} -result {p0: a failing probe above the floor result}

# Outputs that must stay

# a hold point whose output must stay at the rail of OUTCOME; PEAKS are those of the final
# failing and passing probes
proc keep_rows {outcome failing passing} {
    set good [expr {$outcome eq "low" ? 0.01 : 1.79}]
    set bad [expr {$outcome eq "low" ? 1.0 : 0.8}]
    return [list [list 1.5e-9 1 $good] [list -1.5e-9 0 $bad] [list -0.6e-12 0 $failing] [list 0.3e-12 1 $passing]]
}

proc keep_verdict {outcome failing passing} {
    set point [audit_point sign 1]
    return [verdict [probe_values $point [keep_rows $outcome $failing $passing] $outcome] $point [audit_case outcome $outcome]]
}

test audit-keep-1 {a peak at the 10 % rail keeps the deck's verdict either way} -body {
    list [keep_verdict low 1.0 0.18] [keep_verdict low 0.18 0.01] [keep_verdict high 0.8 1.62] [keep_verdict high 1.62 1.79] \
        [keep_verdict low 1.0 0.180035] [keep_verdict high 0.8 1.619965]
} -result {passes passes passes passes passes passes}

test audit-keep-2 {a peak past print rounding of the rail is judged by the rule} -body {
    list [keep_verdict low 1.0 0.1799] [keep_verdict low 1.0 0.18004] [keep_verdict low 0.1799 0.01] \
        [keep_verdict high 0.8 1.6201] [keep_verdict high 0.8 1.61996] [keep_verdict high 1.6201 1.79]
} -result {passes {p0: probe 4 at offset 0.3e-12 is printed as passing against the pass rule} {p0: probe 3 at offset -0.6e-12 is printed as failing against the pass rule} passes {p0: probe 4 at offset 0.3e-12 is printed as passing against the pass rule} {p0: probe 3 at offset -0.6e-12 is printed as failing against the pass rule}}

test audit-keep-3 {a peak that is not a number fails} -body {
    keep_verdict low 1.0 0.18V
} -result {p0: probe 4 has no peak}

# A new value kept after its first crossing (second review S2)

# good_rows of a rise with the final passing probe's kept level at KEPT, printed as PASS
proc kept_values {kept pass} {
    set values [probe_values [audit_point] [good_rows -0.6e-12 0.3e-12]]
    dict set values p0_k6_kept $kept
    dict set values p0_k6_pass $pass
    return $values
}

test audit-kept-1 {a kept level at the 10 % rail keeps the deck's verdict; one past print rounding is judged by the rule} -body {
    list [verdict [kept_values 1.62 1] [audit_point]] [verdict [kept_values 1.62 0] [audit_point]] \
        [verdict [kept_values 1.6201 1] [audit_point]] [verdict [kept_values 1.61996 1] [audit_point]]
} -result {passes {p0: result 3e-13 is not the least passing offset 5e-12} passes {p0: probe 6 at offset 0.3e-12 is printed as passing against the pass rule}}

test audit-kept-2 {a kept level past the end of its probe, or not a number, fails} -body {
    list [verdict [kept_values 1.81 1] [audit_point]] [verdict [kept_values 1.8V 1] [audit_point]]
} -result {{p0: probe 6 keeps 1.81 V after its crossing, past its end at 1.8 V} {p0: probe 6 has no kept}}

test audit-kept-3 {a fall kept at its new rail passes, and one that leaves it fails} -body {
    set point [audit_point sign 1]
    set rows {{2.5e-9 1 0.0 200e-12} {1.5e-9 1 0.0 201e-12} {-1.5e-9 0 1.8 -1} {5e-12 1 0.0 210e-12} {-0.6e-12 0 0.0 230e-12} {0.3e-12 1 0.0 215e-12}}
    set values [probe_values $point $rows fall]
    set good [verdict $values $point [audit_case outcome fall]]
    dict set values p0_k6_kept 0.2
    list $good [verdict $values $point [audit_case outcome fall]]
} -result {passes {p0: probe 6 at offset 0.3e-12 is printed as passing against the pass rule}}

# No passing probe

test audit-none-1 {a point with no passing probe fails, where the output stays and where it changes} -body {
    set point [audit_point sign 1]
    set keep [verdict [probe_values $point {{1.5e-9 0 1.0} {-1.5e-9 0 1.0}} low] $point [audit_case outcome low]]
    set owner [audit_point]
    set sharing [audit_point name p1 relaxed_from p0]
    set values [dict merge [probe_values $owner [good_rows -0.6e-12 0.3e-12]] \
        [probe_values $sharing {{60e-12 0 1.8 230e-12} {-60e-12 0 0.0 -1}} rise 200e-12]]
    list $keep [verdict $values $sharing {} [dict create p0 $owner p1 $sharing]]
} -result {{p0: no probe passes} {p1: no probe passes}}

# Open ends

proc open_values {lower} {
    set point [audit_point open_ends 1 limit_lo 35e-12 limit_hi 45e-12]
    set values [probe_values $point [list {2.5e-9 1 1.8 200e-12} {45e-12 1 1.8 205e-12} [list 35e-12 $lower 1.8 [expr {$lower ? 210e-12 : 230e-12}]]]]
    dict set values p0_below 1
    return [dict remove $values p0_result p0_floor p0_relaxed]
}

test audit-open-1 {an open end below is believed where both end probes pass} -body {
    set point [audit_point open_ends 1 limit_lo 35e-12 limit_hi 45e-12]
    dict get [audit [open_values 1] $point] side
} -result below

test audit-open-2 {an open end below whose lower end probe failed, or was never probed, is not believed} -body {
    set point [audit_point open_ends 1 limit_lo 35e-12 limit_hi 45e-12]
    set unprobed [open_values 1]
    dict set unprobed p0_probes 2
    foreach field {offset pass start end delay stop tend} {
        dict unset unprobed p0_k3_$field
    }
    list [verdict [open_values 0] $point] [verdict $unprobed $point]
} -result {{p0: reported below the bracket, which its end probes do not show} {p0: reported below the bracket, which its end probes do not show}}

# Relaxed probe shared within a deck

# p0 owns the relaxed probe and p1 names it; SLEWS are {related constrained} of each
proc shared {p0_slews p1_slews carrier {changes {}}} {
    set owner [audit_point related_slew [lindex $p0_slews 0] constrained_slew [lindex $p0_slews 1]]
    set point [audit_point name p1 relaxed_from p0 related_slew [lindex $p1_slews 0] constrained_slew [lindex $p1_slews 1]]
    set values [dict merge [probe_values $owner [good_rows -0.6e-12 0.3e-12]] \
        [probe_values $point [lrange [good_rows 2.4e-12 3.3e-12] 1 end] rise 200e-12]]
    set values [dict merge $values $changes]
    return [verdict $values $point [audit_case carrier $carrier] [dict create p0 $owner p1 $point]]
}

test audit-shared-1 {a point that names an earlier point with the same slews on both edges passes} -body {
    list [shared {0.01 0.5} {0.01 0.5} related] [shared {0.5 0.01} {0.5 0.01} constrained]
} -result {passes passes}

test audit-shared-2 {an owner whose slew differs on either edge fails, in both orders} -body {
    list [shared {0.01 0.01} {0.5 0.01} related] [shared {0.5 0.01} {0.01 0.01} related] \
        [shared {0.01 0.01} {0.01 0.5} related] [shared {0.01 0.5} {0.01 0.01} constrained]
} -result {{p1: uses the relaxed probe of p0, whose edges have slews of 0.01 and 0.01 ns, not 0.5 and 0.01 ns} {p1: uses the relaxed probe of p0, whose edges have slews of 0.5 and 0.01 ns, not 0.01 and 0.01 ns} {p1: uses the relaxed probe of p0, whose edges have slews of 0.01 and 0.01 ns, not 0.01 and 0.5 ns} {p1: uses the relaxed probe of p0, whose edges have slews of 0.01 and 0.5 ns, not 0.01 and 0.01 ns}}

test audit-shared-3 {a relaxed delay that is not the owner's fails} -body {
    list [shared {0.01 0.5} {0.01 0.5} related {p1_relaxed 201e-12}] [shared {0.01 0.5} {0.01 0.5} related {p1_relaxed 200.001e-12}]
} -result {{p1: relaxed delay 201e-12 is not that of the relaxed probe of p0 (200e-12)} passes}

test audit-shared-4 {a point naming itself whose first probe is not at the relaxed offset fails} -body {
    set owner [audit_point]
    set point [audit_point name p1 relaxed_from p1]
    set values [dict merge [probe_values $owner [good_rows -0.6e-12 0.3e-12]] \
        [probe_values $point [lrange [good_rows 2.4e-12 3.3e-12] 1 end]]]
    verdict $values $point {} [dict create p0 $owner p1 $point]
} -result {p1: the first probe is not the relaxed probe}

test audit-shared-5 {a point naming one with no relaxed probe of its own, or outside its deck, fails} -body {
    set owner [audit_point]
    set middle [audit_point name p1 relaxed_from p0]
    set point [audit_point name p2 relaxed_from p1]
    set stranger [audit_point name p2 relaxed_from p5]
    set values [dict merge [probe_values $owner [good_rows -0.6e-12 0.3e-12]] \
        [probe_values $middle [lrange [good_rows 2.4e-12 3.3e-12] 1 end] rise 200e-12] \
        [probe_values $point [lrange [good_rows 4.4e-12 5.3e-12] 1 end] rise 200e-12]]
    set specs [dict create p0 $owner p1 $middle p2 $point]
    set first [verdict $values $point {} $specs]
    dict set values p2_relaxed_from 5
    list $first [verdict $values $stranger {} [dict replace $specs p2 $stranger]]
} -result {{p2: uses the relaxed probe of p1, which has none of its own} {p2: uses the relaxed probe of p5, which is not a point of its deck}}

test audit-shared-6 {a missing, garbled or other pN_relaxed_from fails} -body {
    set values [probe_values [audit_point] [good_rows -0.6e-12 0.3e-12]]
    set results [list [verdict [dict remove $values p0_relaxed_from] [audit_point]]]
    foreach garbled {p0 0.0 {} 0x} {
        lappend results [verdict [dict replace $values p0_relaxed_from $garbled] [audit_point]]
    }
    lappend results [verdict [dict replace $values p0_relaxed_from 1] [audit_point]]
} -result {{p0: names no relaxed probe} {p0: names no relaxed probe} {p0: names no relaxed probe} {p0: names no relaxed probe} {p0: names no relaxed probe} {p0: uses the relaxed probe of p1, not that of p0}}

test audit-shared-7 {the relaxed key holds the related slew, then the constrained one} -body {
    ::yowl::bisect::pair_slews {related_slew 0.01 constrained_slew 0.5}
} -result {0.01 0.5}

cleanupTests
