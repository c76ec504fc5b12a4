package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set cases [file join [file dirname [file normalize [info script]]] cases]
set ::yowl::build [file join [::tcltest::temporaryDirectory] build-latch-[pid]]
set cell sky130_fd_sc_hd__dlxtn_1
set latch [::yowl::cells::load $cell]

# Pass rule of the latch (R10): D to Q is the delay held to 10 % of its relaxed value, and the
# new value must still be there at the end of the window, a settle time after GATE_N closes

test latch-pass-1 {D to Q push-out just inside and just past 10 % of a 250 ps relaxed delay} -body {
    list [::yowl::bisect::passes rise {end 1.8 kept 1.8 delay 274.9e-12} 250e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.8 kept 1.8 delay 275.1e-12} 250e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.0 delay 274.9e-12} 250e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.0 delay 275.1e-12} 250e-12 1.8 0.1]
} -result {1 0 1 0}

# A value lost after closing ends at the old rail; the deck then has no crossing and prints -1
test latch-pass-2 {a stored value lost just after closing fails, one kept passes} -body {
    list [::yowl::bisect::passes rise {end 0.02 kept 0.02 delay -1} 250e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.61 kept 1.61 delay 260e-12} 250e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.79 kept 1.79 delay 260e-12} 250e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 1.78 kept 1.78 delay -1} 250e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.19 kept 0.19 delay 260e-12} 250e-12 1.8 0.1]
} -result {0 0 1 0 0}

# every case of the description as the bisection prepares it, with its sign and carrier; each
# setup and hold table starts from two histories (W1) that leave the inputs at the same levels
test latch-cases-1 {setup carries D to Q, the pulse GATE_N to Q, and hold keeps Q at its rail, from two histories each} -setup {
    ::yowl::kit::main $cell
    set header [::yowl::kit::load_header]
} -body {
    set result {}
    foreach name {D-setup D-hold GATE_N-pulse} {
        foreach entry [::yowl::constraint::cases $name [dict get $latch constraints $name] $header 1.8 0.1] {
            set case [lindex $entry 2]
            lappend result [list $name [dict get $case sign] [dict get $case carrier] [dict get $case output] [dict get $case outcome] \
                [dict get $case phases] [::yowl::verify::end_levels [dict get $case init] [dict get $case phases]]]
        }
    }
    join $result \n
} -result {D-setup -1 constrained Q rise {{GATE_N 1} {GATE_N 0}} {D 0 GATE_N 0}
D-setup -1 constrained Q rise {{D 0}} {D 0 GATE_N 0}
D-setup -1 constrained Q fall {{GATE_N 1} {GATE_N 0}} {D 1 GATE_N 0}
D-setup -1 constrained Q fall {{D 1}} {D 1 GATE_N 0}
D-hold 1 related Q low {{GATE_N 1} {GATE_N 0}} {D 0 GATE_N 0}
D-hold 1 related Q low {{D 0}} {D 0 GATE_N 0}
D-hold 1 related Q high {{GATE_N 1} {GATE_N 0}} {D 1 GATE_N 0}
D-hold 1 related Q high {{D 1}} {D 1 GATE_N 0}
GATE_N-pulse pulse related Q rise {{GATE_N 0} {GATE_N 1} {D 1}} {D 1 GATE_N 1}
GATE_N-pulse pulse related Q fall {{GATE_N 0} {GATE_N 1} {D 0}} {D 0 GATE_N 1}}

# The window of a probe ends a settle time after the later of its two edges, so at least that
# long after GATE_N closes: in a setup probe on its rise, in a pulse probe on its second edge
test latch-window-1 {the window ends at least a settle time after GATE_N closes, in setup and pulse probes} -body {
    set setup {rr 20e-12 rc 60e-12 pair_start 2e-9 sign -1 step 10e-12}
    set pulse [dict replace $setup sign pulse]
    set closed {}
    foreach {layout offset edge half} [list $setup 100e-12 tref rr $setup -30e-12 tref rr $pulse 300e-12 tprobe rc] {
        set window [::yowl::bisect::window $layout $offset]
        set close [expr {[dict get $window $edge] + [dict get $layout $half] / 2}]
        lappend closed [format %.1f [expr {1e12 * ([dict get $window stop] - $close)}]]
    }
    set closed
} -result {1003.3 1053.3 1003.3}

# Reachable states (R7): while GATE_N is low the latch is open and Q equals D

test latch-states-1 {dlxtn_1 has 6 reachable states; GATE_N low with D unlike Q is excluded} -body {
    lassign [::yowl::leakage::states $latch] states excluded
    list [llength $states] $excluded
} -result {6 {!D&!GATE_N&Q D&!GATE_N&!Q}}

test latch-states-2 {a state that cannot exist is never simulated} -body {
    lassign [::yowl::leakage::states $latch] states excluded
    list [lsearch -exact [lmap state $states {dict get $state when}] D&!GATE_N&!Q] \
        [lsearch -exact [lmap state $states {dict get $state when}] !D&!GATE_N&Q]
} -result {-1 -1}

