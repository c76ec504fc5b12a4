/* Small library for the kit reader tests.
   The values differ from the kit's own header. */
library ("yowl_case_ss_100C_1v60") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2500000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
    wire_load("Small") {
      capacitance : 1.5e-05;
      fanout_length( 1, 23.5);
    }
    default_wire_load_mode : top;
    lu_table_template ("del_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("mpw_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
        values("0.0000000000, 0.0166666670", \
            "0.0000000000, 2.5000000000");
    }
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise  55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 70.000000000; /* trailing comment */

    cell ("case_flop") {
        area : 1.0000000000;
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("mpw_2") {
                    index_1("0.0200000000, 0.8000000000");
                    values("0.1000000000, 0.2000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0200000000, 0.8000000000");
                    index_2("0.0300000000, 0.9000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0400000000, 0.7000000000");
                    index_2("0.0500000000, 0.6000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            internal_power () {
                related_pin : "CLK";
                rise_power ("del_2_2") {
                    index_1("0.0010000000, 0.0020000000");
                    index_2("0.0030000000, 0.0040000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
            }
            timing () {
                cell_fall ("scalar") {
                    values("0.1000000000");
                }
                cell_rise ("del_swapped") {
                    index_1("0.0050000000, 0.2000000000");
                    index_2("0.0200000000, 1.1000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0200000000, 1.1000000000");
                    index_2("0.0050000000, 0.2000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0300000000, 1.2000000000");
                    index_2("0.0060000000, 0.3000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
        pin ("QN") {
            direction : "output";
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0040000000, 0.4000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }

    cell ("case_no_table") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("scalar") {
                    values("0.1000000000");
                }
                related_pin : "A";
            }
        }
    }

    cell ("case_unsorted") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.4000000000, 0.0040000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "A";
            }
        }
    }

    cell ("case_open") {
        pin ("Y") {
            direction : "output";
