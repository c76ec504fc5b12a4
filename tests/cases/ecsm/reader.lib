/* Made-up ECSM waveforms for the reader tests, not simulated */
library ("ecsm_case") {
    delay_model : table_lookup;
    time_unit : "1ns";
    lu_table_template ("del_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.01, 0.1");
    }
    lu_table_template ("ecsm_voltage_4") {
        variable_1 : "normalized_voltage";
        index_1 ("0.1, 0.5, 0.8, 0.95");
    }
    cell ("case_flop") {
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                rise_transition ("del_3x3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.115, 0.23, 0.475", \
                        "0.18, 0.36, 0.82", \
                        "0.375, 0.75, 1.8");
                    ecsm_waveform ("0") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.1, 0.11, 0.12, 0.13");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.2, 0.22, 0.24, 0.26");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.4, 0.45, 0.5, 0.55");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.15, 0.17, 0.19, 0.21");
                    }
                    ecsm_waveform ("4") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.3, 0.34, 0.38, 0.42");
                    }
                    ecsm_waveform ("5") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.7, 0.78, 0.86, 0.94");
                    }
                    ecsm_waveform ("6") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.3, 0.35, 0.4, 0.45");
                    }
                    ecsm_waveform ("7") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.6, 0.7, 0.8, 0.9");
                    }
                    ecsm_waveform ("8") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("1.5, 1.7, 1.9, 2.1");
                    }
                }
                fall_transition ("del_3x3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.105, 0.19, 0.375", \
                        "0.15, 0.27, 0.63", \
                        "0.275, 0.5, 1.3");
                    ecsm_waveform ("0") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.12, 0.11, 0.1, 0.09");
                    }
                    ecsm_waveform ("1") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.22, 0.2, 0.18, 0.16");
                    }
                    ecsm_waveform ("2") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.45, 0.4, 0.35, 0.3");
                    }
                    ecsm_waveform ("3") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.18, 0.16, 0.14, 0.12");
                    }
                    ecsm_waveform ("4") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.33, 0.29, 0.25, 0.21");
                    }
                    ecsm_waveform ("5") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.75, 0.67, 0.59, 0.51");
                    }
                    ecsm_waveform ("6") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.35, 0.3, 0.25, 0.2");
                    }
                    ecsm_waveform ("7") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.65, 0.55, 0.45, 0.35");
                    }
                    ecsm_waveform ("8") {
                        index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("1.6, 1.4, 1.2, 1");
                    }
                }
            }
        }
    }
}
