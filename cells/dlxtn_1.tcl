# sky130_fd_sc_hd__dlxtn_1: latch, transparent while GATE_N is low
cell sky130_fd_sc_hd__dlxtn_1
inputs {D GATE_N}
outputs {Q}
clocks {GATE_N}
functions {Q IQ}
storage {kind latch names {IQ IQ_N} enable !GATE_N data_in D}

# GATE_N to Q: the latch stores Q, D moves while it is closed, and GATE_N falling opens it.
# D to Q: the latch held open, Q follows D.
arcs {
    GATE_N-Q {
        pin Q related_pin GATE_N timing_type falling_edge timing_sense non_unate
        when 1 sdf_cond {}
        init {D 0 GATE_N 1}
        phases {
            {GATE_N 0} {GATE_N 1} {D 1}
            {GATE_N 0 measure {Q rise}} {GATE_N 1} {D 0}
            {GATE_N 0 measure {Q fall}}
        }
    }
    D-Q {
        pin Q related_pin D timing_type combinational timing_sense positive_unate
        when !GATE_N sdf_cond !GATE_N
        init {D 0 GATE_N 0}
        phases {
            {D 1 measure {Q rise}}
            {D 0 measure {Q fall}}
        }
    }
}

# Leakage states: Q is written through the open latch with D at its value, GATE_N closes it,
# moves to its level, and D moves after it. While the latch is open Q equals D, so a state
# with GATE_N low and D unlike Q cannot exist (R7). a_299_47# is D's input inverter, which follows D
# in every state, so D's edges with the latch closed count for its input power.
leakage {
    state Q
    write {init {D @Q GATE_N 0} phases {{GATE_N 1}}}
    order {GATE_N}
    unreachable !GATE_N&(D^Q)
    nodes {
        Q          Q
        a_560_47#  Q
        a_715_21#  !Q
        a_299_47#  !D
    }
}

# Each case is one bisected table: a precondition, then the related edge and the constrained
# edge, and the outcome the output must show. The latch closes on GATE_N rising. A setup probe
# passes when Q follows D with a D to Q delay at most 10 % over its relaxed value and still
# holds the new value at the end of the window, a settle time after GATE_N closed (R10). A hold
# probe passes when Q stays within 10 % of its rail. While the latch is open Q equals D, so
# each hold table has one earlier Q level. The pulse is GATE_N low: the latch opens, Q follows
# D with a GATE_N to Q delay at most 10 % over its relaxed value and keeps it after closing.
# The off tristate inverters leave stack nodes floating at a level set by the history, so every
# setup and hold table starts from two written states and keeps the larger value (W1): the latch
# closed and reopened with D held, as in a running design, and D moved through the open latch.
constraints {
    D-setup {
        pin D related_pin GATE_N timing_type setup_rising when 1 sdf_cond {}
        rise_constraint {
            {init {D 0 GATE_N 0} phases {{GATE_N 1} {GATE_N 0}} related {GATE_N 1} constrained {D 1} outcome {Q rise} carrier constrained}
            {init {D 1 GATE_N 0} phases {{D 0}} related {GATE_N 1} constrained {D 1} outcome {Q rise} carrier constrained}
        }
        fall_constraint {
            {init {D 1 GATE_N 0} phases {{GATE_N 1} {GATE_N 0}} related {GATE_N 1} constrained {D 0} outcome {Q fall} carrier constrained}
            {init {D 0 GATE_N 0} phases {{D 1}} related {GATE_N 1} constrained {D 0} outcome {Q fall} carrier constrained}
        }
    }
    D-hold {
        pin D related_pin GATE_N timing_type hold_rising when 1 sdf_cond {}
        rise_constraint {
            {init {D 0 GATE_N 0} phases {{GATE_N 1} {GATE_N 0}} related {GATE_N 1} constrained {D 1} outcome {Q low}}
            {init {D 1 GATE_N 0} phases {{D 0}} related {GATE_N 1} constrained {D 1} outcome {Q low}}
        }
        fall_constraint {
            {init {D 1 GATE_N 0} phases {{GATE_N 1} {GATE_N 0}} related {GATE_N 1} constrained {D 0} outcome {Q high}}
            {init {D 0 GATE_N 0} phases {{D 1}} related {GATE_N 1} constrained {D 0} outcome {Q high}}
        }
    }
    GATE_N-pulse {
        pin GATE_N related_pin GATE_N timing_type min_pulse_width when 1 sdf_cond {}
        fall_constraint {
            {init {D 0 GATE_N 1} phases {{GATE_N 0} {GATE_N 1} {D 1}} related {GATE_N 0} constrained {GATE_N 1} outcome {Q rise}}
            {init {D 1 GATE_N 1} phases {{GATE_N 0} {GATE_N 1} {D 0}} related {GATE_N 0} constrained {GATE_N 1} outcome {Q fall}}
        }
    }
}
