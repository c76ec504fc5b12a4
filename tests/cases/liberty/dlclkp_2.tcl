# Made-up tables for the writer tests, not simulated and not taken from any library
# The last line is the SHA-256 of every line above it, so an edit needs a new one (::yowl::tables::seal).
cell sky130_fd_sc_hd__dlclkp_2
area 17.5168
cell_attributes {clock_gating_integrated_cell latch_posedge}
pin_attributes {CLK {clock_gate_clock_pin true} GATE {clock_gate_enable_pin true} GCLK {clock_gate_out_pin true}}
pins {
    CLK {direction input clock true capacitance 0.00178 rise_capacitance 0.00178 fall_capacitance 0.00169 max_transition 1.5}
    GATE {direction input capacitance 0.00172 rise_capacitance 0.00172 fall_capacitance 0.00166 max_transition 1.5}
    GCLK {direction output function CLK&IQ max_capacitance 0.17 max_transition 1.05}
}
storage {kind latch names {IQ IQ_N} enable !CLK data_in GATE}
normalized_voltage {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}
timing {
    CLK-GCLK {
        {pin GCLK related_pin CLK timing_type combinational timing_sense positive_unate when GATE sdf_cond GATE
         index_1 {0.01 0.5 1.5} index_2 {0.0005 0.04 0.17}
         tables {
            cell_rise {{0.142 0.241 0.433} {0.208 0.309 0.501} {0.291 0.395 0.589}}
            rise_transition {{0.024 0.181 0.702} {0.031 0.186 0.706} {0.040 0.193 0.711}}
            cell_fall {{0.151 0.232 0.379} {0.226 0.307 0.455} {0.334 0.416 0.563}}
            fall_transition {{0.022 0.126 0.451} {0.028 0.131 0.455} {0.037 0.138 0.461}}
         }}
    }
    CLK-GATE/setup_rising {
        {pin GATE related_pin CLK timing_type setup_rising timing_sense non_unate when 1
         index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}
         tables {
            rise_constraint {{0.091 0.188 0.331} {0.052 0.149 0.292} {0.027 0.124 0.267}}
            fall_constraint {{0.144 0.287 0.512} {0.102 0.245 0.470} {0.071 0.214 0.439}}
         }}
    }
    CLK-GATE/hold_rising {
        {pin GATE related_pin CLK timing_type hold_rising timing_sense non_unate when 1
         index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}
         tables {
            rise_constraint {{-0.042 -0.121 -0.248} {-0.006 -0.085 -0.212} {0.018 -0.061 -0.188}}
            fall_constraint {{-0.066 -0.179 -0.352} {-0.027 -0.140 -0.313} {0.002 -0.111 -0.284}}
         }}
    }
}
report {}
# sha256 968efa883781d0fc529d7577511047bb51ed672d47474673848e83b62710c7a4
