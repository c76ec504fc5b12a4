package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set ::yowl::build [file join [::tcltest::temporaryDirectory] build-search-[pid]]
::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
set header [::yowl::kit::load_header]

# A resistor cell with empty models, so a deck runs in a fraction of a second. The probes'
# outcomes are written into the control text, so the circuit only has to run. X1 gives the
# snapshot an internal node (n1).
proc tiny_context {} {
    set models [::yowl::util::build_dir tiny_models.lib]
    ::yowl::util::write_file $models ".lib tt\n.endl tt\n"
    set netlist [join {
        {.subckt yowl_tiny CLK D Q VGND VNB VPB VPWR}
        {X1 CLK n1 VGND VNB yowl_divider}
        {RD D VGND 1e3}
        {RQ Q VGND 1e3}
        {.ends}
        {.subckt yowl_divider a b c d}
        {R1 a b 1e3}
        {R2 b c 1e3}
        {R3 d c 1e3}
        {.ends}} \n]
    return [::yowl::deck::context yowl_tiny $::header [dict create file $models section tt digest {}] $netlist \
        {CLK D Q VGND VNB VPB VPWR}]
}

proc setup_case {} {
    set case {group D-setup label rise init {CLK 0 D 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1}
        outcome {Q rise} carrier related state {}}
    return [::yowl::bisect::prepare $case setup_rising $::header 1.8 0.1]
}

proc hold_case {} {
    set case {group D-hold label fall init {CLK 0 D 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0}
        outcome {Q low} carrier related state {}}
    return [::yowl::bisect::prepare $case hold_rising $::header 1.8 0.1]
}

# Synthetic outcomes

# Replaces the measured verdict of every probe: Q never switches below M, and above it the
# delay is the relaxed one pushed out by 10 % times exp(SCORE), so SCORE (an expression in off,
# valid in ngspice and in Tcl) is the deck's own score and its root is the boundary
proc rise_outcome {score m deck} {
    set level [::yowl::deck::spice_value 1.62]
    set line "let reached = (vend ge $level) and (vkept ge $level)"
    set lines [list $line "let reached = 1" "let delay = 2e-10" "if off lt $m" "let reached = 0" "let delay = -1" "else" \
        "if phase ne ph_relaxed" "let delay = rel * (1 + 0.1 * exp($score))" "end" "end" "let vend = 1.8 * reached" "let vkept = vend"]
    return [replace_line $deck $line [join $lines \n]]
}

# the output must stay low: its peak is 1.62 V below B and 0 V from B on
proc low_outcome {b deck} {
    set line "let passed = vpeak lt [::yowl::deck::spice_value 0.18]"
    return [replace_line $deck $line [join [list "let vpeak = 1.62" "if off ge $b" "let vpeak = 0" "end" $line] \n]]
}

proc replace_line {deck line text} {
    if {[string first $line\n $deck] < 0} {
        error "the deck has no line '$line'"
    }
    return [string map [list $line\n $text\n] $deck]
}

# a piecewise linear score with its root at B and the slope 1/BELOW under it, 1/ABOVE over it
proc kinked {b below above} {
    set x "(off - $b)"
    return "-$x * (1 / $below + 1 / $above) / 2 - abs$x * (1 / $above - 1 / $below) / 2"
}

proc score_at {score off} {
    return [expr [string map [list off $off] $score]]
}

# one job of a single wide point on CASE, or of POINTS, with OPTIONS
proc search_job {case outcome {options {}} {points {{0.01 0.01 wide}}}} {
    set job [::yowl::bisect::job [tiny_context] $case $points 0.5e-15 search \
        [dict merge [dict create header $::header precondition replay] $options]]
    return [dict set job deck [{*}$outcome [dict get $job deck]]]
}

