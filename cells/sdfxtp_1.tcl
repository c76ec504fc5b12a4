# sky130_fd_sc_hd__sdfxtp_1: rising-edge scan flop; SCE low stores D, SCE high stores SCD
cell sky130_fd_sc_hd__sdfxtp_1
inputs {CLK D SCD SCE}
outputs {Q}
clocks {CLK}
functions {Q IQ}
storage {kind ff names {IQ IQ_N} clocked_on CLK next_state (D&!SCE)|(SCD&SCE)}

# CLK to Q in both modes: SCE is a free input, set before the first clock edge, and D and SCD
# move together, so the edge stores the new value whichever pin SCE selects. The modes make one
# group under when 1 holding the slower, or one group each under when !SCE and when SCE where
# they differ by more than the arc bound. The pin that the mode leaves out carries the same
# level as the selected one; the mux isolates it through two off transistors.
arcs {
    CLK-Q {
        pin Q related_pin CLK timing_type rising_edge timing_sense non_unate
        when 1 sdf_cond {}
        free {SCE}
        init {CLK 0 D 0 SCD 0 SCE 0}
        phases {
            {SCE @SCE}
            {CLK 1} {CLK 0} {D 1 SCD 1}
            {CLK 1 measure {Q rise}} {CLK 0} {D 0 SCD 0}
            {CLK 1 measure {Q fall}}
        }
    }
}

# Leakage states: Q is written by a clock edge with D and SCD at its value in the functional
# mode, CLK moves to its level next and the other inputs after it. a_27_47# is the inverted clock
# and a_193_47# the clock again; a_556_369# is the inverted mux output, which the master passes
# to a_933_413# while CLK is low; a_1092_183# is its inverse, which the slave passes to
# a_1349_413# (Q's level) while CLK is high; a_1520_315# drives Q.
leakage {
    state Q
    write {init {CLK 0 D @Q SCD @Q SCE 0} phases {{CLK 1}}}
    order {CLK}
    unreachable 0
    nodes {
        Q           Q
        a_1349_413# Q
        a_1520_315# !Q
        a_1092_183# (CLK&Q)|(!CLK&((D&!SCE)|(SCD&SCE)))
        a_933_413#  !((CLK&Q)|(!CLK&((D&!SCE)|(SCD&SCE))))
        a_556_369#  !((D&!SCE)|(SCD&SCE))
        a_299_47#   !SCE
    }
}

