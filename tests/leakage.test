package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set ::yowl::build [file join [::tcltest::temporaryDirectory] build-leakage-[pid]]
set flop [::yowl::cells::load sky130_fd_sc_hd__dfrtp_4]

# Expressions and states

# The Liberty Reference Manual (function attribute) applies inversion first, then XOR, then AND,
# then OR. Each case gives the other value under the other grouping, so (A|B)&C would give 0.
test leakage-expression-1 {! binds tighter than ^, ^ than &, & than |} -body {
    list [::yowl::leakage::evaluate {A|B&C} {A 1 B 0 C 0}] \
        [::yowl::leakage::evaluate {A^B&C} {A 1 B 1 C 0}] \
        [::yowl::leakage::evaluate {A^B|C} {A 1 B 1 C 1}] \
        [::yowl::leakage::evaluate {!A|B} {A 0 B 1}] \
        [::yowl::leakage::evaluate {!A&B} {A 0 B 0}] \
        [::yowl::leakage::evaluate {!(A&B)} {A 1 B 0}] [::yowl::leakage::evaluate 0 {}]
} -result {1 0 1 1 0 1 0}

test leakage-expression-2 {an unknown name or a garbled expression fails} -body {
    list [catch {::yowl::leakage::evaluate {A&X} {A 1}} one] $one \
        [catch {::yowl::leakage::evaluate {A+B} {A 1 B 1}} two] $two \
        [catch {::yowl::leakage::evaluate {A&} {A 1}} three] $three
} -result {1 {expression 'A&X' names X, which the state does not set} 1 {expression 'A+B' does not parse} 1 {expression 'A&' does not parse}}

test leakage-states-1 {dfrtp_4 has 12 reachable states; Q high with RESET_B low is excluded (R7)} -body {
    lassign [::yowl::leakage::states $flop] states excluded
    list [llength $states] $excluded [dict get [lindex $states 0] when]
} -result {12 {!CLK&!D&!RESET_B&Q !CLK&D&!RESET_B&Q CLK&!D&!RESET_B&Q CLK&D&!RESET_B&Q} !CLK&!D&!RESET_B&!Q}

test leakage-states-2 {a state that cannot exist is never simulated} -body {
    lassign [::yowl::leakage::states $flop] states excluded
    lsearch -exact [lmap state $states {dict get $state when}] CLK&D&!RESET_B&Q
} -result -1

test leakage-sequence-1 {with CLK high and D unlike Q, the clock edge writes Q first and D moves after it} -body {
    ::yowl::leakage::sequence [dict get $flop leakage] {CLK 1 D 0 RESET_B 1 Q 1}
} -result {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {D 0}}}

test leakage-sequence-2 {with CLK low, the clock falls before the other inputs move} -body {
    ::yowl::leakage::sequence [dict get $flop leakage] {CLK 0 D 1 RESET_B 0 Q 0}
} -result {init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0} {D 1 RESET_B 0}}}

test leakage-mean-1 {cell_leakage_power is the mean of unequal states, in both orders} -body {
    list [::yowl::leakage::mean {{when A value 1e-11} {when B value 3e-11}}] \
        [::yowl::leakage::mean {{when B value 3e-11} {when A value 1e-11}}] \
        [catch {::yowl::leakage::mean {}} message] $message
} -result {2e-11 2e-11 1 {no leakage state to average}}

test leakage-unit-1 {the header's power unit in watts, and a unit that is not one fails} -body {
    list [expr {[::yowl::leakage::unit_scale 1nW] == 1e-9}] [expr {abs([::yowl::leakage::unit_scale 100uW] - 1e-4) < 1e-18}] \
        [catch {::yowl::leakage::unit_scale 1nA} message] $message
} -result {1 1 1 {leakage_power_unit '1nA' is not a power unit}}

# Read-back and power

proc node_values {q internal} {
    return [dict create s0_n_q $q s0_n_a_1108_47 $internal s0_n_a_1283_21 0.0 s0_n_a_761_289 1.8 s0_n_a_543_47 0.0]
}