# runs JOBS and audits every point as bisect::run does; returns {values audited} per job
proc run_audited {jobs cases} {
    set runs {}
    foreach job $jobs case $cases values [::yowl::spice::run_all $jobs] {
        set specs {}
        foreach spec [dict get $job specs] {
            dict set specs [dict get $spec name] $spec
        }
        set audited [lmap spec [dict get $job specs] {::yowl::bisect::audit $values $spec $case $specs}]
        lappend runs [list $values $audited]
    }
    return $runs
}

# where the result lies against B, and whether its bracket and probe count are within limits
proc summary {audited b} {
    set value [dict get $audited value]
    list [expr {$value >= $b && $value - $b < 1e-12}] [expr {$value - [dict get $audited low] < 1e-12}] \
        [expr {[dict get $audited probes] <= 24}]
}

# Search steps read back from the printed probes

# Each search probe from FIRST on, as {offset midpoint slow}: whether it halved the bracket
# that the probes before it left, and how many steps running have left the bracket wider
# than half its width at the last halving, as the deck counts them
proc search_steps {values name first} {
    set passing {}
    set failing {}
    set steps {}
    for {set probe 1} {$probe <= [dict get $values ${name}_probes]} {incr probe} {
        set offset [dict get $values ${name}_k${probe}_offset]
        if {$probe >= $first} {
            set lo [tcl::mathfunc::max {*}$failing]
            set hi [tcl::mathfunc::min {*}$passing]
            if {$probe == $first} {
                set reference [expr {$hi - $lo}]
                set slow 0
            }
            set midpoint [expr {abs($offset - ($lo + $hi) / 2) <= 1e-5 * (abs($lo) + abs($hi)) + 1e-18}]
        }
        lappend [expr {[dict get $values ${name}_k${probe}_pass] ? "passing" : "failing"}] $offset
        if {$probe >= $first} {
            set width [expr {[tcl::mathfunc::min {*}$passing] - [tcl::mathfunc::max {*}$failing]}]
            if {$width <= $reference / 2} {
                set reference $width
                set slow 0
            } else {
                incr slow
            }
            lappend steps [list $offset $midpoint $slow]
        }
    }
    return $steps
}

# The offsets the Illinois secant search of the control text gives, from each printed probe
# and the score SCORE, where no end is scored below M. The model restarts from every printed
# offset, so print rounding does not build up. Returns the largest distance from a printed
# search probe to the model's, and the number of secant steps.
proc model_distance {values name score m close} {
    set state {}
    foreach {end probe} {hi 2 lo 3} {
        set offset [dict get $values ${name}_k${probe}_offset]
        dict set state $end $offset
        dict set state f$end [score_at $score $offset]
        dict set state d$end [scored $score $m $offset]
    }
    dict set state reference [expr {[dict get $state hi] - [dict get $state lo]}]
    dict set state slow 0
    dict set state moved 0
    set distance 0
    set secant 0
    for {set probe 4} {$probe <= [dict get $values ${name}_probes]} {incr probe} {
        dict with state {
            set off [expr {($lo + $hi) / 2}]
            set stepped 0
            set need [expr {log(($hi - $lo) / 1e-12) / log(2)}]
            if {$dlo && $dhi && $slow < 2 && $probe + $need + 1 < 24} {
                set root [expr {$hi - $fhi * ($hi - $lo) / ($fhi - $flo)}]
                set aim [expr {$hi - $root < $root - $lo ? $root - $close : $root + $close}]
                if {$aim > $lo && $aim < $hi} {
                    set off $aim
                    set stepped 1
                    incr secant
                }
            }
            set printed [dict get $values ${name}_k${probe}_offset]
            set distance [expr {max($distance, abs($printed - $off))}]
            set side [expr {[dict get $values ${name}_k${probe}_pass] ? 1 : -1}]
            set end [expr {$side > 0 ? "hi" : "lo"}]
            set $end $printed
            set f$end [score_at $score $printed]
            set d$end [scored $score $m $printed]
            if {$stepped && $side == $moved} {
                if {$side > 0} {
                    set flo [expr {$flo / 2}]
                } else {
                    set fhi [expr {$fhi / 2}]
                }
            }
            set moved [expr {$stepped ? $side : 0}]
            if {$hi - $lo <= $reference / 2} {
                set reference [expr {$hi - $lo}]
                set slow 0
            } else {
                incr slow
            }
        }
    }
    return [list $distance $secant]
}

