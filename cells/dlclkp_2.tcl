# sky130_fd_sc_hd__dlclkp_2: integrated clock gate, a latch on GATE open while CLK is low and
# GCLK the AND of CLK and the latched enable
cell sky130_fd_sc_hd__dlclkp_2
inputs {CLK GATE}
outputs {GCLK}
clocks {CLK}
functions {GCLK CLK&IQ}
storage {kind latch names {IQ IQ_N} enable !CLK data_in GATE}

# Yosys takes a clock gate from a library only with these three pin attributes (R3)
cell_attributes {clock_gating_integrated_cell latch_posedge}
pin_attributes {
    CLK  {clock_gate_clock_pin true}
    GATE {clock_gate_enable_pin true}
    GCLK {clock_gate_out_pin true}
}

# CLK to GCLK rise: GATE high while CLK is low, so the latch holds 1 when CLK rises; its group's
# when is GATE. CLK to GCLK fall: GCLK is high, and GATE may have fallen while CLK was high, so
# the fall is simulated with GATE high and low, the slower state kept under when 1 or one group
# per state where they differ by more than the arc bound (second review S5). The two edges have
# different side states, so each is its own group, combinational_rise and combinational_fall.
arcs {
    CLK-GCLK-rise {
        pin GCLK related_pin CLK timing_type combinational_rise timing_sense positive_unate
        when GATE sdf_cond GATE
        init {CLK 0 GATE 1}
        phases {
            {CLK 1 measure {GCLK rise}}
        }
    }
    CLK-GCLK-fall {
        pin GCLK related_pin CLK timing_type combinational_fall timing_sense positive_unate
        when 1 sdf_cond {}
        free {GATE}
        init {CLK 0 GATE 1}
        phases {
            {CLK 1} {GATE @GATE}
            {CLK 0 measure {GCLK fall}}
        }
    }
}

# Leakage states: the latch is written through GATE with CLK low, CLK closes it and moves to its
# level, and GATE moves after it. GCLK is CLK&IQ, so with CLK high GCLK names the stored value,
# and with CLK low the latch is open and the stored value equals GATE; a state with CLK low and
# GCLK high cannot exist (R7). a_643_307# is IQ and a_477_413# its inverse, a_957_369# the NAND
# of CLK and IQ.
leakage {
    state GCLK
    write {init {CLK 0 GATE @GCLK} phases {{CLK 1}}}
    order {CLK}
    unreachable !CLK&GCLK
    nodes {
        GCLK       GCLK
        a_643_307# (CLK&GCLK)|(!CLK&GATE)
        a_477_413# !((CLK&GCLK)|(!CLK&GATE))
        a_957_369# !GCLK
    }
}

# Each case is one bisected table: a precondition, then the related edge and the constrained
# edge, and the outcome GCLK must show. The latch closes on CLK rising. Where GATE is high when
# the latch closes, GCLK rises with CLK, with a CLK to GCLK delay at most 10 % over its relaxed
# value, and stays within 10 % of VDD from its rise to the end of the window, during which CLK
# stays high (second review S2). Where GATE is low when the latch closes, GCLK stays within
# 10 % of 0 V over the window. While CLK is low the stored value equals GATE, so each table has
# one earlier state. The pulse is CLK low: the latch opens and takes GATE, and at CLK rising
# GCLK rises or stays low; a GCLK that was high falls with CLK and must stay low.
# As in dlxtn_1, every setup and hold table starts from two written states and keeps the larger
# value (W1): CLK pulsed high and back with GATE held, and GATE moved through the open latch.
constraints {
    GATE-setup {
        pin GATE related_pin CLK timing_type setup_rising when 1 sdf_cond {}
        rise_constraint {
            {init {CLK 0 GATE 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {GATE 1} outcome {GCLK rise}}
            {init {CLK 0 GATE 1} phases {{GATE 0}} related {CLK 1} constrained {GATE 1} outcome {GCLK rise}}
        }
        fall_constraint {
            {init {CLK 0 GATE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {GATE 0} outcome {GCLK low}}
            {init {CLK 0 GATE 0} phases {{GATE 1}} related {CLK 1} constrained {GATE 0} outcome {GCLK low}}
        }
    }
    GATE-hold {
        pin GATE related_pin CLK timing_type hold_rising when 1 sdf_cond {}
        rise_constraint {
            {init {CLK 0 GATE 0} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {GATE 1} outcome {GCLK low}}
            {init {CLK 0 GATE 1} phases {{GATE 0}} related {CLK 1} constrained {GATE 1} outcome {GCLK low}}
        }
        fall_constraint {
            {init {CLK 0 GATE 1} phases {{CLK 1} {CLK 0}} related {CLK 1} constrained {GATE 0} outcome {GCLK rise}}
            {init {CLK 0 GATE 0} phases {{GATE 1}} related {CLK 1} constrained {GATE 0} outcome {GCLK rise}}
        }
    }
    CLK-pulse {
        pin CLK related_pin CLK timing_type min_pulse_width when 1 sdf_cond {}
        fall_constraint {
            {init {CLK 1 GATE 0} phases {{CLK 0} {CLK 1} {GATE 1}} related {CLK 0} constrained {CLK 1} outcome {GCLK rise} carrier constrained}
            {init {CLK 1 GATE 1} phases {{CLK 0} {CLK 1} {GATE 0}} related {CLK 0} constrained {CLK 1} outcome {GCLK fall}}
        }
    }
}