test leakage-readback-1 {a node read back in the wrong state fails the cell (R7)} -body {
    set state {levels {CLK 1 D 1 RESET_B 1 Q 1} when CLK&D&RESET_B&Q}
    list [catch {::yowl::leakage::read_back [node_values 1.8 1.8] s0 $flop $state 1.8 "after the write"}] \
        [catch {::yowl::leakage::read_back [node_values 1.8 0.0] s0 $flop $state 1.8 "after the .op"} message] $message
} -result {0 1 {CLK&D&RESET_B&Q: a_1108_47# reads 0 V after the .op, where the state needs it high}}

test leakage-readback-2 {a storage node just inside and just past 10 % of its rail} -body {
    set state {levels {CLK 1 D 1 RESET_B 1 Q 1} when CLK&D&RESET_B&Q}
    list [catch {::yowl::leakage::read_back [node_values 1.8 1.621] s0 $flop $state 1.8 x}] \
        [catch {::yowl::leakage::read_back [node_values 1.8 1.619] s0 $flop $state 1.8 x}]
} -result {0 1}

proc context {} {
    return {vdd 1.8 supply_voltages {VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8}}
}

# Hand calculation of the sum: 1.8 V times 3 pA from VPWR and VPB, nothing from the 0 V sources
test leakage-power-1 {the power of every DC source, -V I, against a hand calculation} -body {
    set values {s0_i_vgnd 2.5e-12 s0_i_vnb 0.5e-12 s0_i_vpb -2e-12 s0_i_vpwr -1e-12 s0_i_clk 0 s0_i_d 0 s0_i_reset_b 0}
    format %.4g [::yowl::leakage::power $values s0 [context] $flop {levels {CLK 1 D 1 RESET_B 1 Q 1}}]
} -result 5.4e-12

test leakage-power-2 {a missing or garbled current fails} -body {
    set values {s0_i_vgnd 2.5e-12 s0_i_vnb 0.5e-12 s0_i_vpb -2e-12 s0_i_vpwr 1.2.3 s0_i_clk 0 s0_i_d 0 s0_i_reset_b 0}
    set garbled [catch {::yowl::leakage::power $values s0 [context] $flop {levels {CLK 1 D 1 RESET_B 1 Q 1}}} one]
    dict unset values s0_i_vpwr
    list $garbled $one [catch {::yowl::leakage::power $values s0 [context] $flop {levels {CLK 1 D 1 RESET_B 1 Q 1}}} two] $two
} -result {1 {s0: no current of VVPWR} 1 {s0: no current of VVPWR}}

test leakage-op-1 {a garbled .op print fails the run} -body {
    ::yowl::spice::parse_log "s0_i_vpwr = -7.28759e-13\ns0_i_vpb = -1.29x95e-11\nyowl_done s0\n" {s0_i_vpwr s0_i_vpb} {}
} -returnCodes error -result {measurement s0_i_vpb missing}

# The DC bound and the worst state

test leakage-dc-1 {a state just inside and just past 5 %, and just inside and just past 1 pW} -body {
    list [::yowl::verify::leakage_agrees 104.9e-12 100e-12] [::yowl::verify::leakage_agrees 105.1e-12 100e-12] \
        [::yowl::verify::leakage_agrees 94.9e-12 100e-12] \
        [::yowl::verify::leakage_agrees 10.99e-12 10e-12] [::yowl::verify::leakage_agrees 11.01e-12 10e-12] \
        [::yowl::verify::leakage_agrees 8.99e-12 10e-12]
} -result {1 0 0 1 0 0}

test leakage-when-1 {a written when gives the levels of every pin; one that misses a pin or repeats one fails} -body {
    list [::yowl::verify::when_levels CLK&!D&RESET_B&!Q {CLK D RESET_B Q} x] \
        [catch {::yowl::verify::when_levels CLK&!D&RESET_B {CLK D RESET_B Q} x} one] $one \
        [catch {::yowl::verify::when_levels CLK&!CLK&D&Q {CLK D RESET_B Q} x} two] $two
} -result {{CLK 1 D 0 RESET_B 1 Q 0} 1 {x: when 'CLK&!D&RESET_B' does not name every one of CLK D RESET_B Q} 1 {x: when 'CLK&!CLK&D&Q' is not one level of each of CLK D RESET_B Q}}

# A resistor cell, whose leakage is V squared over R: 1.8 V across 1 GOhm from VPWR, 2 GOhm
# from VPB and 1 GOhm from D when D is high, so 3.24 + 1.62 + 3.24 = 8.1 nW, and 4.86 nW with D low
proc kit_models {} {
    set paths [::yowl::kit::paths]
    return [dict create file [dict get $paths models] section [dict get $paths section] digest [::yowl::kit::load_models]]
}

proc resistor_context {} {
    set netlist [join {
        {.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q}
        {R1 VPWR VGND 1e9}
        {R2 VPB VNB 2e9}
        {R3 D VGND 1e9}
        {R4 Q VGND 1e3}
        {R5 CLK VGND 1e15}
        {R6 RESET_B VGND 1e15}
        {.ends}} \n]
    return [::yowl::deck::context sky130_fd_sc_hd__dfrtp_4 [::yowl::kit::load_header] [kit_models] $netlist \
        {CLK D RESET_B VGND VNB VPB VPWR Q}]
}

test leakage-op-2 {the .op deck against a hand calculation on a resistor cell} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set context [resistor_context]
    set description {inputs {CLK D RESET_B} outputs {Q} leakage {nodes {Q 0}}}
    set results {}
    foreach d {1 0} {
        set state [dict create levels [list CLK 1 D $d RESET_B 1 Q 0] when x]
        set job [::yowl::leakage::op_job $context $description $state s0 {Q 0} {Q} "resistor cell"]
        set values [lindex [::yowl::spice::run_all [list $job]] 0]
        lappend results [format %.4g [expr {1e9 * [::yowl::leakage::power $values s0 $context $description $state]}]]
    }
    set results
} -result {8.1 4.86}

# DC check: its own deck and power sum

# VPWR and VPB at 1.8 V give 1.8 * 3 pA, CLK high 1.8 * 0.25 pA and D low nothing, so 5.85 pW.
# Twice the sum, the other sign or the supplies alone would give 11.7, -5.85 or 5.4 pW.
test leakage-dcpower-1 {the check's own -V I over supplies and inputs, against a hand calculation} -body {
    set values {d0_i_vgnd 2.5e-12 d0_i_vnb 0.5e-12 d0_i_vpb -2e-12 d0_i_vpwr -1e-12 d0_i_clk -0.25e-12 d0_i_d 4e-12 d0_i_reset_b 0}
    format %.4g [::yowl::verify::dc_power $values d0 [context] $flop {CLK 1 D 0 RESET_B 1 Q 1}]
} -result 5.85e-12

test leakage-dcpower-2 {a missing or garbled current fails the check} -body {
    set values {d0_i_vgnd 2.5e-12 d0_i_vnb 0.5e-12 d0_i_vpb -2e-12 d0_i_vpwr -1e-12 d0_i_clk -0.25e-12 d0_i_d 4e-12 d0_i_reset_b 0}
    set levels {CLK 1 D 0 RESET_B 1 Q 1}
    set missing [catch {::yowl::verify::dc_power [dict remove $values d0_i_clk] d0 [context] $flop $levels} one]
    set garbled [catch {::yowl::verify::dc_power [dict replace $values d0_i_vpb 1.2.3] d0 [context] $flop $levels} two]
    list $missing $one $garbled $two
} -result {1 {d0: the .op gives no current of VCLK} 1 {d0: the .op gives no current of VVPB}}

proc dc_voltages {internal} {
    return [dict create d0_v_q 1.8 d0_v_a_1108_47 $internal d0_v_a_1283_21 0.0 d0_v_a_761_289 1.8 d0_v_a_543_47 0.0]
}

test leakage-dcnodes-1 {a storage node just inside and just past 10 % of its rail, and one not printed} -body {
    set levels {CLK 1 D 1 RESET_B 1 Q 1}
    list [catch {::yowl::verify::dc_nodes [dc_voltages 1.621] d0 $flop $levels 1.8}] \
        [catch {::yowl::verify::dc_nodes [dc_voltages 1.619] d0 $flop $levels 1.8} one] $one \
        [catch {::yowl::verify::dc_nodes [dict remove [dc_voltages 1.8] d0_v_a_543_47] d0 $flop $levels 1.8} two] $two
} -result {0 1 {a_1108_47# reads 1.619 V after a fresh .op, where the state needs it high} 1 {d0: the .op gives no voltage of a_543_47#}}

test leakage-dcdeck-1 {the check's deck holds the state's levels, storage nodesets only and gmin 1e-15} -body {
    set header {nom_voltage 1.8 nom_temperature 25 voltage_map {VPWR 1.8 VGND 0 VPB 1.8 VNB 0}}
    set context [::yowl::deck::context sky130_fd_sc_hd__dfrtp_4 $header {file models.lib section tt digest {}} \
        {.include "kit.spice"} {CLK D RESET_B VGND VNB VPB VPWR Q}]
    set state {levels {CLK 1 D 0 RESET_B 1 Q 1} when CLK&!D&RESET_B&Q}
    set deck [dict get [::yowl::verify::dc_job $context $flop $state d0 x] deck]
    list [regexp -all -line {^\.nodeset} $deck] [regexp -all -inline -line {^\.nodeset .*$} $deck] \
        [regexp -inline -line {^VCLK .*$} $deck] [regexp -inline -line {^VD .*$} $deck] \
        [regexp -inline -line {^\.option .*$} $deck] [regexp -inline -line {^let d0_i_vpwr .*$} $deck]
} -result {5 {{.nodeset v(Q)=1.800000e+00} {.nodeset v(xdut.a_1108_47#)=1.800000e+00} {.nodeset v(xdut.a_1283_21#)=0.000000e+00} {.nodeset v(xdut.a_761_289#)=1.800000e+00} {.nodeset v(xdut.a_543_47#)=0.000000e+00}} {{VCLK CLK 0 1.8}} {{VD D 0 0}} {{.option scale=1e-6 gmin=1.000000e-15}} {{let d0_i_vpwr = i(vvpwr)}}}

# The resistor cell of leakage-op-2 with D high: 8.1 nW
test leakage-dcrun-1 {the check's deck and sum against a hand calculation on a resistor cell} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set context [resistor_context]
    set description {inputs {CLK D RESET_B} outputs {Q} leakage {nodes {Q 0}}}
    set levels {CLK 1 D 1 RESET_B 1 Q 0}
    set job [::yowl::verify::dc_job $context $description [dict create levels $levels when x] d0 "resistor cell"]
    set values [lindex [::yowl::spice::run_all [list $job]] 0]
    ::yowl::verify::dc_nodes $values d0 $description $levels 1.8
    format %.4g [expr {1e9 * [::yowl::verify::dc_power $values d0 $context $description $levels]}]
} -result 8.1

# One state of dfrtp_4 on the kit's netlist. The supplies feed the cell, so their currents read
# negative, and the leakage lies in the 17 to 29 pW that the characterisation gives its states.
test leakage-dcrun-2 {a fresh .op of dfrtp_4 CLK&D&RESET_B&Q on the kit netlist} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set paths [::yowl::kit::paths]
    set context [::yowl::deck::context sky130_fd_sc_hd__dfrtp_4 [::yowl::kit::load_header] [kit_models] \
        ".include \"[dict get $paths spice]\"" [dict get [::yowl::kit::load_cell sky130_fd_sc_hd__dfrtp_4] pins]]
    set levels {CLK 1 D 1 RESET_B 1 Q 1}
    set job [::yowl::verify::dc_job $context $flop [dict create levels $levels when CLK&D&RESET_B&Q] d0 "kit cell"]
    set values [lindex [::yowl::spice::run_all [list $job]] 0]
    ::yowl::verify::dc_nodes $values d0 $flop $levels 1.8
    set power [::yowl::verify::dc_power $values d0 $context $flop $levels]
    list [expr {[dict get $values d0_i_vpwr] < 0}] [expr {$power > 10e-12 && $power < 40e-12}]
} -result {1 1}

test leakage-nodes-1 {the internal nodes of the cell's own subcircuit, from its transistor lines only} -body {
    set netlist ".subckt cell A Y VGND VNB VPB VPWR\nX0 n1 A VGND VNB nfet w=1\nX1 Y n1 VPWR VPB pfet w=1\nRY Y VGND 1e6\n.ends\n.subckt other a b\nR1 a m 1\n.ends"
    ::yowl::leakage::internal_nodes $netlist
} -result {n1}

test leakage-nodes-2 {an element line of the cell that reaches an internal node fails, since no snapshot would restore it} -body {
    ::yowl::leakage::internal_nodes ".subckt cell A Y VGND VNB VPB VPWR\nX0 n1 A VGND VNB nfet w=1\nC1 n2 VGND 1f\n.ends"
} -returnCodes error -result {netlist line 'C1 n2 VGND 1f' is not a transistor line and reaches an internal node}

file delete -force $::yowl::build
cleanupTests
