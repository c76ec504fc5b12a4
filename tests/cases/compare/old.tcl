# Made-up tables for the compare tests. The constraint values lie on planes (rise 0.1 - 0.04 R
# + 0.2 C, fall 0.15 + 0.03 R + 0.1 C, pulse 0.2 + 0.4 R, in ns), so bilinear lookup is exact.
# It has no sha256 line, like every tables file written before the digest.
cell sky130_fd_sc_hd__dfrtp_4
area 28.7776
normalized_voltage {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}
pins {
    CLK {direction input capacitance 0.00182}
    D {direction input capacitance 0.00191}
    Q {direction output function IQ max_capacitance 0.2}
}
timing {
    CLK-Q {
        {pin Q related_pin CLK timing_type rising_edge timing_sense non_unate when 1
         index_1 {0.01 0.5} index_2 {0.0005 0.2}
         tables {cell_rise {{0.251 0.611} {0.318 0.682}}}}
    }
    CLK-D/setup_rising {
        {pin D related_pin CLK timing_type setup_rising timing_sense non_unate when 1
         index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}
         tables {
            rise_constraint {{0.1016 0.1996 0.3996} {0.082 0.18 0.38} {0.042 0.14 0.34}}
            fall_constraint {{0.1513 0.2003 0.3003} {0.166 0.215 0.315} {0.196 0.245 0.345}}
         }}
    }
    CLK-CLK/min_pulse_width {
        {pin CLK related_pin CLK timing_type min_pulse_width timing_sense non_unate when 1
         index_1 {0.01 0.5 1.5}
         tables {rise_constraint {0.204 0.4 0.8} fall_constraint {0.204 0.4 0.8}}}
    }
}
report {}
