# Made-up tables for the writer tests, not simulated and not taken from any library
# The last line is the SHA-256 of every line above it, so an edit needs a new one (::yowl::tables::seal).
cell sky130_fd_sc_hd__dfrtp_4
area 28.7776
pins {
    CLK {direction input clock true capacitance 0.00182 rise_capacitance 0.00182 fall_capacitance 0.00174 max_transition 1.5}
    D {direction input capacitance 0.00191 rise_capacitance 0.00185 fall_capacitance 0.00191 max_transition 1.5}
    RESET_B {direction input capacitance 0.00342 rise_capacitance 0.00342 fall_capacitance 0.00331 max_transition 1.5}
    Q {direction output function IQ max_capacitance 0.2 max_transition 1.21}
}
storage {kind ff names {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B}
normalized_voltage {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}
timing {
    CLK-Q {
        {pin Q related_pin CLK timing_type rising_edge timing_sense non_unate when RESET_B sdf_cond RESET_B
         index_1 {0.01 0.5 1.5} index_2 {0.0005 0.05 0.2}
         tables {
            cell_rise {{0.251 0.382 0.611} {0.318 0.451 0.682} {0.402 0.539 0.771}}
            rise_transition {{0.031 0.224 0.803} {0.036 0.229 0.807} {0.044 0.236 0.812}}
            cell_fall {{0.276 0.371 0.548} {0.349 0.444 0.622} {0.441 0.537 0.716}}
            fall_transition {{0.029 0.158 0.551} {0.033 0.161 0.554} {0.040 0.167 0.559}}
         }}
    }
    RESET_B-Q {
        {pin Q related_pin RESET_B timing_type clear timing_sense positive_unate when 1 sdf_cond {}
         index_1 {0.01 0.5 1.5} index_2 {0.0005 0.05 0.2}
         tables {
            cell_fall {{0.331 0.428 0.606} {0.412 0.509 0.688} {0.537 0.634 0.813}}
            fall_transition {{0.030 0.159 0.552} {0.035 0.163 0.556} {0.043 0.170 0.561}}
         }}
    }
    CLK-D/setup_rising {
        {pin D related_pin CLK timing_type setup_rising timing_sense non_unate when RESET_B sdf_cond RESET_B
         index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}
         tables {
            rise_constraint {{0.112 0.231 0.402} {0.071 0.190 0.361} {0.042 0.161 0.330}}
            fall_constraint {{0.198 0.389 0.655} {0.151 0.342 0.608} {0.119 0.310 0.576}}
         }}
    }
    CLK-D/hold_rising {
        {pin D related_pin CLK timing_type hold_rising timing_sense non_unate when RESET_B sdf_cond RESET_B
         index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}
         tables {
            rise_constraint {{-0.051 -0.142 -0.281} {-0.012 -0.103 -0.242} {0.021 -0.070 -0.209}}
            fall_constraint {{-0.083 -0.216 -0.413} {-0.041 -0.174 -0.371} {-0.008 -0.141 -0.338}}
         }}
    }
    CLK-CLK/min_pulse_width {
        {pin CLK related_pin CLK timing_type min_pulse_width timing_sense non_unate when RESET_B sdf_cond RESET_B
         index_1 {0.01 0.5 1.5}
         tables {
            rise_constraint {0.187 0.302 0.488}
            fall_constraint {0.201 0.317 0.506}
         }}
    }
}
report {}
# sha256 35612dd79a2611f88bc9b38899dd2841bfe77856f8bf003d4509e34224d5cd81
