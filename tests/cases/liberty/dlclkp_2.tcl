# Made-up tables for the writer tests, not simulated and not taken from any library
# The waveforms are straight ramps through each point's delay, printed by ramps.tcl beside this file.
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
         }
         ecsm_waveform {
             rise_transition {
                 {{0.124 0.126 0.13 0.134 0.138 0.142 0.146 0.15 0.154 0.158 0.16} {0.10525 0.120333 0.1505 0.180667 0.210833 0.241 0.271167 0.301333 0.3315 0.361667 0.37675} {-0.0935 -0.035 0.082 0.199 0.316 0.433 0.55 0.667 0.784 0.901 0.9595}}
                 {{0.18475 0.187333 0.1925 0.197667 0.202833 0.208 0.213167 0.218333 0.2235 0.228667 0.23125} {0.1695 0.185 0.216 0.247 0.278 0.309 0.34 0.371 0.402 0.433 0.4485} {-0.0285 0.0303333 0.148 0.265667 0.383333 0.501 0.618667 0.736333 0.854 0.971667 1.0305}}
                 {{0.261 0.264333 0.271 0.277667 0.284333 0.291 0.297667 0.304333 0.311 0.317667 0.321} {0.25025 0.266333 0.2985 0.330667 0.362833 0.395 0.427167 0.459333 0.4915 0.523667 0.53975} {0.05575 0.115 0.2335 0.352 0.4705 0.589 0.7075 0.826 0.9445 1.063 1.12225}}
             }
             fall_transition {
                 {{0.1675 0.165667 0.162 0.158333 0.154667 0.151 0.147333 0.143667 0.14 0.136333 0.1345} {0.3265 0.316 0.295 0.274 0.253 0.232 0.211 0.19 0.169 0.148 0.1375} {0.71725 0.679667 0.6045 0.529333 0.454167 0.379 0.303833 0.228667 0.1535 0.0783333 0.04075}}
                 {{0.247 0.244667 0.24 0.235333 0.230667 0.226 0.221333 0.216667 0.212 0.207333 0.205} {0.40525 0.394333 0.3725 0.350667 0.328833 0.307 0.285167 0.263333 0.2415 0.219667 0.20875} {0.79625 0.758333 0.6825 0.606667 0.530833 0.455 0.379167 0.303333 0.2275 0.151667 0.11375}}
                 {{0.36175 0.358667 0.3525 0.346333 0.340167 0.334 0.327833 0.321667 0.3155 0.309333 0.30625} {0.5195 0.508 0.485 0.462 0.439 0.416 0.393 0.37 0.347 0.324 0.3125} {0.90875 0.870333 0.7935 0.716667 0.639833 0.563 0.486167 0.409333 0.3325 0.255667 0.21725}}
             }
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
# sha256 be27ebef69c0e3ef66ba8642cba7cafb8c557f7e63ea690edfab679c50956594