# a probe has a score where Q switched and its delay lies above the relaxed one
proc scored {score m off} {
    return [expr {$off >= $m && 1.0 + 0.1 * exp([score_at $score $off]) > 1.0}]
}

# Secant search

set b 37.3e-12

# Each order of the slopes runs beside plain halving of the same bracket. Q never switches
# 400 ps below the boundary, so the first search step halves.
proc secant_run {score} {
    set case [setup_case]
    set outcome [list rise_outcome $score [expr {$::b - 400e-12}]]
    lassign [run_audited [list [search_job $case $outcome] [search_job $case $outcome {search halving}]] [list $case $case]] \
        secant halving
    set audited [lindex $secant 1 0]
    return [concat [summary $audited $::b] [expr {[dict get $audited probes] < [dict get [lindex $halving 1 0] probes]}]]
}

test search-secant-1 {steeper below the boundary than above: within 1 ps above it, in fewer probes than halving} -body {
    secant_run [kinked $b 20e-12 80e-12]
} -result {1 1 1 1}

# Listed miss: on a score four times steeper above the boundary than below, the secant takes
# 22 probes against 15 for halving. Every secant root falls short on the failing side, and the
# guard halves just when Illinois has halved the kept end's score, so the halved score is
# never used and the steps run two secant steps and one halving over and over.
test search-secant-2 {steeper above the boundary than below: within 1 ps above it, in fewer probes than halving} -constraints listedMiss -body {
    secant_run [kinked $b 80e-12 20e-12]
} -result {1 1 1 1}

# Review K10: a score eight times steeper above the boundary than below, and one of 1/80 and
# 1/10 ps, ran the secant out of its 24 probes; the budget guard halves once only halving can
# still close the bracket in time
test search-budget-1 {a secant that would run out of probes still closes within 24} -body {
    list [lrange [secant_run [kinked $b 160e-12 20e-12]] 0 2] [lrange [secant_run [kinked $b 80e-12 10e-12]] 0 2]
} -result {{1 1 1} {1 1 1}}

test search-model-1 {every search probe lies where the Illinois secant puts it} -body {
    set case [setup_case]
    set scores [list [kinked $b 20e-12 80e-12] [kinked $b 80e-12 20e-12] "2 * (exp(($b - off) / 10e-12) - 1)"]
    set cuts [list [expr {$b - 400e-12}] [expr {$b - 400e-12}] [expr {$b - 50e-12}]]
    set jobs [lmap score $scores m $cuts {search_job $case [list rise_outcome $score $m]}]
    lmap run [run_audited $jobs [lrepeat 3 $case]] score $scores m $cuts {
        lassign [model_distance [lindex $run 0] p0 $score $m 0.4e-12] distance secant
        list [expr {$distance < 0.02e-12}] [expr {$secant > 0}]
    }
} -result {{1 1} {1 1} {1 1}}

# Halving

test search-halving-1 {an output that must stay halves every search step} -body {
    set case [hold_case]
    set run [lindex [run_audited [list [search_job $case [list low_outcome $b]]] [list $case]] 0]
    lassign $run values audited
    set steps [search_steps $values p0 3]
    list [summary [lindex $audited 0] $b] [llength $steps] [lsort -unique [lmap step $steps {lindex $step 1}]]
} -result {{1 1 1} 12 1}

