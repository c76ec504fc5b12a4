# sky130_fd_sc_hd__dfrtp_4: rising-edge flop with active-low asynchronous reset
cell sky130_fd_sc_hd__dfrtp_4
inputs {CLK D RESET_B}
outputs {Q}
clocks {CLK}
functions {Q IQ}
storage {kind ff names {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B}

arcs {
    CLK-Q {
        pin Q related_pin CLK timing_type rising_edge timing_sense non_unate
        when RESET_B sdf_cond RESET_B
        init {CLK 0 D 0 RESET_B 1}
        phases {
            {CLK 1} {CLK 0} {D 1}
            {CLK 1 measure {Q rise}} {CLK 0} {D 0}
            {CLK 1 measure {Q fall}}
        }
    }
    RESET_B-Q {
        pin Q related_pin RESET_B timing_type clear timing_sense positive_unate
        when 1 sdf_cond {}
        free {CLK D}
        init {CLK 0 D 1 RESET_B 1}
        phases {
            {CLK 1} {CLK 0}
            {CLK @CLK} {D @D}
            {RESET_B 0 measure {Q fall}}
        }
    }
}

# Leakage states: Q is written by a clock edge with D at its value, CLK moves to its level next
# and the other inputs after it. Each storage node's level is given as a function of the state.
leakage {
    state Q
    write {init {CLK 0 D @Q RESET_B 1} phases {{CLK 1}}}
    order {CLK}
    unreachable {!RESET_B&Q}
    nodes {
        Q          Q
        a_1108_47# Q
        a_1283_21# !Q
        a_761_289# (CLK&Q)|(!CLK&D)
        a_543_47#  !((CLK&Q)|(!CLK&D))
    }
}

# Each case is one bisected table: a precondition, then the related edge and the constrained
# edge, and the outcome the output must show. Hold starts from both earlier Q levels. Recovery
# and removal start from a clear written by its asserting edge, after a clock edge has set Q.
# Recovery also starts from a flop clocked while RESET_B is low, as in a power-on reset held
# across clock edges. That edge leaves the master elsewhere, and RESET_B must rise up to 24 ps
# earlier.
constraints {
    D-setup {
        pin D related_pin CLK timing_type setup_rising when RESET_B sdf_cond RESET_B
        rise_constraint {
            {init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q rise}}
        }
        fall_constraint {
            {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q fall}}
        }
    }
    D-hold {
        pin D related_pin CLK timing_type hold_rising when RESET_B sdf_cond RESET_B
        rise_constraint {
            {init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q low}}
            {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {D 1} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q high}}
            {init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {D 0} outcome {Q rise}}
        }
    }
    RESET_B-recovery {
        pin RESET_B related_pin CLK timing_type recovery_rising when 1 sdf_cond {}
        rise_constraint {
            {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0} {RESET_B 0}} related {CLK 1} constrained {RESET_B 1} outcome {Q rise}}
            {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0} {RESET_B 0} {CLK 1} {CLK 0}} related {CLK 1} constrained {RESET_B 1} outcome {Q rise}}
        }
    }
    RESET_B-removal {
        pin RESET_B related_pin CLK timing_type removal_rising when 1 sdf_cond {}
        rise_constraint {
            {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0} {RESET_B 0}} related {CLK 1} constrained {RESET_B 1} outcome {Q low}}
        }
    }
    CLK-pulse {
        pin CLK related_pin CLK timing_type min_pulse_width when RESET_B sdf_cond RESET_B
        rise_constraint {
            {init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {CLK 0} outcome {Q rise}}
            {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {CLK 0} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 1 D 0 RESET_B 1} phases {{CLK 0} {CLK 1} {D 1}} related {CLK 0} constrained {CLK 1} outcome {Q rise} carrier constrained}
            {init {CLK 1 D 1 RESET_B 1} phases {{CLK 0} {CLK 1} {D 0}} related {CLK 0} constrained {CLK 1} outcome {Q fall} carrier constrained}
        }
    }
    RESET_B-pulse {
        pin RESET_B related_pin RESET_B timing_type min_pulse_width when 1 sdf_cond {}
        fall_constraint {
            {state !CLK init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0}} related {RESET_B 0} constrained {RESET_B 1} outcome {Q fall}}
            {state CLK init {CLK 0 D 1 RESET_B 1} phases {{CLK 1}} related {RESET_B 0} constrained {RESET_B 1} outcome {Q fall}}
        }
    }
}