# Each case is one bisected table: a precondition, then the related edge and the constrained
# edge, and the outcome Q must show. D matters while SCE is low and SCD while SCE is high; the
# other data pin holds the level that a wrong selection would store, so a case fails where the
# mux takes the wrong pin. Hold starts from both earlier Q levels. SCE matters only while D and
# SCD differ, so its cases hold them at the two unlike pairs, each a state of its own; setup
# must store the pin selected by the new SCE, and hold must keep the one selected before it,
# from a Q that stays and from a Q that changes. Where SCE rises, a Q that changes also starts
# from SCE moved last, as in a scan-capture cycle: the select edge leaves the mux elsewhere and
# needs up to 13 ps more hold. Where SCE falls, that start moved no point by more than 0.9 ps,
# inside the 1 ps bisection bracket, so it is left out. The pulse is taken in both modes.
constraints {
    D-setup {
        pin D related_pin CLK timing_type setup_rising when !SCE sdf_cond !SCE
        rise_constraint {
            {init {CLK 0 D 0 SCD 0 SCE 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q rise}}
        }
        fall_constraint {
            {init {CLK 0 D 1 SCD 1 SCE 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q fall}}
        }
    }
    D-hold {
        pin D related_pin CLK timing_type hold_rising when !SCE sdf_cond !SCE
        rise_constraint {
            {init {CLK 0 D 0 SCD 1 SCE 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 1} outcome {Q low}}
            {init {CLK 0 D 1 SCD 1 SCE 0} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {D 1} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 0 D 1 SCD 0 SCE 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {D 0} outcome {Q high}}
            {init {CLK 0 D 0 SCD 0 SCE 0} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {D 0} outcome {Q rise}}
        }
    }
    SCD-setup {
        pin SCD related_pin CLK timing_type setup_rising when SCE sdf_cond SCE
        rise_constraint {
            {init {CLK 0 D 0 SCD 0 SCE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {SCD 1} outcome {Q rise}}
        }
        fall_constraint {
            {init {CLK 0 D 1 SCD 1 SCE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {SCD 0} outcome {Q fall}}
        }
    }
    SCD-hold {
        pin SCD related_pin CLK timing_type hold_rising when SCE sdf_cond SCE
        rise_constraint {
            {init {CLK 0 D 1 SCD 0 SCE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {SCD 1} outcome {Q low}}
            {init {CLK 0 D 1 SCD 1 SCE 1} phases {{CLK 1} {CLK 0} {SCD 0}} related {CLK 1} constrained {SCD 1} outcome {Q fall}}
        }
        fall_constraint {
            {init {CLK 0 D 0 SCD 1 SCE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {SCD 0} outcome {Q high}}
            {init {CLK 0 D 0 SCD 0 SCE 1} phases {{CLK 1} {CLK 0} {SCD 1}} related {CLK 1} constrained {SCD 0} outcome {Q rise}}
        }
    }
    SCE-setup {
        pin SCE related_pin CLK timing_type setup_rising when 1 sdf_cond {}
        rise_constraint {
            {state !D&SCD init {CLK 0 D 0 SCD 0 SCE 0} phases {{CLK 1} {CLK 0} {SCD 1}} related {CLK 1} constrained {SCE 1} outcome {Q rise}}
            {state D&!SCD init {CLK 0 D 1 SCD 1 SCE 0} phases {{CLK 1} {CLK 0} {SCD 0}} related {CLK 1} constrained {SCE 1} outcome {Q fall}}
        }
        fall_constraint {
            {state D&!SCD init {CLK 0 D 0 SCD 0 SCE 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {SCE 0} outcome {Q rise}}
            {state !D&SCD init {CLK 0 D 1 SCD 1 SCE 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {SCE 0} outcome {Q fall}}
        }
    }
    SCE-hold {
        pin SCE related_pin CLK timing_type hold_rising when 1 sdf_cond {}
        rise_constraint {
            {state !D&SCD init {CLK 0 D 0 SCD 0 SCE 0} phases {{CLK 1} {CLK 0} {SCD 1}} related {CLK 1} constrained {SCE 1} outcome {Q low}}
            {state !D&SCD init {CLK 0 D 1 SCD 1 SCE 0} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {SCE 1} outcome {Q fall}}
            {state D&!SCD init {CLK 0 D 1 SCD 1 SCE 0} phases {{CLK 1} {CLK 0} {SCD 0}} related {CLK 1} constrained {SCE 1} outcome {Q high}}
            {state D&!SCD init {CLK 0 D 0 SCD 0 SCE 0} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {SCE 1} outcome {Q rise}}
            {state !D&SCD init {CLK 0 D 0 SCD 1 SCE 1} phases {{CLK 1} {CLK 0} {SCE 0}} related {CLK 1} constrained {SCE 1} outcome {Q fall}}
            {state D&!SCD init {CLK 0 D 1 SCD 0 SCE 1} phases {{CLK 1} {CLK 0} {SCE 0}} related {CLK 1} constrained {SCE 1} outcome {Q rise}}
        }
        fall_constraint {
            {state D&!SCD init {CLK 0 D 0 SCD 0 SCE 1} phases {{CLK 1} {CLK 0} {D 1}} related {CLK 1} constrained {SCE 0} outcome {Q low}}
            {state D&!SCD init {CLK 0 D 1 SCD 1 SCE 1} phases {{CLK 1} {CLK 0} {SCD 0}} related {CLK 1} constrained {SCE 0} outcome {Q fall}}
            {state !D&SCD init {CLK 0 D 1 SCD 1 SCE 1} phases {{CLK 1} {CLK 0} {D 0}} related {CLK 1} constrained {SCE 0} outcome {Q high}}
            {state !D&SCD init {CLK 0 D 0 SCD 0 SCE 1} phases {{CLK 1} {CLK 0} {SCD 1}} related {CLK 1} constrained {SCE 0} outcome {Q rise}}
        }
    }
    CLK-pulse {
        pin CLK related_pin CLK timing_type min_pulse_width when 1 sdf_cond {}
        rise_constraint {
            {state !SCE init {CLK 0 D 0 SCD 0 SCE 0} phases {{CLK 1} {CLK 0} {D 1 SCD 1}} related {CLK 1} constrained {CLK 0} outcome {Q rise}}
            {state !SCE init {CLK 0 D 1 SCD 1 SCE 0} phases {{CLK 1} {CLK 0} {D 0 SCD 0}} related {CLK 1} constrained {CLK 0} outcome {Q fall}}
            {state SCE init {CLK 0 D 0 SCD 0 SCE 1} phases {{CLK 1} {CLK 0} {D 1 SCD 1}} related {CLK 1} constrained {CLK 0} outcome {Q rise}}
            {state SCE init {CLK 0 D 1 SCD 1 SCE 1} phases {{CLK 1} {CLK 0} {D 0 SCD 0}} related {CLK 1} constrained {CLK 0} outcome {Q fall}}
        }
        fall_constraint {
            {state !SCE init {CLK 1 D 0 SCD 0 SCE 0} phases {{CLK 0} {CLK 1} {D 1 SCD 1}} related {CLK 0} constrained {CLK 1} outcome {Q rise} carrier constrained}
            {state !SCE init {CLK 1 D 1 SCD 1 SCE 0} phases {{CLK 0} {CLK 1} {D 0 SCD 0}} related {CLK 0} constrained {CLK 1} outcome {Q fall} carrier constrained}
            {state SCE init {CLK 1 D 0 SCD 0 SCE 1} phases {{CLK 0} {CLK 1} {D 1 SCD 1}} related {CLK 0} constrained {CLK 1} outcome {Q rise} carrier constrained}
            {state SCE init {CLK 1 D 1 SCD 1 SCE 1} phases {{CLK 0} {CLK 1} {D 0 SCD 0}} related {CLK 0} constrained {CLK 1} outcome {Q fall} carrier constrained}
        }
    }
}
