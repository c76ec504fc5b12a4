/* Small library for the whole-library reader: nested groups, a continued
   values list and comments */
library ("yowl_case_tree") {
    define(def_sim_opt,library,string);
    delay_model : "table_lookup";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("case_latch") {
        leakage_power () {
            value : 0.0021000000;
            when : "!D&GATE&!Q";
        }
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D"; /* transparent path */
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
            }
        }
    }
}
