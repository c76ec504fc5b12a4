# Made-up tables for the writer tests, not simulated and not taken from any library
# The waveforms are straight ramps through each point's delay, printed by ramps.tcl beside this file.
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
         }
         ecsm_waveform {
             rise_transition {
                 {{0.22775 0.230333 0.2355 0.240667 0.245833 0.251 0.256167 0.261333 0.2665 0.271667 0.27425} {0.214 0.232667 0.27 0.307333 0.344667 0.382 0.419333 0.456667 0.494 0.531333 0.55} {0.00875 0.0756667 0.2095 0.343333 0.477167 0.611 0.744833 0.878667 1.0125 1.14633 1.21325}}
                 {{0.291 0.294 0.3 0.306 0.312 0.318 0.324 0.33 0.336 0.342 0.345} {0.27925 0.298333 0.3365 0.374667 0.412833 0.451 0.489167 0.527333 0.5655 0.603667 0.62275} {0.07675 0.144 0.2785 0.413 0.5475 0.682 0.8165 0.951 1.0855 1.22 1.28725}}
                 {{0.369 0.372667 0.38 0.387333 0.394667 0.402 0.409333 0.416667 0.424 0.431333 0.435} {0.362 0.381667 0.421 0.460333 0.499667 0.539 0.578333 0.617667 0.657 0.696333 0.716} {0.162 0.229667 0.365 0.500333 0.635667 0.771 0.906333 1.04167 1.177 1.31233 1.38}}
             }
             fall_transition {
                 {{0.29775 0.295333 0.2905 0.285667 0.280833 0.276 0.271167 0.266333 0.2615 0.256667 0.25425} {0.4895 0.476333 0.45 0.423667 0.397333 0.371 0.344667 0.318333 0.292 0.265667 0.2525} {0.96125 0.915333 0.8235 0.731667 0.639833 0.548 0.456167 0.364333 0.2725 0.180667 0.13475}}
                 {{0.37375 0.371 0.3655 0.36 0.3545 0.349 0.3435 0.338 0.3325 0.327 0.32425} {0.56475 0.551333 0.5245 0.497667 0.470833 0.444 0.417167 0.390333 0.3635 0.336667 0.32325} {1.0375 0.991333 0.899 0.806667 0.714333 0.622 0.529667 0.437333 0.345 0.252667 0.2065}}
                 {{0.471 0.467667 0.461 0.454333 0.447667 0.441 0.434333 0.427667 0.421 0.414333 0.411} {0.66225 0.648333 0.6205 0.592667 0.564833 0.537 0.509167 0.481333 0.4535 0.425667 0.41175} {1.13525 1.08867 0.9955 0.902333 0.809167 0.716 0.622833 0.529667 0.4365 0.343333 0.29675}}
             }
         }}
    }
    RESET_B-Q {
        {pin Q related_pin RESET_B timing_type clear timing_sense positive_unate when 1 sdf_cond {}
         index_1 {0.01 0.5 1.5} index_2 {0.0005 0.05 0.2}
         tables {
            cell_fall {{0.331 0.428 0.606} {0.412 0.509 0.688} {0.537 0.634 0.813}}
            fall_transition {{0.030 0.159 0.552} {0.035 0.163 0.556} {0.043 0.170 0.561}}
         }
         ecsm_waveform {
             fall_transition {
                 {{0.3535 0.351 0.346 0.341 0.336 0.331 0.326 0.321 0.316 0.311 0.3085} {0.54725 0.534 0.5075 0.481 0.4545 0.428 0.4015 0.375 0.3485 0.322 0.30875} {1.02 0.974 0.882 0.79 0.698 0.606 0.514 0.422 0.33 0.238 0.192}}
                 {{0.43825 0.435333 0.4295 0.423667 0.417833 0.412 0.406167 0.400333 0.3945 0.388667 0.38575} {0.63125 0.617667 0.5905 0.563333 0.536167 0.509 0.481833 0.454667 0.4275 0.400333 0.38675} {1.105 1.05867 0.966 0.873333 0.780667 0.688 0.595333 0.502667 0.41 0.317333 0.271}}
                 {{0.56925 0.565667 0.5585 0.551333 0.544167 0.537 0.529833 0.522667 0.5155 0.508333 0.50475} {0.7615 0.747333 0.719 0.690667 0.662333 0.634 0.605667 0.577333 0.549 0.520667 0.5065} {1.23375 1.187 1.0935 1 0.9065 0.813 0.7195 0.626 0.5325 0.439 0.39225}}
             }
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
# sha256 3d2be99339e272c5e35ee16abe6c52581c0e9fc7c25d64dd9c5e1f5fdc1e4cbc
