package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set ::yowl::build [file join [::tcltest::temporaryDirectory] build-power-[pid]]

# Edge energy

test power-energy-1 {supplies' charge to pJ, with the load's C V2 taken off a rise only} -body {
    set values {p0_e0_q_vpwr -0.9e-12 p0_e0_q_vpb -0.1e-12}
    set rise [::yowl::edge::energy $values p0_e0 {VPWR 1.8 VPB 1.8} rise 0.5 1.8 2.0]
    set fall [::yowl::edge::energy $values p0_e0 {VPWR 1.8 VPB 1.8} fall 0.5 1.8 2.0]
    list [format %.4f [dict get $rise supplied]] [format %.4f [dict get $rise energy]] [format %.4f [dict get $fall energy]]
} -result {1.8000 0.1800 1.8000}

test power-energy-2 {a missing or garbled charge fails} -body {
    list [catch {::yowl::edge::energy {p0_e0_q_vpwr -1e-12} p0_e0 {VPWR 1.8 VPB 1.8} rise 0.5 1.8 2.0} one] $one \
        [catch {::yowl::edge::energy {p0_e0_q_vpwr -1e-12 p0_e0_q_vpb x} p0_e0 {VPWR 1.8 VPB 1.8} rise 0.5 1.8 2.0} two] $two
} -result {1 {p0_e0: no charge from VVPB} 1 {p0_e0: no charge from VVPB}}

test power-group-1 {leakage over each window comes off each entry, rows and columns kept apart} -body {
    set timing {pin Q related_pin CLK when RESET_B index_1 {0.01 0.5} index_2 {0.001 0.01} tables {}
        power {rise_power {{0.01 0.02} {0.03 0.04}} rise_window {{2.0 2.0} {4.0 2.0}}}}
    set group [::yowl::power::group $timing 1e-9]
    list [dict get $group when] [lmap row [dict get $group tables rise_power] {lmap value $row {format %.6f $value}}] \
        [dict exists $group tables fall_power]
} -result {RESET_B {{0.009998 0.019998} {0.029996 0.039998}} 0}

test power-shared-1 {an output sharing its event keeps each row's energy above its lightest load, rows kept apart} -body {
    set group {pin Q_N related_pin CLK when 1 index_1 {0.01 0.5} index_2 {0.0005 0.01 0.1}
        tables {rise_power {{0.026 0.027 0.031} {0.030 0.029 0.036}} fall_power {{0.028 0.028 0.028} {0.02 0.03 0.04}}}}
    set shared [::yowl::power::above_lightest $group]
    list [dict get $shared pin] [dict get $shared index_2] [lmap kind {rise_power fall_power} {
        lmap row [dict get $shared tables $kind] {lmap value $row {format %.3f $value}}
    }]
} -result {Q_N {0.0005 0.01 0.1} {{{0.000 0.001 0.005} {0.000 -0.001 0.006}} {{0.000 0.000 0.000} {0.000 0.010 0.020}}}}

test power-group-2 {a timing group with no energy fails} -body {
    ::yowl::power::group {pin Q related_pin CLK timing_type rising_edge when 1 index_1 {0.01} index_2 {0.001} tables {}} 0
} -returnCodes error -result {arc CLK to Q (rising_edge): no edge energy measured}

test power-inputs-1 {the mean over states of unequal rows, in both orders; rows of unequal length fail} -body {
    set one {rise {0.01 0.02} fall {0.03 0.04}}
    set two {rise {0.03 0.06} fall {0.05 0.04}}
    list [::yowl::power::state_mean [list $one $two] rise] [::yowl::power::state_mean [list $two $one] rise] \
        [catch {::yowl::power::state_mean [list $one {rise {0.01}}] rise} message] $message
} -result {{0.02 0.04} {0.02 0.04} 1 {states hold rows of 2 and 1 slews}}

test power-inputs-2 {an output counts as still within 10 % of one rail, just inside and just past} -body {
    list [::yowl::power::quiet {p0_q_max 0.179 p0_q_min 0.0} p0 Q 1.8] [::yowl::power::quiet {p0_q_max 0.181 p0_q_min 0.0} p0 Q 1.8] \
        [::yowl::power::quiet {p0_q_max 1.8 p0_q_min 1.621} p0 Q 1.8] [::yowl::power::quiet {p0_q_max 1.8 p0_q_min 1.619} p0 Q 1.8] \
        [catch {::yowl::power::quiet {p0_q_max 1.8} p0 Q 1.8} message] $message
} -result {1 0 1 0 1 {p0: no min of Q}}

test power-counts-1 {D counts only while the master follows it, CLK and RESET_B in every state, none while cleared} -body {
    set flop [::yowl::cells::load sky130_fd_sc_hd__dfrtp_4]
    list [::yowl::power::counts $flop D {CLK 0 D 1 RESET_B 1 Q 0}] [::yowl::power::counts $flop D {CLK 1 D 1 RESET_B 1 Q 0}] \
        [::yowl::power::counts $flop CLK {CLK 1 D 1 RESET_B 1 Q 1}] [::yowl::power::counts $flop CLK {CLK 1 D 1 RESET_B 0 Q 0}] \
        [::yowl::power::counts $flop RESET_B {CLK 1 D 1 RESET_B 0 Q 0}]
} -result {1 0 1 0 1}

# Two conductances in place of the cell, never on together, charge and discharge a plain 0.5 pF
# load: on the rise the supply delivers C V2 = 0.5 pF * 1.8 V * 1.8 V = 1.62 pJ, on the fall
# nothing. An ideal switch steps its current within one time step, which the integral
# overcounts by about 1 %, so the conductances follow CLK.
test power-hand-1 {the energy of a delay run against C V2 on a plain capacitor load} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set header [::yowl::kit::load_header]
    set paths [::yowl::kit::paths]
    set models [dict create file [dict get $paths models] section [dict get $paths section] digest [::yowl::kit::load_models]]
    set netlist [join {
        {.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q}
        {B1 VPWR Q I=max(v(CLK)-0.9,0)*(v(VPWR)-v(Q))/90}
        {B2 Q VGND I=max(0.9-v(CLK),0)*v(Q)/90}
        {.ends}} \n]
    set context [::yowl::deck::context sky130_fd_sc_hd__dfrtp_4 $header $models $netlist {CLK D RESET_B VGND VNB VPB VPWR Q}]
    set arc {pin Q related_pin CLK timing_type rising_edge timing_sense positive_unate when 1
        init {CLK 0 D 0 RESET_B 1} phases {{CLK 1 measure {Q rise}} {CLK 0 measure {Q fall}}}}
    set state [lindex [::yowl::side::states $arc] 0]
    set point {slew 0.1 load 0.5 step 5e-12 settle 2e-9}
    set jobs [::yowl::edge::jobs $context $header $arc $state [list $point] 50 test]
    set record [lindex [::yowl::edge::results $jobs [::yowl::spice::run_all $jobs] $header] 0]
    set rise [dict get $record rise supplied]
    list [expr {abs($rise - 1.62) <= 0.01 * 1.62}] [expr {abs([dict get $record rise energy]) <= 0.01 * 1.62}] \
        [expr {abs([dict get $record fall supplied]) <= 0.01 * 1.62}] [format %.4f $rise]
} -match glob -result {1 1 1 1.6*}

file delete -force $::yowl::build
cleanupTests
