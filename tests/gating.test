package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set cases [file join [file dirname [file normalize [info script]]] cases]
set ::yowl::build [file join [::tcltest::temporaryDirectory] build-gating-[pid]]
set cell sky130_fd_sc_hd__dlclkp_2
set gate [::yowl::cells::load $cell]

# Pass rule of the clock gate: where GATE is high as the latch closes, GCLK rises with CLK, its
# CLK to GCLK delay at most 10 % over the relaxed one, and stays within 10 % of VDD to the end
# of the window (second review S2); where GATE is low, GCLK stays within 10 % of 0 V.

test gating-pass-1 {GCLK pulse: CLK to GCLK push-out just inside and just past 10 % of a 200 ps relaxed delay} -body {
    list [::yowl::bisect::passes rise {end 1.8 kept 1.8 delay 219.9e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.8 kept 1.8 delay 220.1e-12} 200e-12 1.8 0.1]
} -result {1 0}

# a runt: GCLK rises with its normal delay, then sags while CLK is still high and recovers
test gating-pass-2 {GCLK pulse: a sag after the rise just inside and just past 10 % of VDD} -body {
    list [::yowl::bisect::passes rise {end 1.8 kept 1.621 delay 205e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.8 kept 1.619 delay 205e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.179 delay 205e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.181 delay 205e-12} 200e-12 1.8 0.1]
} -result {1 0 1 0}

test gating-pass-3 {GCLK held low: a rise just inside and just past 10 % of VDD} -body {
    list [::yowl::bisect::passes low {peak 0.179} 0 1.8 0.1] \
        [::yowl::bisect::passes low {peak 0.181} 0 1.8 0.1]
} -result {1 0}

# every case of the description as the bisection prepares it; each setup and hold table starts
# from two histories (W1) that leave the inputs at the same levels for the pair
test gating-cases-1 {setup and hold carry CLK to GCLK where GCLK pulses, from two histories each; the pulse's rise carries CLK rising} -setup {
    ::yowl::kit::main $cell
    set header [::yowl::kit::load_header]
} -body {
    set result {}
    foreach name {GATE-setup GATE-hold CLK-pulse} {
        foreach entry [::yowl::constraint::cases $name [dict get $gate constraints $name] $header 1.8 0.1] {
            set case [lindex $entry 2]
            lappend result [list $name [lindex $entry 0] [dict get $case sign] [dict get $case carrier] [dict get $case outcome] \
                [dict get $case phases] [::yowl::verify::end_levels [dict get $case init] [dict get $case phases]]]
        }
    }
    join $result \n
} -result {GATE-setup rise_constraint -1 related rise {{CLK 1} {CLK 0}} {CLK 0 GATE 0}
GATE-setup rise_constraint -1 related rise {{GATE 0}} {CLK 0 GATE 0}
GATE-setup fall_constraint -1 related low {{CLK 1} {CLK 0}} {CLK 0 GATE 1}
GATE-setup fall_constraint -1 related low {{GATE 1}} {CLK 0 GATE 1}
GATE-hold rise_constraint 1 related low {{CLK 1} {CLK 0}} {CLK 0 GATE 0}
GATE-hold rise_constraint 1 related low {{GATE 0}} {CLK 0 GATE 0}
GATE-hold fall_constraint 1 related rise {{CLK 1} {CLK 0}} {CLK 0 GATE 1}
GATE-hold fall_constraint 1 related rise {{GATE 1}} {CLK 0 GATE 1}
CLK-pulse fall_constraint pulse constrained rise {{CLK 0} {CLK 1} {GATE 1}} {CLK 1 GATE 1}
CLK-pulse fall_constraint pulse related fall {{CLK 0} {CLK 1} {GATE 0}} {CLK 1 GATE 0}}

# Reachable states (R7): while CLK is low the latch is open, its value equals GATE and GCLK is low

test gating-states-1 {dlclkp_2 has 6 reachable states; CLK low with GCLK high is excluded} -body {
    lassign [::yowl::leakage::states $gate] states excluded
    list [lmap state $states {dict get $state when}] $excluded
} -result {{!CLK&!GATE&!GCLK !CLK&GATE&!GCLK CLK&!GATE&!GCLK CLK&!GATE&GCLK CLK&GATE&!GCLK CLK&GATE&GCLK} {!CLK&!GATE&GCLK !CLK&GATE&GCLK}}

test gating-sequence-1 {an open state is written, closed, opened again and GATE moves last} -body {
    list [::yowl::leakage::sequence [dict get $gate leakage] {CLK 0 GATE 1 GCLK 0}] \
        [::yowl::leakage::sequence [dict get $gate leakage] {CLK 1 GATE 0 GCLK 1}]
} -result {{init {CLK 0 GATE 0} phases {{CLK 1} {CLK 0} {GATE 1}}} {init {CLK 0 GATE 1} phases {{CLK 1} {GATE 0}}}}

