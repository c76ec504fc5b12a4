# sky130_fd_sc_hd__dfxbp_1: rising-edge flop with both outputs
cell sky130_fd_sc_hd__dfxbp_1
inputs {CLK D}
outputs {Q Q_N}
clocks {CLK}
functions {Q IQ Q_N IQ_N}
storage {kind ff names {IQ IQ_N} clocked_on CLK next_state D}

# The flop has no side input, so both arcs hold when 1. Q_N is one inverter past Q's driver, so
# CLK to Q_N is its own timing group, measured with the load on Q_N and Q unloaded. Its edges
# are the opposite of Q's: the clock edge that stores 1 makes Q rise and Q_N fall. Both runs
# draw the whole clock event from the supplies, and a reader adds the two outputs' internal
# power, so Q carries the event and Q_N only its energy above its lightest load.
arcs {
    CLK-Q {
        pin Q related_pin CLK timing_type rising_edge timing_sense non_unate
        when 1 sdf_cond {}
        init {CLK 0 D 0}
        phases {
            {CLK 1} {CLK 0} {D 1}
            {CLK 1 measure {Q rise}} {CLK 0} {D 0}
            {CLK 1 measure {Q fall}}
        }
    }
    CLK-Q_N {
        pin Q_N related_pin CLK timing_type rising_edge timing_sense non_unate
        when 1 sdf_cond {} shares_event CLK-Q
        init {CLK 0 D 0}
        phases {
            {CLK 1} {CLK 0} {D 1}
            {CLK 1 measure {Q_N fall}} {CLK 0} {D 0}
            {CLK 1 measure {Q_N rise}}
        }
    }
}

# Leakage states: Q is written by a clock edge with D at its value, CLK moves to its level next
# and D after it. a_27_47# is the inverted clock and a_193_47# the clock again; the master
# latch passes a_381_47# (!D) to a_466_413# while CLK is low, a_634_159# is its inverse, and the
# slave passes a_634_159# to a_891_413# (Q's level) while CLK is high. a_1059_315# drives Q,
# and a_1490_369# drives Q_N.
leakage {
    state Q
    write {init {CLK 0 D @Q} phases {{CLK 1}}}
    order {CLK}
    unreachable 0
    nodes {
        Q          Q
        Q_N        !Q
        a_891_413# Q
        a_1059_315# !Q
        a_1490_369# Q
        a_634_159# (CLK&Q)|(!CLK&D)
        a_466_413# !((CLK&Q)|(!CLK&D))
        a_381_47#  !D
    }
}

# Each case is one bisected table: a precondition, then the related edge and the constrained
# edge, and the outcome Q must show. Hold starts from both earlier Q levels, as in dfrtp_4.
constraints {
    D-setup {
        pin D related_pin CLK timing_type setup_rising when 1 sdf_cond {}
        rise_constraint {
            {init {CLK 0 D 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q rise}}
        }
        fall_constraint {
            {init {CLK 0 D 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q fall}}
        }
    }
    D-hold {
        pin D related_pin CLK timing_type hold_rising when 1 sdf_cond {}
        rise_constraint {
            {init {CLK 0 D 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q low}}
            {init {CLK 0 D 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {D 1} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 0 D 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q high}}
            {init {CLK 0 D 0} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {D 0} outcome {Q rise}}
        }
    }
    CLK-pulse {
        pin CLK related_pin CLK timing_type min_pulse_width when 1 sdf_cond {}
        rise_constraint {
            {init {CLK 0 D 0} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {CLK 0} outcome {Q rise}}
            {init {CLK 0 D 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {CLK 0} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 1 D 0} phases {{CLK 0} {CLK 1} {D 1}} related {CLK 0} constrained {CLK 1} outcome {Q rise} carrier constrained}
            {init {CLK 1 D 1} phases {{CLK 0} {CLK 1} {D 0}} related {CLK 0} constrained {CLK 1} outcome {Q fall} carrier constrained}
        }
    }
}
