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