# An excluded state, written as if it existed, ends with GCLK low and the latch at GATE, so the
# read-back of its nodes refuses it
test gating-states-2 {the excluded state !CLK&GATE&GCLK, simulated, fails its read-back} -setup {
    ::yowl::kit::main $cell
    set setup [::yowl::characterise::setup $cell]
} -body {
    set context [dict get $setup context]
    set state {levels {CLK 0 GATE 1 GCLK 1} when !CLK&GATE&GCLK}
    set nodes [concat [dict get $gate outputs] [::yowl::leakage::internal_nodes [dict get $context NETLIST]]]
    set job [::yowl::leakage::write_job $context [dict get $setup header] $gate $state s0 $nodes]
    set values [lindex [::yowl::spice::run_all [list $job]] 0]
    list [catch {::yowl::leakage::read_back $values s0 $gate $state 1.8 "after the write"} message] $message
} -match glob -result {1 {!CLK&GATE&GCLK: GCLK reads * V after the write, where the state needs it high}}

# One CLK to GCLK point against a second simulation

# The characteriser's CLK to GCLK rise, and its fall with GATE high, at one point, and a deck of
# its own in which a DC source holds GATE high, both at a 1 ps step. A swapped edge or sense
# would compare a rise with a fall, which differ by far more than the 0.5 ps allowed here.
test gating-delay-1 {CLK to GCLK at 0.1 ns and 10 fF against GATE held high by a DC source, within 0.5 ps} -setup {
    ::yowl::kit::main $cell
    set setup [::yowl::characterise::setup $cell]
    set header [dict get $setup header]
} -body {
    set point {slew 0.1 load 0.01 step 1e-12 settle 2e-9}
    set own {}
    foreach {name direction} {CLK-GCLK-rise rise CLK-GCLK-fall fall} {
        set arc [dict get $gate arcs $name]
        foreach state [::yowl::side::states $arc] {
            if {![dict exists $state levels GATE] || [dict get $state levels GATE]} {
                set high $state
            }
        }
        set records [lindex [::yowl::edge::run_states [dict get $setup context] $header $arc [list $high] [list [list $point]] gating] 0]
        dict set own $direction [dict get [lindex $records 0] $direction delay]
    }

    set ramp [::yowl::edge::ramp 0.1e-9 $header]
    set deck [string map [list @MODELS@ [dict get [::yowl::kit::paths] models] \
        @NETLIST@ [::yowl::util::read_file [::yowl::util::build_dir netlists $cell.spice]] \
        @RISE_END@ [expr {1e-9 + $ramp}] @FALL_END@ [expr {4e-9 + $ramp}] @LOAD@ 10f] \
        [::yowl::util::read_file [file join $cases gate_open.sp]]]
    set path [::yowl::util::build_dir gate_open.sp]
    ::yowl::util::write_file $path $deck
    set log [exec env OMP_NUM_THREADS=1 ngspice -b $path 2>@1]
    foreach edge {rise fall} {
        if {![regexp -line "^cg_$edge\\s*=\\s*(\\S+)" $log -> seconds]} {
            error "the second simulation printed no cg_$edge"
        }
        dict set second $edge [expr {$seconds * 1e9}]
    }
    set result {}
    foreach edge {rise fall} {
        lappend result [expr {abs([dict get $own $edge] - [dict get $second $edge]) <= 0.5e-3}]
    }
    lappend result [expr {abs([dict get $second rise] - [dict get $second fall]) > 5e-3}]
} -result {1 1 1}

# Yosys takes the cell as a clock gate (R3)

# Liberty of the writer's case tables, with the clock_gate_enable_pin attribute given or taken out
proc case_library {with_enable} {
    set tables [::yowl::util::read_dict [file join $::cases liberty dlclkp_2.tcl]]
    if {!$with_enable} {
        dict unset tables pin_attributes GATE
    }
    set tables_path [::yowl::util::build_dir gate_tables_$with_enable.tcl]
    ::yowl::tables::write $tables_path $tables test
    set path [::yowl::util::build_dir gate_$with_enable.lib]
    ::yowl::liberty::write_cell $tables_path $path [::yowl::util::read_dict [file join $::cases liberty header.tcl]]
    return $path
}

# Instances of the clock gate after clockgate -liberty on the gated register; the Yosys log goes
# to LOG_VAR. An error of Yosys fails the test.
proc gated_instances {library log_var} {
    upvar 1 $log_var log
    if {[auto_execok yosys] eq ""} {
        error "yosys missing"
    }
    set netlist [::yowl::util::build_dir gated.json]
    file delete $netlist
    set log [exec yosys -p "read_liberty -lib $library; read_verilog [file join $::cases gated_register.v]; proc; opt;\
        clockgate -liberty $library; write_json $netlist" 2>@1]
    set count 0
    foreach match [regexp -all -inline {"type": "sky130_fd_sc_hd__dlclkp_2"} [::yowl::util::read_file $netlist]] {
        incr count
    }
    return $count
}

test gating-yosys-1 {clockgate -liberty puts one dlclkp_2 on the gated register, and none without clock_gate_enable_pin} -body {
    set with [gated_instances [case_library 1] log]
    set warned [regexp -nocase {warning} $log]
    set without [gated_instances [case_library 0] log]
    list $with $warned $without [regexp {missing clock_gate_enable_pin} $log]
} -result {1 0 0 1}

file delete -force $::yowl::build
cleanupTests
