/*
 * Made-up CLK to Q group for the unseen tests, not simulated. Every entry is linear in slew s (ns)
 * and load l (pF): rise delay 0.25 + 0.1 s + 1.8 l and transition 0.03 + 0.01 s + 3.9 l, fall delay
 * 0.28 + 0.15 s + 1.2 l and transition 0.028 + 0.012 s + 2.6 l. The crossings at 0.2 and 0.8 of
 * VDD lie half a transition either side of the delay.
 */
library ("ecsm_flop") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("del_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.0005, 0.05, 0.2");
    }
    lu_table_template ("ecsm_voltage_3") {
        variable_1 : "normalized_voltage";
        index_1 ("0.2, 0.5, 0.8");
    }
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                when : "RESET_B";
                sdf_cond : "RESET_B";
                cell_rise ("del_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.0005, 0.05, 0.2");
                    values ("0.2519, 0.341, 0.611", \
                        "0.3009, 0.39, 0.66", \
                        "0.4009, 0.49, 0.76");
                }
                rise_transition ("del_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.0005, 0.05, 0.2");
                    values ("0.03205, 0.2251, 0.8101", \
                        "0.03695, 0.23, 0.815", \
                        "0.04695, 0.24, 0.825");
                    ecsm_waveform ("0") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.235875, 0.2519, 0.267925");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.22845, 0.341, 0.45355");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.20595, 0.611, 1.01605");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.282425, 0.3009, 0.319375");
                    }
                    ecsm_waveform ("4") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.275, 0.39, 0.505");
                    }
                    ecsm_waveform ("5") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.2525, 0.66, 1.0675");
                    }
                    ecsm_waveform ("6") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.377425, 0.4009, 0.424375");
                    }
                    ecsm_waveform ("7") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.37, 0.49, 0.61");
                    }
                    ecsm_waveform ("8") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.3475, 0.76, 1.1725");
                    }
                }
                cell_fall ("del_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.0005, 0.05, 0.2");
                    values ("0.2821, 0.3415, 0.5215", \
                        "0.3556, 0.415, 0.595", \
                        "0.5056, 0.565, 0.745");
                }
                fall_transition ("del_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.0005, 0.05, 0.2");
                    values ("0.02942, 0.15812, 0.54812", \
                        "0.0353, 0.164, 0.554", \
                        "0.0473, 0.176, 0.566");
                    ecsm_waveform ("0") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.29681, 0.2821, 0.26739");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.42056, 0.3415, 0.26244");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.79556, 0.5215, 0.24744");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.37325, 0.3556, 0.33795");
                    }
                    ecsm_waveform ("4") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.497, 0.415, 0.333");
                    }
                    ecsm_waveform ("5") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.872, 0.595, 0.318");
                    }
                    ecsm_waveform ("6") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.52925, 0.5056, 0.48195");
                    }
                    ecsm_waveform ("7") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("0.653, 0.565, 0.477");
                    }
                    ecsm_waveform ("8") {
                        index_1 ("0.2, 0.5, 0.8");
                        values ("1.028, 0.745, 0.462");
                    }
                }
            }
        }
    }
}
