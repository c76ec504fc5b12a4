package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require yowl

# ok, or the message of the check under the label the cell's own file would carry
proc verdict {description short} {
    if {[catch {::yowl::cells::check $description cells/$short.tcl} message options]} {
        return [expr {[dict get $options -errorcode] eq "YOWL" ? $message : "not a YOWL error: $message"}]
    }
    return ok
}

# DESCRIPTION with the key path ARGS set, the last of ARGS being the value
proc with {description args} {
    dict set description {*}$args
    return $description
}

# DESCRIPTION with one key of case NUMBER of a constraint table set to VALUE
proc with_case {description name kind number key value} {
    set cases [dict get $description constraints $name $kind]
    set case [lindex $cases $number]
    dict set case $key $value
    lset cases $number $case
    dict set description constraints $name $kind $cases
    return $description
}

# DESCRIPTION with phase NUMBER of an arc replaced
proc with_phase {description arc number phase} {
    set phases [dict get $description arcs $arc phases]
    lset phases $number $phase
    dict set description arcs $arc phases $phases
    return $description
}

set flop [::yowl::cells::load sky130_fd_sc_hd__dfrtp_4]
set latch [::yowl::cells::load sky130_fd_sc_hd__dlxtn_1]
set gate [::yowl::cells::load sky130_fd_sc_hd__dlclkp_2]

# Descriptions of the build

test cells-load-1 {every description under cells/ loads and checks} -body {
    lsort -unique [lmap path [glob -directory [file join $root cells] *.tcl] {
        set cell sky130_fd_sc_hd__[file rootname [file tail $path]]
        expr {[dict get [::yowl::cells::load $cell] cell] eq $cell}
    }]
} -result 1

# Unknown keys

test cells-keys-1 {an extra settle key in leakage is refused} -body {
    verdict [with $latch leakage settle 2e-9] dlxtn_1
} -result {cells/dlxtn_1.tcl: leakage has an unknown key 'settle'}

