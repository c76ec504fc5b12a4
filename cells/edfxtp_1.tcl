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