test latch-sequence-1 {an open state is written with D at Q and GATE_N falls after the write} -body {
    list [::yowl::leakage::sequence [dict get $latch leakage] {D 1 GATE_N 0 Q 1}] \
        [::yowl::leakage::sequence [dict get $latch leakage] {D 0 GATE_N 1 Q 1}]
} -result {{init {D 1 GATE_N 0} phases {{GATE_N 1} {GATE_N 0}}} {init {D 1 GATE_N 0} phases {{GATE_N 1} {D 0}}}}

# One D to Q point against a second simulation

# The characteriser's D to Q arc at one point, and a deck of its own in which a DC source holds
# GATE_N low, both at a 1 ps step. A swapped edge or sense would compare a rise with a fall,
# which differ by far more than the 0.5 ps allowed here.
test latch-dq-1 {D to Q at 0.1 ns and 10 fF against GATE_N held low by a DC source, within 0.5 ps} -setup {
    ::yowl::kit::main $cell
    set setup [::yowl::characterise::setup $cell]
    set header [dict get $setup header]
} -body {
    set arc [dict get $latch arcs D-Q]
    set state [lindex [::yowl::side::states $arc] 0]
    set point {slew 0.1 load 0.01 step 1e-12 settle 2e-9}
    set records [lindex [::yowl::edge::run_states [dict get $setup context] $header $arc [list $state] [list [list $point]] latch] 0]
    set own [lindex $records 0]

    set ramp [::yowl::edge::ramp 0.1e-9 $header]
    set deck [string map [list @MODELS@ [dict get [::yowl::kit::paths] models] \
        @NETLIST@ [::yowl::util::read_file [::yowl::util::build_dir netlists $cell.spice]] \
        @RISE_END@ [expr {1e-9 + $ramp}] @FALL_END@ [expr {4e-9 + $ramp}] @LOAD@ 10f] \
        [::yowl::util::read_file [file join $cases latch_open.sp]]]
    set path [::yowl::util::build_dir latch_open.sp]
    ::yowl::util::write_file $path $deck
    set log [exec env OMP_NUM_THREADS=1 ngspice -b $path 2>@1]
    foreach edge {rise fall} {
        if {![regexp -line "^dq_$edge\\s*=\\s*(\\S+)" $log -> seconds]} {
            error "the second simulation printed no dq_$edge"
        }
        dict set second $edge [expr {$seconds * 1e9}]
    }
    set result {}
    foreach edge {rise fall} {
        lappend result [expr {abs([dict get $own $edge delay] - [dict get $second $edge]) <= 0.5e-3}]
    }
    lappend result [expr {abs([dict get $second rise] - [dict get $second fall]) > 5e-3}]
} -result {1 1 1}

file delete -force $::yowl::build
# Starting histories (W1): one D setup rise point bisected afresh on the kit netlist from DC and
# from both written histories (whole precondition in every probe, halving, 1 ps step, 0.05 ps
# bracket), and by the characterisation's own decks for the two written cases. The fresh values
# must be spread by more than 2 ps, and the table must take the case that is largest afresh and
# lie within 2 ps of it (the characterisation stops at a 1 ps bracket with a 10 ps step).
test latch-history-1 {a D setup point from DC and from each history differs, and the table holds the larger written one} -setup {
    ::yowl::kit::main $cell
} -body {
    set fresh [::yowl::verify::history_values $cell D-setup rise_constraint 0.5 0.5 110e-12]
    set order [lmap {label value} [lsort -stride 2 -index 1 -real -decreasing $fresh] {set label}]
    set values [dict values $fresh]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]

    set setup [::yowl::characterise::setup $cell]
    set header [dict get $setup header]
    set jobs {}
    set cases {}
    set entries {}
    foreach entry [::yowl::constraint::cases D-setup [dict get $latch constraints D-setup] $header 1.8 0.1] {
        if {[lindex $entry 0] eq "rise_constraint"} {
            lappend jobs [::yowl::bisect::job [dict get $setup context] [lindex $entry 2] {{0.5 0.5 wide}} 0.5e-15 test \
                [dict create header $header]]
            lappend cases [lindex $entry 2]
            lappend entries $entry
        }
    }
    set results [lmap result [::yowl::bisect::run $jobs $cases] {lindex $result 0}]
    set store [dict create [::yowl::constraint::key 0.5 0.5] $results]
    set written [lindex [dict get [::yowl::constraint::kind_tables {timing_type setup_rising} $entries $store {0.5} {0.5} {{}}] \
        rise_constraint] 0 0]
    set from [lindex [::yowl::constraint::largest_case $results {0 1}] 1]
    set history [join [dict get [lindex $cases $from] phases] ", "]
    list $order [expr {$spread > 2e-12}] $history [expr {abs($written - [dict get $fresh $history]) <= 2e-12}]
} -result {{{GATE_N 1, GATE_N 0} DC {D 0}} 1 {GATE_N 1, GATE_N 0} 1}

file delete -force $::yowl::build
cleanupTests
