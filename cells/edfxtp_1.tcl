# sky130_fd_sc_hd__edfxtp_1: rising-edge flop with data enable
cell sky130_fd_sc_hd__edfxtp_1
inputs {CLK D DE}
outputs {Q}
clocks {CLK}
functions {Q IQ}
storage {kind ff names {IQ IQ_N} clocked_on CLK next_state (D&DE)|(IQ&!DE)}

arcs {
    CLK-Q {
        pin Q related_pin CLK timing_type rising_edge timing_sense non_unate
        when DE sdf_cond DE
        init {CLK 0 D 0 DE 1}
        phases {
            {CLK 1} {CLK 0} {D 1}
            {CLK 1 measure {Q rise}} {CLK 0} {D 0}
            {CLK 1 measure {Q fall}}
        }
    }
}

# Leakage states: Q is written by a clock edge with D at its value, CLK moves to its level next
# and the other inputs after it. The master follows the enable mux while CLK is low.
leakage {
    state Q
    write {init {CLK 0 D @Q DE 1} phases {{CLK 1}}}
    order {CLK}
    unreachable 0
    nodes {
        Q          Q
        a_791_264# Q
        a_1591_413# !Q
        a_1150_159# (CLK&Q)|(!CLK&((D&DE)|(Q&!DE)))
        a_986_413# !((CLK&Q)|(!CLK&((D&DE)|(Q&!DE))))
    }
}

# Each case is one bisected table: a precondition, then the related edge and the constrained
# edge, and the outcome the output must show. D hold starts from both earlier Q levels; DE
# matters only while D differs from Q, so its cases hold D at either level against the other Q.
constraints {
    D-setup {
        pin D related_pin CLK timing_type setup_rising when DE sdf_cond DE
        rise_constraint {
            {init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q rise}}
        }
        fall_constraint {
            {init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q fall}}
        }
    }
    D-hold {
        pin D related_pin CLK timing_type hold_rising when DE sdf_cond DE
        rise_constraint {
            {init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q low}}
            {init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {D 1} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q high}}
            {init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {D 0} outcome {Q rise}}
        }
    }
    DE-setup {
        pin DE related_pin CLK timing_type setup_rising when 1 sdf_cond {}
        rise_constraint {
            {state D init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0} {DE 0} {D 1}} related {CLK 1} constrained {DE 1} outcome {Q rise}}
            {state !D init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0} {DE 0} {D 0}} related {CLK 1} constrained {DE 1} outcome {Q fall}}
        }
        fall_constraint {
            {state D init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {DE 0} outcome {Q low}}
            {state !D init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {DE 0} outcome {Q high}}
        }
    }
    DE-hold {
        pin DE related_pin CLK timing_type hold_rising when 1 sdf_cond {}
        rise_constraint {
            {state D init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0} {DE 0} {D 1}} related {CLK 1} constrained {DE 1} outcome {Q low}}
            {state !D init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0} {DE 0} {D 0}} related {CLK 1} constrained {DE 1} outcome {Q high}}
        }
        fall_constraint {
            {state D init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {DE 0} outcome {Q rise}}
            {state !D init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {DE 0} outcome {Q fall}}
        }
    }
    CLK-pulse {
        pin CLK related_pin CLK timing_type min_pulse_width when DE sdf_cond DE
        rise_constraint {
            {init {CLK 0 D 0 DE 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {CLK 0} outcome {Q rise}}
            {init {CLK 0 D 1 DE 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {CLK 0} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 1 D 0 DE 1} phases {{CLK 0} {CLK 1} {D 1}} related {CLK 0} constrained {CLK 1} outcome {Q rise} carrier constrained}
            {init {CLK 1 D 1 DE 1} phases {{CLK 0} {CLK 1} {D 0}} related {CLK 0} constrained {CLK 1} outcome {Q fall} carrier constrained}
        }
    }
}