# One end without a score, with limits that do not put the midpoint at zero: Q never switches
# at the lower end, or the upper end's delay is the relaxed one to the last digit.
test search-halving-2 {an end without a score halves the first search step} -body {
    set case [setup_case]
    set options {limits {0 {-1.2e-9 1.5e-9}}}
    set jobs [list [search_job $case [list rise_outcome [kinked $b 80e-12 80e-12] [expr {$b - 400e-12}]] $options] \
        [search_job $case [list rise_outcome [kinked $b 200e-12 5e-12] -2e-9] $options]]
    lmap run [run_audited $jobs [list $case $case]] {
        lassign $run values audited
        list [summary [lindex $audited 0] $b] [dict get $values p0_k3_offset] [dict get $values p0_k4_offset] \
            [lindex [search_steps $values p0 4] 0 1]
    }
} -result {{{1 1 1} -1.2E-09 1.5E-10 1} {{1 1 1} -1.2E-09 1.5E-10 1}}

# Each secant step from a steep failing end moves the passing end by a few per cent, so the
# guard has to halve after every second step.
test search-guard-1 {on a strongly convex score no more than two steps running fail to halve the bracket} -body {
    set case [setup_case]
    set job [search_job $case [list rise_outcome "2 * (exp(($b - off) / 10e-12) - 1)" [expr {$b - 50e-12}]]]
    lassign [lindex [run_audited [list $job] [list $case]] 0] values audited
    set steps [search_steps $values p0 4]
    set guarded 0
    set late 0
    set previous 0
    foreach step $steps {
        lassign $step offset midpoint slow
        if {$previous == 2} {
            incr guarded
            if {!$midpoint} {
                incr late
            }
        }
        set previous $slow
    }
    list [summary [lindex $audited 0] $b] [expr {$guarded > 0}] $late [tcl::mathfunc::max {*}[lmap step $steps {lindex $step 2}]]
} -result {{1 1 1} 1 0 2}

# Snapshot deck

test search-snapshot-1 {a snapshot deck: a point with the slews of an earlier one shares its relaxed probe, one with another constrained slew has its own} -body {
    set case [setup_case]
    set job [::yowl::bisect::job [tiny_context] $case {{0.01 0.01 wide} {0.01 0.01 {around r0}} {0.01 0.05 {around r0}}} \
        0.5e-15 search [dict create header $::header]]
    dict set job deck [rise_outcome [kinked $b 20e-12 80e-12] [expr {$b - 400e-12}] [dict get $job deck]]
    lassign [lindex [run_audited [list $job] [list $case]] 0] values audited
    list [string match "*\n.ic v(xdut.n1)=*" [dict get $job deck]] [dict get $values p1_relaxed_from] \
        [dict get $values p2_relaxed_from] [lmap point $audited {summary $point $b}] \
        [expr {[dict get $values p1_relaxed] == [dict get $values p0_k1_delay]}] \
        [expr {abs([dict get $values p1_k1_offset] - [dict get $values p0_result] - 64e-12) < 1e-15}]
} -result {1 0 2 {{1 1 1} {1 1 1} {1 1 1}} 1 1}

# Data rows of a log

test spice-rows-1 {the data rows of every analysis in a log add up, and a log without an analysis gives 0} -body {
    set log "Doing analysis at TEMP = 25.000000\nInitial Transient Solution\n\nNo. of Data Rows : 680\np0_k1_offset = 2.5E-09\nDoing analysis at TEMP = 25.000000\nNo. of Data Rows : 424\nyowl_done p0_k1\n"
    list [::yowl::spice::data_rows $log] [::yowl::spice::data_rows "p0_k1_offset = 2.5E-09\nyowl_done p0_k1\n"]
} -result {1104 0}

test spice-rows-2 {an analysis without its data row count, or with a garbled one, fails} -body {
    set missing "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 680\nDoing analysis at TEMP = 25.000000\n"
    set garbled "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 6x0\n"
    list [catch {::yowl::spice::data_rows $missing} one] $one [catch {::yowl::spice::data_rows $garbled} other] $other
} -result {1 {2 analyses and 1 data row counts in the log} 1 {1 analyses and 0 data row counts in the log}}

file delete -force $::yowl::build
cleanupTests