test cells-keys-2 {a phase key that is neither an input nor measure is refused, in an arc and in a case} -body {
    list [verdict [with_phase $latch GATE_N-Q 0 {GATE_N 0 E 1}] dlxtn_1] \
        [verdict [with_case $latch D-setup rise_constraint 0 phases {{GATE_N 1} {GATE_N 0 Q 1}}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: arc GATE_N-Q: phase 0 has an unknown key 'E'} {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 0: phase 1 has an unknown key 'Q'}}

test cells-keys-3 {a constraint precondition measures nothing, so measure is an unknown key there} -body {
    verdict [with_case $latch D-setup rise_constraint 0 phases {{GATE_N 1 measure {Q rise}} {GATE_N 0}}] dlxtn_1
} -result {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 0: phase 0 has an unknown key 'measure'}

test cells-keys-4 {an unknown key in a constraint case is refused} -body {
    verdict [with_case $latch D-hold fall_constraint 1 states D] dlxtn_1
} -result {cells/dlxtn_1.tcl: constraint D-hold fall_constraint case 1 has an unknown key 'states'}

test cells-keys-5 {an unknown key in the leakage write is refused} -body {
    verdict [with $flop leakage write settle 2e-9] dfrtp_4
} -result {cells/dfrtp_4.tcl: leakage: write has an unknown key 'settle'}

test cells-keys-6 {storage takes only its kind's keys} -body {
    set ff [dict get $flop storage]
    list [verdict [with $flop storage [dict replace $ff enable CLK]] dfrtp_4] \
        [verdict [with $flop storage [dict replace $ff kind flop]] dfrtp_4] \
        [verdict [with $flop storage [dict remove $ff next_state]] dfrtp_4] \
        [verdict [with $latch storage [dict replace [dict get $latch storage] clocked_on GATE_N]] dlxtn_1]
} -result {{cells/dfrtp_4.tcl: storage has an unknown key 'enable'} {cells/dfrtp_4.tcl: storage: kind 'flop' is not ff or latch} {cells/dfrtp_4.tcl: storage has no 'next_state'} {cells/dlxtn_1.tcl: storage has an unknown key 'clocked_on'}}

test cells-keys-7 {cell_attributes and pin_attributes take known attributes of the cell's own pins} -body {
    list [verdict [with $gate cell_attributes clock_gating_cell latch_posedge] dlclkp_2] \
        [verdict [with $gate pin_attributes ENABLE {clock_gate_enable_pin true}] dlclkp_2] \
        [verdict [with $gate pin_attributes GATE {clock_gate_enable true}] dlclkp_2] \
        [verdict [with $gate pin_attributes GATE {clock_gate_enable_pin yes}] dlclkp_2]
} -result {{cells/dlclkp_2.tcl: cell_attributes has an unknown key 'clock_gating_cell'} {cells/dlclkp_2.tcl: pin_attributes: 'ENABLE' is not a pin of the cell} {cells/dlclkp_2.tcl: pin_attributes: GATE has an unknown key 'clock_gate_enable'} {cells/dlclkp_2.tcl: pin_attributes: GATE: clock_gate_enable_pin 'yes' is not true or false}}

test cells-keys-8 {functions give exactly the outputs} -body {
    list [verdict [with $latch functions {Q IQ QN IQ_N}] dlxtn_1] [verdict [with $latch functions {}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: functions has an unknown key 'QN'} {cells/dlxtn_1.tcl: functions has no 'Q'}}

# Levels

test cells-level-1 {a level 0.5 is refused where 0 and 1 pass} -body {
    set result {}
    foreach level {0 1 0.5 1.0} {
        lappend result [verdict [with_case $latch D-setup rise_constraint 0 phases [list {GATE_N 1} [list GATE_N $level]]] dlxtn_1]
    }
    set result
} -result {ok ok {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 0: phase 1: level '0.5' of GATE_N is not 0, 1 or @PIN} {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 0: phase 1: level '1.0' of GATE_N is not 0, 1 or @PIN}}

test cells-level-2 {a level l is refused in init, in a phase, in the leakage write and in an edge} -body {
    list [verdict [with $latch arcs D-Q init {D l GATE_N 0}] dlxtn_1] \
        [verdict [with_phase $latch D-Q 0 {D l measure {Q rise}}] dlxtn_1] \
        [verdict [with $latch leakage write phases {{GATE_N l}}] dlxtn_1] \
        [verdict [with_case $latch D-setup rise_constraint 0 related {GATE_N l}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: arc D-Q: init: level 'l' of D is not 0, 1 or @PIN} {cells/dlxtn_1.tcl: arc D-Q: phase 0: level 'l' of D is not 0, 1 or @PIN} {cells/dlxtn_1.tcl: leakage: write: phase 0: level 'l' of GATE_N is not 0, 1 or @PIN} {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 0: related edge 'GATE_N l' is not an input and a level 0 or 1}}

test cells-level-3 {@PIN names a free input in an arc phase and the state in the leakage write} -body {
    list [verdict $gate dlclkp_2] \
        [verdict [with_phase $gate CLK-GCLK-fall 1 {GATE @CLK}] dlclkp_2] \
        [verdict [with $gate arcs CLK-GCLK-fall init {CLK 0 GATE @GATE}] dlclkp_2] \
        [verdict [with $gate leakage write init {CLK 0 GATE @GATE}] dlclkp_2] \
        [verdict [with $gate leakage write phases {{CLK 1} {GATE @}}] dlclkp_2]
} -result {ok {cells/dlclkp_2.tcl: arc CLK-GCLK-fall: phase 1: level '@CLK' of GATE names CLK, which is not a free input of the arc} {cells/dlclkp_2.tcl: arc CLK-GCLK-fall: init: level '@GATE' of GATE is not 0 or 1 (an arc starts from fixed levels)} {cells/dlclkp_2.tcl: leakage: write: init: level '@GATE' of GATE names GATE, which is not the leakage state GCLK} {cells/dlclkp_2.tcl: leakage: write: phase 1: level '@' of GATE is not 0, 1 or @PIN}}

test cells-level-4 {a constraint case refuses @PIN, in init and in its phases} -body {
    list [verdict [with_case $latch D-hold rise_constraint 1 init {D @Q GATE_N 0}] dlxtn_1] \
        [verdict [with_case $latch D-hold rise_constraint 1 phases {{D @Q}}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: constraint D-hold rise_constraint case 1: init: level '@Q' of D is not 0 or 1 (a constraint case names no stored value)} {cells/dlxtn_1.tcl: constraint D-hold rise_constraint case 1: phase 0: level '@Q' of D is not 0 or 1 (a constraint case names no stored value)}}

test cells-level-5 {init starts every input and no other pin} -body {
    list [verdict [with $latch arcs D-Q init {D 0}] dlxtn_1] \
        [verdict [with_case $latch D-setup fall_constraint 0 init {D 1 GATE_N 0 Q 0}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: arc D-Q: init does not start input GATE_N} {cells/dlxtn_1.tcl: constraint D-setup fall_constraint case 0: init has an unknown key 'Q'}}

# Expressions

test cells-names-1 {a when naming a pin the cell lacks is refused, and one that does not parse} -body {
    list [verdict [with $flop arcs CLK-Q when RESET_B&SET_B] dfrtp_4] \
        [verdict [with $flop constraints D-setup when RESET_B&] dfrtp_4] \
        [verdict [with $flop arcs CLK-Q when RESET_B&!D] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: arc CLK-Q: when 'RESET_B&SET_B' names SET_B, which is not a pin of the cell} {cells/dfrtp_4.tcl: constraint D-setup: when 'RESET_B&' does not parse} ok}

test cells-names-2 {sdf_cond, a case state and free name the cell's pins} -body {
    list [verdict [with $flop arcs CLK-Q sdf_cond {RESET_B && SET_B}] dfrtp_4] \
        [verdict [with $flop arcs CLK-Q sdf_cond {RESET_B && D}] dfrtp_4] \
        [verdict [with_case $flop RESET_B-pulse fall_constraint 0 state !CLOCK] dfrtp_4] \
        [verdict [with $flop arcs RESET_B-Q free {CLK Q}] dfrtp_4] \
        [verdict [with $flop arcs RESET_B-Q free {CLK RESET_B}] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: arc CLK-Q: sdf_cond 'RESET_B & SET_B' names SET_B, which is not a pin of the cell} ok {cells/dfrtp_4.tcl: constraint RESET_B-pulse fall_constraint case 0: state '!CLOCK' names CLOCK, which is not a pin of the cell} {cells/dfrtp_4.tcl: arc RESET_B-Q: free input 'Q' is not an input other than RESET_B, given once} {cells/dfrtp_4.tcl: arc RESET_B-Q: free input 'RESET_B' is not an input other than RESET_B, given once}}

test cells-names-3 {leakage expressions name the inputs and the state, nothing else} -body {
    list [verdict [with $flop leakage unreachable !RESET_B&IQ] dfrtp_4] \
        [verdict [with $flop leakage nodes a_1283_21# !QN] dfrtp_4] \
        [verdict [with $flop leakage state IQ] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: leakage: unreachable '!RESET_B&IQ' names IQ, which is not an input or the leakage state Q} {cells/dfrtp_4.tcl: leakage: nodes: a_1283_21# '!QN' names QN, which is not an input or the leakage state Q} {cells/dfrtp_4.tcl: leakage: state 'IQ' is not an output}}

test cells-names-4 {the storage controls name inputs; next_state and functions may name the state variables} -body {
    set edge [::yowl::cells::load sky130_fd_sc_hd__edfxtp_1]
    list [verdict $edge edfxtp_1] \
        [verdict [with $flop storage clear !RESET_B&IQ] dfrtp_4] \
        [verdict [with $flop functions Q IQB] dfrtp_4]
} -result {ok {cells/dfrtp_4.tcl: storage: clear '!RESET_B&IQ' names IQ, which is not an input} {cells/dfrtp_4.tcl: functions: Q 'IQB' names IQB, which is not an input or a state variable}}

# Measures

test cells-measure-1 {a measure direction rsie is refused, and a measure of an input} -body {
    list [verdict [with_phase $flop CLK-Q 3 {CLK 1 measure {Q rsie}}] dfrtp_4] \
        [verdict [with_phase $flop CLK-Q 3 {CLK 1 measure {D rise}}] dfrtp_4] \
        [verdict [with_phase $flop CLK-Q 3 {CLK 1 measure Q}] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: arc CLK-Q: phase 3: measure direction 'rsie' is not rise or fall} {cells/dfrtp_4.tcl: arc CLK-Q: phase 3: measure 'D rise' is not an output and a direction} {cells/dfrtp_4.tcl: arc CLK-Q: phase 3: measure 'Q' is not an output and a direction}}

test cells-measure-2 {a measured phase must move the related pin} -body {
    verdict [with_phase $flop CLK-Q 3 {D 0 measure {Q rise}}] dfrtp_4
} -result {cells/dfrtp_4.tcl: arc CLK-Q: phase 3 measures 'Q rise' but does not move CLK}

# Preconditions write the stored state

test cells-write-1 {a flop case with phases {} is refused and the same case with a clock edge accepted} -body {
    list [verdict [with_case $flop D-setup rise_constraint 0 phases {}] dfrtp_4] \
        [verdict [with_case $flop D-setup rise_constraint 0 phases {{CLK 1}}] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: constraint D-setup rise_constraint case 0: the precondition writes no stored state (no storing clock edge, clear or preset in its phases)} ok}

test cells-write-2 {a falling clock edge or one while the clear is held stores nothing; an asserting clear writes} -body {
    list [verdict [with_case [with_case $flop D-setup rise_constraint 0 init {CLK 1 D 0 RESET_B 1}] \
            D-setup rise_constraint 0 phases {{CLK 0}}] dfrtp_4] \
        [verdict [with_case [with_case $flop D-setup rise_constraint 0 init {CLK 0 D 0 RESET_B 0}] \
            D-setup rise_constraint 0 phases {{CLK 1}}] dfrtp_4] \
        [verdict [with_case [with_case $flop D-setup rise_constraint 0 init {CLK 0 D 0 RESET_B 0}] \
            D-setup rise_constraint 0 phases {{RESET_B 1} {CLK 1}}] dfrtp_4] \
        [verdict [with_case $flop D-setup rise_constraint 0 phases {{RESET_B 0} {RESET_B 1}}] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: constraint D-setup rise_constraint case 0: the precondition writes no stored state (no storing clock edge, clear or preset in its phases)} {cells/dfrtp_4.tcl: constraint D-setup rise_constraint case 0: the precondition writes no stored state (no storing clock edge, clear or preset in its phases)} ok ok}

test cells-write-3 {a latch case writes by an enable edge or a data move while open, not by a data move while closed} -body {
    set case {D-setup rise_constraint 1}
    list [verdict [with_case $latch {*}$case phases {{GATE_N 1}}] dlxtn_1] \
        [verdict $latch dlxtn_1] \
        [verdict [with_case $latch {*}$case phases {}] dlxtn_1] \
        [verdict [with_case [with_case $latch {*}$case init {D 1 GATE_N 1}] {*}$case phases {{D 0}}] dlxtn_1] \
        [verdict [with_case [with_case $latch {*}$case init {D 1 GATE_N 1}] {*}$case phases {{GATE_N 0}}] dlxtn_1]
} -result {ok ok {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 1: the precondition writes no stored state (no enable edge, data move through the open latch, clear or preset in its phases)} {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 1: the precondition writes no stored state (no enable edge, data move through the open latch, clear or preset in its phases)} ok}

test cells-write-4 {the leakage write stores each value of the state} -body {
    list [verdict [with $latch leakage write phases {}] dlxtn_1] \
        [verdict [with $flop leakage write phases {{CLK 1} {CLK 0}}] dfrtp_4] \
        [verdict [with $flop leakage write phases {{D 1}}] dfrtp_4]
} -result {{cells/dlxtn_1.tcl: leakage: write with Q at 0 writes no stored state (no enable edge, data move through the open latch, clear or preset in its phases)} ok {cells/dfrtp_4.tcl: leakage: write with Q at 0 writes no stored state (no storing clock edge, clear or preset in its phases)}}

# Other keys of arcs, constraints, storage and leakage

test cells-arc-1 {an arc runs from an input to an output with a delay timing type and a unateness} -body {
    list [verdict [with $latch arcs D-Q pin D] dlxtn_1] \
        [verdict [with $latch arcs D-Q related_pin Q] dlxtn_1] \
        [verdict [with $latch arcs D-Q timing_type setup_rising] dlxtn_1] \
        [verdict [with $latch arcs D-Q timing_sense unate] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: arc D-Q: pin 'D' is not an output} {cells/dlxtn_1.tcl: arc D-Q: related_pin 'Q' is not an input} {cells/dlxtn_1.tcl: arc D-Q: 'setup_rising positive_unate' is not a delay timing type and a unateness} {cells/dlxtn_1.tcl: arc D-Q: 'combinational unate' is not a delay timing type and a unateness}}

test cells-arc-2 {shares_event names another arc of the same related pin and timing type that shares none} -body {
    set both [::yowl::cells::load sky130_fd_sc_hd__dfxbp_1]
    list [verdict $both dfxbp_1] \
        [verdict [with $both arcs CLK-Q_N shares_event CLK-Q_N] dfxbp_1] \
        [verdict [with $both arcs CLK-Q_N shares_event CLK-QN] dfxbp_1] \
        [verdict [with $both arcs CLK-Q shares_event CLK-Q_N] dfxbp_1] \
        [verdict [with [with $both arcs CLK-Q_N shares_event CLK-Q] arcs CLK-Q timing_type falling_edge] dfxbp_1]
} -result {ok {cells/dfxbp_1.tcl: arc CLK-Q_N: shares_event 'CLK-Q_N' is not another arc of the same related pin and timing type that carries its own event} {cells/dfxbp_1.tcl: arc CLK-Q_N: shares_event 'CLK-QN' is not another arc of the same related pin and timing type that carries its own event} {cells/dfxbp_1.tcl: arc CLK-Q: shares_event 'CLK-Q_N' is not another arc of the same related pin and timing type that carries its own event} {cells/dfxbp_1.tcl: arc CLK-Q_N: shares_event 'CLK-Q' is not another arc of the same related pin and timing type that carries its own event}}

test cells-constraint-1 {a constraint has a constraint timing type, cases under each table it gives and a known carrier} -body {
    list [verdict [with $latch constraints D-hold timing_type rising_edge] dlxtn_1] \
        [verdict [with $latch constraints D-hold rise_constraint {}] dlxtn_1] \
        [verdict [with $latch constraints D-hold [dict remove [dict get $latch constraints D-hold] rise_constraint fall_constraint]] dlxtn_1] \
        [verdict [with_case $latch D-setup rise_constraint 0 carrier probe] dlxtn_1] \
        [verdict [with_case $latch D-setup rise_constraint 0 outcome {Q up}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: constraint D-hold: timing_type rising_edge is not a constraint} {cells/dlxtn_1.tcl: constraint D-hold has no case under rise_constraint} {cells/dlxtn_1.tcl: constraint D-hold has neither rise_constraint nor fall_constraint} {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 0: carrier 'probe' is neither related nor constrained} {cells/dlxtn_1.tcl: constraint D-setup rise_constraint case 0: outcome 'Q up' is not an output and rise, fall, low or high}}

test cells-storage-1 {storage names two state variables apart from the pins} -body {
    list [verdict [with $flop storage names {IQ}] dfrtp_4] \
        [verdict [with $flop storage names {IQ IQ}] dfrtp_4] \
        [verdict [with $flop storage names {Q IQ_N}] dfrtp_4] \
        [verdict [with $flop storage names {IQ IQ-N}] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: storage: names 'IQ' are not two state variables} {cells/dfrtp_4.tcl: storage: names 'IQ IQ' are not two state variables} {cells/dfrtp_4.tcl: storage: state variable 'Q' is not a name apart from the pins} {cells/dfrtp_4.tcl: storage: state variable 'IQ-N' is not a name apart from the pins}}

test cells-storage-2 {a preset is asserted as a clear is} -body {
    set storage [dict remove [dict get $flop storage] clear]
    set preset [with [with $flop storage [dict replace $storage preset !RESET_B]] leakage unreachable {!RESET_B&!Q}]
    list [verdict [with_case $preset D-setup rise_constraint 0 phases {{RESET_B 0} {RESET_B 1}}] dfrtp_4] \
        [verdict [with_case [with_case $preset D-setup rise_constraint 0 init {CLK 0 D 0 RESET_B 0}] \
            D-setup rise_constraint 0 phases {{CLK 1}}] dfrtp_4]
} -result {ok {cells/dfrtp_4.tcl: constraint D-setup rise_constraint case 0: the precondition writes no stored state (no storing clock edge, clear or preset in its phases)}}

test cells-leakage-1 {the leakage write starts every input, order names inputs once, and nodes are given} -body {
    list [verdict [with $flop leakage write init {CLK 0 D @Q}] dfrtp_4] \
        [verdict [with $flop leakage order {CLK CLK}] dfrtp_4] \
        [verdict [with $flop leakage order {Q}] dfrtp_4] \
        [verdict [with $flop leakage nodes {}] dfrtp_4] \
        [verdict [with $flop leakage write phases {{CLK 1 measure {Q rise}}}] dfrtp_4]
} -result {{cells/dfrtp_4.tcl: leakage: write: init does not start input RESET_B} {cells/dfrtp_4.tcl: leakage: order names 'CLK', which is not an input given once} {cells/dfrtp_4.tcl: leakage: order names 'Q', which is not an input given once} {cells/dfrtp_4.tcl: leakage: nodes is empty} {cells/dfrtp_4.tcl: leakage: write: phase 0 has an unknown key 'measure'}}

# Malformed values

test cells-shape-1 {a list where a dict is expected is refused with the section named} -body {
    list [verdict [with $latch arcs {D-Q}] dlxtn_1] \
        [verdict [with_phase $latch D-Q 0 {D 1 measure}] dlxtn_1] \
        [verdict [with $latch storage {kind latch names}] dlxtn_1] \
        [verdict [with $latch leakage nodes {Q}] dlxtn_1] \
        [verdict [with_case $latch D-hold rise_constraint 0 init {D 0 GATE_N 0 D 1}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: arcs is not a dict} {cells/dlxtn_1.tcl: arc D-Q: phase 0 is not a dict} {cells/dlxtn_1.tcl: storage is not a dict} {cells/dlxtn_1.tcl: leakage: nodes is not a dict} {cells/dlxtn_1.tcl: constraint D-hold rise_constraint case 0: init gives a key twice}}

test cells-shape-2 {an unbalanced value is refused where a list is read} -body {
    list [verdict [with $latch arcs D-Q phases {{D 1} "D}] dlxtn_1] \
        [verdict [with_case $latch D-hold rise_constraint 0 constrained {D "1}] dlxtn_1] \
        [verdict [with_case $latch D-hold rise_constraint 0 outcome {Q "low}] dlxtn_1] \
        [verdict [with $latch constraints D-hold rise_constraint {{} "}] dlxtn_1] \
        [verdict [with $latch inputs {D "GATE_N}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: arc D-Q: phases is not a list} {cells/dlxtn_1.tcl: constraint D-hold rise_constraint case 0: constrained edge 'D "1' is not an input and a level 0 or 1} {cells/dlxtn_1.tcl: constraint D-hold rise_constraint case 0: outcome 'Q "low' is not an output and rise, fall, low or high} {cells/dlxtn_1.tcl: constraint D-hold: rise_constraint is not a list} {cells/dlxtn_1.tcl: inputs is not a list}}

test cells-shape-3 {pins are given once, inputs apart from outputs, clocks among the inputs} -body {
    list [verdict [with $latch inputs {D GATE_N D}] dlxtn_1] \
        [verdict [with $latch outputs {Q D}] dlxtn_1] \
        [verdict [with $latch clocks {GATE}] dlxtn_1] \
        [verdict [with $latch outputs {}] dlxtn_1] \
        [verdict [with $latch inputs {D GATE-N}] dlxtn_1]
} -result {{cells/dlxtn_1.tcl: inputs: 'D' is not a pin name given once} {cells/dlxtn_1.tcl: outputs: D is an input} {cells/dlxtn_1.tcl: clocks: GATE is not an input} {cells/dlxtn_1.tcl: outputs is empty} {cells/dlxtn_1.tcl: inputs: 'GATE-N' is not a pin name given once}}

# Through the command line: bin/yowl prints a damaged description's error without a trace.
# The kit comes before the description in every command, so the child runs bin/yowl with
# characterise standing for a load of the cell from a scratch root.

proc command_line {text} {
    set scratch [makeDirectory cells-root-[pid]]
    file mkdir [file join $scratch cells]
    set channel [open [file join $scratch cells dlxtn_1.tcl] w]
    puts -nonewline $channel $text
    close $channel
    set script [file join $scratch child.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $::root lib]]
    puts $channel {package require yowl}
    puts $channel [list set ::yowl::root $scratch]
    puts $channel {proc ::yowl::characterise::main {cell} {::yowl::cells::load $cell}}
    puts $channel {set argv {characterise sky130_fd_sc_hd__dlxtn_1}}
    puts $channel {set argc 2}
    puts $channel [list source [file join $::root bin yowl]]
    close $channel
    set log [file join $scratch child.log]
    set status 0
    if {[catch {exec [info nameofexecutable] $script >& $log} message options]} {
        set status [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : $message}]
    }
    set output [::yowl::util::read_file $log]
    removeDirectory cells-root-[pid]
    return [list $status [regexp {while executing} $output] [string map [list $scratch ROOT] [string trim $output]]]
}

test cells-command-1 {a damaged description ends bin/yowl with the file and key, and no trace} -body {
    set text [::yowl::util::read_file [file join $root cells dlxtn_1.tcl]]
    set settle [string map {"leakage \{\n    state Q" "leakage \{\n    settle 2e-9\n    state Q"} $text]
    set garbled [string map {"\{D 1 measure \{Q rise\}\}" "\{D l measure \{Q rise\}\}"} $text]
    list [expr {$settle ne $text && $garbled ne $text}] [command_line $settle] [command_line $garbled] \
        [lindex [command_line "cell \{"] 2] [lrange [command_line $text] 0 1]
} -result {1 {1 0 {yowl characterise: ROOT/cells/dlxtn_1.tcl: leakage has an unknown key 'settle'}} {1 0 {yowl characterise: ROOT/cells/dlxtn_1.tcl: arc D-Q: phase 0: level 'l' of D is not 0, 1 or @PIN}} {yowl characterise: ROOT/cells/dlxtn_1.tcl is not a Tcl dict} {0 0}}

cleanupTests
