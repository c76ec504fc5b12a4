# Made-up Liberty header for the writer tests, shaped like build/kit/header.tcl
library sample_tt_025C_1v80
time_unit 1ns
voltage_unit 1V
current_unit 1mA
leakage_power_unit 1nW
pulling_resistance_unit 1kohm
capacitive_load_unit {1 pf}
default_max_transition 1.5
default_operating_conditions tt_025C_1v80
input_threshold_pct_rise 50
input_threshold_pct_fall 50
output_threshold_pct_rise 50
output_threshold_pct_fall 50
slew_lower_threshold_pct_rise 20
slew_lower_threshold_pct_fall 20
slew_upper_threshold_pct_rise 80
slew_upper_threshold_pct_fall 80
slew_derate_from_library 1
nom_process 1
nom_temperature 25
nom_voltage 1.8
delay_model table_lookup
operating_conditions {tt_025C_1v80 {voltage 1.8 process 1 temperature 25 tree_type balanced_tree}}
voltage_map {VPWR 1.8 VGND 0 VPB 1.8 VNB 0}
