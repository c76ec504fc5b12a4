package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require yowl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
set header [::yowl::util::read_dict [file join $cases header.tcl]]
set flop [::yowl::util::read_dict [file join $cases dfrtp_4.tcl]]
set gate [::yowl::util::read_dict [file join $cases dlclkp_2.tcl]]
set libname yowl_tt_025C_1v80

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yowl-liberty-[pid]]
file delete -force $scratch
file mkdir $scratch

# helpers

# arc name and place of the NUMBER-th timing group, counting across arcs
proc group_place {tables number} {
    dict for {arc groups} [dict get $tables timing] {
        if {$number < [llength $groups]} {
            return [list $arc $number]
        }
        incr number -[llength $groups]
    }
    error "no timing group $number"
}

proc group {tables number} {
    lassign [group_place $tables $number] arc index
    return [lindex [dict get $tables timing $arc] $index]
}

proc group_replace {tables number group} {
    lassign [group_place $tables $number] arc index
    set groups [dict get $tables timing $arc]
    lset groups $index $group
    dict set tables timing $arc $groups
    return $tables
}

proc arc_set {tables number args} {
    set group [group $tables $number]
    dict set group {*}$args
    return [group_replace $tables $number $group]
}

proc arc_unset {tables number key} {
    set group [group $tables $number]
    dict unset group $key
    return [group_replace $tables $number $group]
}

proc table_row {tables number kind row value} {
    set grid [dict get [group $tables $number] tables $kind]
    lset grid $row $value
    return [arc_set $tables $number tables $kind $grid]
}

proc table_entry {tables number kind row column value} {
    set grid [dict get [group $tables $number] tables $kind]
    lset grid $row $column $value
    return [arc_set $tables $number tables $kind $grid]
}

# bodies of every group whose opening line matches the pattern
proc groups {text pattern} {
    set found {}
    set depth 0
    foreach line [split $text \n] {
        if {$depth == 0 && [regexp $pattern $line]} {
            set body {}
            set depth 1
            continue
        }
        if {$depth > 0} {
            incr depth [expr {[string match "*\{" $line] - [string match "*\}" [string trim $line]]}]
            if {$depth == 0} {
                lappend found $body
            } else {
                lappend body $line
            }
        }
    }
    return $found
}

proc with {tables args} {
    dict set tables {*}$args
    return $tables
}

proc without {tables args} {
    dict unset tables {*}$args
    return $tables
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sample_files {} {
    global cases scratch header libname
    set cell [file join $scratch sample dfrtp_4.lib]
    set other [file join $scratch sample dlclkp_2.lib]
    set merged [file join $scratch sample $libname.lib]
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $cell $header
    ::yowl::liberty::write_cell [file join $cases dlclkp_2.tcl] $other $header
    ::yowl::merge::merge $merged $libname [list $cell $other]
    return [list $cell $merged]
}

# number format

test liberty-number-1 {numbers keep seven digits and never use exponents} -body {
    lmap value {28.7776 1.5 1e-05 0.000123456789 12345678 -0.0 -0.051 0.5000001} {
        ::yowl::liberty::format_value $value
    }
} -result {28.7776 1.5 0.00001 0.0001234568 12345678 0 -0.051 0.5000001}

test liberty-number-2 {a small transition is written without an exponent} -body {
    set text [::yowl::liberty::cell_text [table_entry $flop 0 rise_transition 0 0 1.5e-5] templates]
    list [regexp {[0-9]e[-+]?[0-9]} $text] [string match {*values ("0.000015, 0.224, 0.803"*} $text]
} -result {0 1}

# header

test liberty-header-1 {header values are copied from the header dict} -body {
    set text [::yowl::liberty::header_text [with $header nom_voltage 1.8000000000] $libname {}]
    set found {}
    foreach line [list \
        "library (\"yowl_tt_025C_1v80\") \{" \
        {    delay_model : "table_lookup";} \
        {    time_unit : "1ns";} \
        {    voltage_unit : "1V";} \
        {    current_unit : "1mA";} \
        {    leakage_power_unit : "1nW";} \
        {    pulling_resistance_unit : "1kohm";} \
        {    capacitive_load_unit (1, "pf");} \
        {    input_threshold_pct_rise : 50;} \
        {    output_threshold_pct_fall : 50;} \
        {    slew_lower_threshold_pct_rise : 20;} \
        {    slew_upper_threshold_pct_fall : 80;} \
        {    slew_derate_from_library : 1;} \
        {    nom_voltage : 1.8000000000;} \
        {    nom_temperature : 25;} \
        "    operating_conditions (\"tt_025C_1v80\") \{" \
        {        tree_type : "balanced_tree";} \
        {    default_operating_conditions : "tt_025C_1v80";} \
        {    default_max_transition : 1.5;} \
        {    voltage_map ("VPWR", 1.8);} \
        {    voltage_map ("VGND", 0);} \
        {    voltage_map ("VPB", 1.8);} \
        {    voltage_map ("VNB", 0);}] {
        if {[lsearch -exact [split $text \n] $line] < 0} {
            lappend found $line
        }
    }
    list $found [regexp {driver_waveform|normalized_driver_waveform} $text]
} -result {{} 0}

test liberty-header-2 {one lu_table_template per template entry} -body {
    set templates {
        del_dfrtp_4_3x3 {variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {0.01 0.5 1.5} index_2 {0.0005 0.05 0.2}}
        vio_dfrtp_4_3 {variable_1 related_pin_transition index_1 {0.01 0.5 1.5}}
    }
    groups [::yowl::liberty::header_text $header $libname $templates] {^    lu_table_template \(}
} -result [list \
    [list {        variable_1 : "input_net_transition";} {        variable_2 : "total_output_net_capacitance";} \
        {        index_1 ("0.01, 0.5, 1.5");} {        index_2 ("0.0005, 0.05, 0.2");}] \
    [list {        variable_1 : "related_pin_transition";} {        index_1 ("0.01, 0.5, 1.5");}]]

test liberty-header-3 {every header key is required} -body {
    set missing {}
    foreach key $::yowl::liberty::header_keys {
        if {![catch {::yowl::liberty::header_text [dict remove $header $key] $libname {}} message]
            || ![string match "*has no $key" $message]} {
            lappend missing $key
        }
    }
    set missing
} -result {}

test liberty-header-4 {the default condition must be one of the operating conditions} -body {
    ::yowl::liberty::header_text [with $header default_operating_conditions tt_100C_1v80] $libname {}
} -returnCodes error -result {default_operating_conditions tt_100C_1v80 is not among the operating conditions}

test liberty-header-5 {voltage_map must name every supply of the pg_pins} -body {
    ::yowl::liberty::header_text [with $header voltage_map {VPWR 1.8 VGND 0 VPB 1.8}] $libname {}
} -returnCodes error -result {header voltage_map has no VNB}

test liberty-header-6 {only table_lookup is written} -body {
    ::yowl::liberty::header_text [with $header delay_model polynomial] $libname {}
} -returnCodes error -match glob -result {delay_model is polynomial*}

test liberty-header-7 {a threshold that is not a number fails} -body {
    ::yowl::liberty::header_text [with $header slew_upper_threshold_pct_rise 80%] $libname {}
} -returnCodes error -result {header slew_upper_threshold_pct_rise '80%' is not a number}

test liberty-header-8 {an operating condition without a temperature fails} -body {
    ::yowl::liberty::header_text [with $header operating_conditions {tt_025C_1v80 {voltage 1.8 process 1 tree_type balanced_tree}}] $libname {}
} -returnCodes error -result {operating condition tt_025C_1v80 has no temperature}

# cell group

test liberty-cell-1 {the cell holds area, four pg_pins and the ff group with its clear} -body {
    set text [::yowl::liberty::cell_text $flop templates]
    list \
        [lsearch -inline [split $text \n] {*area :*}] \
        [regexp -all -line {^        pg_pin \("(VPWR|VGND|VPB|VNB)"\) \{$} $text] \
        [groups $text {^        ff \(}] \
        [expr {[lindex [split $text \n] 0] eq "    cell (\"sky130_fd_sc_hd__dfrtp_4\") \{"}]
} -result [list {        area : 28.7776;} 4 \
    [list [list {            clocked_on : "CLK";} {            next_state : "D";} {            clear : "!RESET_B";}]] 1]

test liberty-cell-2 {pg_pins carry type, voltage name and bias pin} -body {
    groups [::yowl::liberty::cell_text $flop templates] {^        pg_pin \(}
} -result [list \
    [list {            pg_type : "primary_power";} {            voltage_name : "VPWR";} {            related_bias_pin : "VPB";}] \
    [list {            pg_type : "primary_ground";} {            voltage_name : "VGND";} {            related_bias_pin : "VNB";}] \
    [list {            pg_type : "nwell";} {            voltage_name : "VPB";} {            physical_connection : "device_layer";}] \
    [list {            pg_type : "pwell";} {            voltage_name : "VNB";} {            physical_connection : "device_layer";}]]

test liberty-cell-3 {pins are sorted and the output carries function and max_capacitance} -body {
    set text [::yowl::liberty::cell_text $flop templates]
    set names [regexp -all -inline -line {^        pin \("([A-Z_]+)"\)} $text]
    set output [lindex [groups $text {^        pin \("Q"\)}] 0]
    list [lmap {whole name} $names {set name}] \
        [lrange $output 0 5]
} -result [list {CLK D Q RESET_B} [list \
    {            direction : "output";} {            related_power_pin : "VPWR";} {            related_ground_pin : "VGND";} \
    {            max_transition : 1.21;} {            function : "IQ";} {            max_capacitance : 0.2;}]]

test liberty-cell-4 {inputs carry their capacitances and the clock flag} -body {
    lrange [lindex [groups [::yowl::liberty::cell_text $flop templates] {^        pin \("CLK"\)}] 0] 0 7
} -result [list \
    {            direction : "input";} {            related_power_pin : "VPWR";} {            related_ground_pin : "VGND";} \
    {            capacitance : 0.00182;} {            rise_capacitance : 0.00182;} {            fall_capacitance : 0.00174;} \
    {            max_transition : 1.5;} {            clock : "true";}]

test liberty-cell-5 {every timing group carries related_pin, timing_type, timing_sense and when} -body {
    set text [::yowl::liberty::cell_text $flop templates]
    set missing {}
    set count 0
    foreach body [groups $text {^            timing \(\) \{$}] {
        incr count
        foreach key {related_pin timing_type timing_sense when} {
            if {[lsearch -regexp $body "^                $key : \"\[^\"\]+\";\$"] < 0} {
                lappend missing "group $count: $key"
            }
        }
    }
    list $count $missing
} -result {5 {}}

test liberty-cell-6 {sdf_cond is written only when it is not empty, and a when of 1 as is} -body {
    set text [::yowl::liberty::cell_text $flop templates]
    set bodies [groups $text {^            timing \(\) \{$}]
    set clock [lsearch -inline -all -glob [lindex $bodies 3] {*: "*"*}]
    set clear [lsearch -inline -all -glob [lindex $bodies 4] {*: "*"*}]
    list $clock $clear
} -result [list \
    [list {                related_pin : "CLK";} {                timing_type : "rising_edge";} {                timing_sense : "non_unate";} \
        {                when : "RESET_B";} {                sdf_cond : "RESET_B";}] \
    [list {                related_pin : "RESET_B";} {                timing_type : "clear";} {                timing_sense : "positive_unate";} \
        {                when : "1";}]]

test liberty-cell-7 {a table is written with its template, both indices and one row per slew} -body {
    set text [::yowl::liberty::cell_text $flop templates]
    lindex [groups $text {^                cell_rise \("del_dfrtp_4_3x3"\) \{$}] 0
} -result [list \
    {                    index_1 ("0.01, 0.5, 1.5");} \
    {                    index_2 ("0.0005, 0.05, 0.2");} \
    "                    values (\"0.251, 0.382, 0.611\", \\" \
    "                        \"0.318, 0.451, 0.682\", \\" \
    {                        "0.402, 0.539, 0.771");}]

test liberty-cell-8 {a one-dimensional constraint keeps one row} -body {
    set text [::yowl::liberty::cell_text $flop templates]
    list [lindex [groups $text {^                rise_constraint \("vio_dfrtp_4_3"\) \{$}] 0] [dict get $templates vio_dfrtp_4_3]
} -result [list [list {                    index_1 ("0.01, 0.5, 1.5");} {                    values ("0.187, 0.302, 0.488");}] \
    {variable_1 related_pin_transition index_1 {0.01 0.5 1.5}}]

test liberty-cell-9 {cell and pin attributes and the latch group are written} -body {
    set text [::yowl::liberty::cell_text $gate templates]
    list [lsearch -inline [split $text \n] *clock_gating_integrated_cell*] \
        [groups $text {^        latch \(}] \
        [lsearch -inline [split $text \n] *clock_gate_enable_pin*] \
        [lsearch -inline [split $text \n] *clock_gate_out_pin*] \
        [lsearch -inline [split $text \n] {*function :*}]
} -result [list {        clock_gating_integrated_cell : "latch_posedge";} \
    [list [list {            enable : "!CLK";} {            data_in : "GATE";}]] \
    {            clock_gate_enable_pin : "true";} {            clock_gate_out_pin : "true";} {            function : "CLK&IQ";}]

test liberty-cell-10 {the report is not written} -body {
    set extended [dict replace $flop report {CLK-Q {slowest side state kept}}]
    expr {[::yowl::liberty::cell_text $extended first] eq [::yowl::liberty::cell_text $flop second]}
} -result 1

test liberty-cell-11 {a group key that no writer takes is refused, not dropped} -body {
    ::yowl::liberty::cell_text [arc_set $flop 0 comment {a key no writer takes}] templates
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge): unknown key comment}

# cell checks

test liberty-check-1 {the made-up cells pass} -body {
    list [::yowl::tables::check $flop] [::yowl::tables::check $gate]
} -result {{} {}}

test liberty-check-1b {an index whose entries meet after rounding to seven digits fails in the writer} -body {
    ::yowl::liberty::cell_text [arc_set $flop 0 index_1 {0.01 0.5000000001 0.5000000004}] templates
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge): index_1 is written as 0.5 then 0.5}

test liberty-check-2 {an index with a repeated entry fails} -body {
    ::yowl::tables::check [arc_set $flop 0 index_1 {0.01 0.5 0.5}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table cell_rise: index_1 does not increase strictly (0.5 then 0.5)}

test liberty-check-3 {a decreasing load index fails} -body {
    ::yowl::tables::check [arc_set $flop 1 index_2 {0.0005 0.2 0.05}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc RESET_B to Q (clear) table cell_fall: index_2 does not increase strictly (0.2 then 0.05)}

test liberty-check-4 {an index just increasing passes} -body {
    ::yowl::tables::check [arc_set $flop 0 index_1 {0.01 0.5 0.5000001}]
} -result {}

test liberty-check-5 {a short row fails} -body {
    ::yowl::tables::check [table_row $flop 0 rise_transition 1 {0.036 0.229}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table rise_transition: row 2 has 2 entries for 3 index entries}

test liberty-check-6 {a long row fails} -body {
    ::yowl::tables::check [table_row $flop 2 fall_constraint 0 {0.198 0.389 0.655 0.9}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin D arc CLK to D (setup_rising) table fall_constraint: row 1 has 4 entries for 3 index entries}

test liberty-check-7 {a missing row fails} -body {
    set grid [dict get [group $flop 0] tables cell_fall]
    ::yowl::tables::check [arc_set $flop 0 tables cell_fall [lrange $grid 0 1]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table cell_fall: 2 rows for 3 index entries}

test liberty-check-8 {a short one-dimensional table fails} -body {
    ::yowl::tables::check [arc_set $flop 4 tables rise_constraint {0.187 0.302}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin CLK arc CLK to CLK (min_pulse_width) table rise_constraint: row 1 has 2 entries for 3 index entries}

test liberty-check-9 {NaN in a table fails} -body {
    ::yowl::tables::check [table_entry $flop 0 cell_fall 1 2 NaN]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table cell_fall: row 2 entry 'NaN' is not a finite number}

test liberty-check-10 {Inf in a table fails} -body {
    ::yowl::tables::check [table_entry $flop 3 rise_constraint 0 0 -Inf]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin D arc CLK to D (hold_rising) table rise_constraint: row 1 entry '-Inf' is not a finite number}

test liberty-check-11 {a word in a table fails} -body {
    ::yowl::tables::check [table_entry $flop 0 cell_rise 0 1 fast]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table cell_rise: row 1 entry 'fast' is not a finite number}

test liberty-check-12 {NaN in an index fails} -body {
    ::yowl::tables::check [arc_set $flop 0 index_2 {0.0005 NaN 0.2}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table cell_rise: index_2 entry 'NaN' is not a finite number}

test liberty-check-13 {a zero input transition fails} -body {
    ::yowl::tables::check [arc_set $flop 0 index_1 {0 0.5 1.5}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table cell_rise: index_1 starts at a transition of 0, which must be above 0}

test liberty-check-14 {a small positive input transition passes} -body {
    ::yowl::tables::check [arc_set $flop 0 index_1 {0.000001 0.5 1.5}]
} -result {}

test liberty-check-15 {a zero output transition fails} -body {
    ::yowl::tables::check [table_entry $flop 1 fall_transition 0 0 0]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc RESET_B to Q (clear) table fall_transition: row 1 holds a transition of 0, which must be above 0}

test liberty-check-16 {a negative output transition fails} -body {
    ::yowl::tables::check [table_entry $flop 0 rise_transition 2 2 -0.812]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table rise_transition: row 3 holds a transition of -0.812, which must be above 0}

test liberty-check-17 {a small positive output transition passes} -body {
    ::yowl::tables::check [table_entry $flop 0 rise_transition 0 0 0.000001]
} -result {}

test liberty-check-18 {a negative load fails and a zero load passes} -body {
    list [catch {::yowl::tables::check [arc_set $flop 0 index_2 {-0.0001 0.05 0.2}]} message] $message \
        [::yowl::tables::check [arc_set $flop 0 index_2 {0 0.05 0.2}]]
} -result {1 {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table cell_rise: index_2 starts at a load of -0.0001, which must not be negative} {}}

test liberty-check-19 {negative constraint values pass} -body {
    ::yowl::tables::check [table_entry $flop 2 rise_constraint 0 0 -0.2]
} -result {}

test liberty-check-20 {an input without capacitance fails} -body {
    ::yowl::tables::check [without $flop pins D capacitance]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin D: no capacitance}

test liberty-check-21 {a zero capacitance fails} -body {
    ::yowl::tables::check [with $flop pins RESET_B capacitance 0]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin RESET_B: capacitance '0' is not a positive number}

test liberty-check-22 {an output without function fails} -body {
    ::yowl::tables::check [without $flop pins Q function]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q: no function}

test liberty-check-23 {an output without max_capacitance fails} -body {
    ::yowl::tables::check [without $flop pins Q max_capacitance]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q: no max_capacitance}

test liberty-check-24 {a pin without direction fails} -body {
    ::yowl::tables::check [without $flop pins CLK direction]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin CLK: no direction}

test liberty-check-25 {an arc without when fails} -body {
    ::yowl::tables::check [arc_unset $flop 0 when]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge): no when}

test liberty-check-26 {an arc with an empty when fails} -body {
    ::yowl::tables::check [arc_set $flop 2 when {}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin D arc CLK to D (setup_rising): no when}

test liberty-check-27 {an arc without related_pin, timing_type or timing_sense fails} -body {
    lmap key {related_pin timing_type timing_sense} {
        catch {::yowl::tables::check [arc_unset $flop 1 $key]} message
        set message
    }
} -result {{sky130_fd_sc_hd__dfrtp_4 pin Q arc ? to Q (clear): no related_pin} {sky130_fd_sc_hd__dfrtp_4 pin Q arc RESET_B to Q (?): no timing_type} {sky130_fd_sc_hd__dfrtp_4 pin Q arc RESET_B to Q (clear): no timing_sense}}

test liberty-check-28 {a timing_sense that is not a unateness fails} -body {
    ::yowl::tables::check [arc_set $flop 0 timing_sense rising]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge): timing_sense 'rising' is not a unateness}

test liberty-check-29 {a related pin that the cell lacks fails} -body {
    ::yowl::tables::check [arc_set $flop 0 related_pin CK]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CK to Q (rising_edge): related_pin CK is not a pin of the cell}

test liberty-check-30 {an unknown table kind, or a power table in a timing group, fails} -body {
    list [catch {::yowl::tables::check [arc_set $flop 0 tables rise_energy {{1 2 3} {1 2 3} {1 2 3}}]} unknown] $unknown \
        [catch {::yowl::tables::check [arc_set $flop 0 tables rise_power {{1 2 3} {1 2 3} {1 2 3}}]} power] $power
} -result {1 {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table rise_energy: unknown table kind} 1 {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) table rise_power: timing_type rising_edge does not take a power table}}

test liberty-check-31 {a delay table on an input fails} -body {
    ::yowl::tables::check [arc_set $flop 0 pin D]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin D arc CLK to D (rising_edge) table cell_rise: a delay table belongs on an output, D is an input}

test liberty-check-32 {an ff without clocked_on fails} -body {
    ::yowl::tables::check [without $flop storage clocked_on]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: ff storage has no clocked_on}

test liberty-check-33 {a latch without data_in fails} -body {
    ::yowl::tables::check [without $gate storage data_in]
} -returnCodes error -result {sky130_fd_sc_hd__dlclkp_2: latch storage has no data_in}

test liberty-check-34 {a misspelled storage attribute fails} -body {
    ::yowl::tables::check [with $flop storage claer !RESET_B]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: ff storage has an unknown attribute claer}

test liberty-check-35 {a cell without area fails} -body {
    ::yowl::tables::check [dict remove $flop area]
} -returnCodes error -result {the cell tables have no area}

test liberty-check-36 {tables that are not a dict fail} -body {
    ::yowl::tables::check {cell sky130_fd_sc_hd__dfrtp_4 area}
} -returnCodes error -result {the cell tables are not a dict}

test liberty-check-37 {pin attributes for a missing pin fail} -body {
    ::yowl::tables::check [with $gate pin_attributes ENABLE {clock_gate_enable_pin true}]
} -returnCodes error -result {sky130_fd_sc_hd__dlclkp_2: pin_attributes name ENABLE, which is not a pin}

test liberty-check-38 {cell_text refuses a garbled cell} -body {
    ::yowl::liberty::cell_text [arc_unset $flop 0 when] templates
} -returnCodes error -match glob -result {*no when}

# templates

test liberty-template-1 {template names follow cell and grid size} -body {
    list [::yowl::liberty::template_name sky130_fd_sc_hd__dfrtp_4 7 7] \
        [::yowl::liberty::template_name sky130_fd_sc_hd__dfrtp_4 9 8 2]
} -result {del_dfrtp_4_7x7 del_dfrtp_4_9x8_2}

test liberty-template-2 {arcs with identical indices share one template} -body {
    set templates {}
    ::yowl::liberty::cell_text $flop templates
    lsort [dict keys $templates]
} -result {del_dfrtp_4_3x3 ecsm_voltage_11 vio_dfrtp_4_3 vio_dfrtp_4_3x3}

test liberty-template-3 {two same-size grids get distinct names in order of first use} -body {
    set templates {}
    set text [::yowl::liberty::cell_text [arc_set $flop 1 index_2 {0.0005 0.04 0.2}] templates]
    set bodies [groups $text {^            timing \(\) \{$}]
    list [dict get $templates del_dfrtp_4_3x3 index_2] [dict get $templates del_dfrtp_4_3x3_2 index_2] \
        [regexp -all {del_dfrtp_4_3x3"} [join [lindex $bodies 3] \n]] \
        [regexp -all {del_dfrtp_4_3x3_2"} [join [lindex $bodies 4] \n]]
} -result {{0.0005 0.05 0.2} {0.0005 0.04 0.2} 4 2}

test liberty-template-4 {the other arc order swaps the names} -body {
    set changed [arc_set $flop 1 index_2 {0.0005 0.04 0.2}]
    set timing [dict get $changed timing]
    dict set changed timing [dict merge [dict create RESET_B-Q [dict get $timing RESET_B-Q]] $timing]
    set templates {}
    ::yowl::liberty::cell_text $changed templates
    list [dict get $templates del_dfrtp_4_3x3 index_2] [dict get $templates del_dfrtp_4_3x3_2 index_2]
} -result {{0.0005 0.04 0.2} {0.0005 0.05 0.2}}

test liberty-template-5 {a third grid of the same size gets _3} -body {
    set changed [arc_set $flop 1 index_2 {0.0005 0.04 0.2}]
    set extra [group $changed 0]
    dict set extra index_1 {0.02 0.5 1.5}
    dict set extra when RESET_B&D
    dict set changed timing extra [list $extra]
    set templates {}
    ::yowl::liberty::cell_text $changed templates
    dict get $templates del_dfrtp_4_3x3_3 index_1
} -result {0.02 0.5 1.5}

test liberty-template-6 {templates are named per cell} -body {
    set templates {}
    ::yowl::liberty::cell_text $flop templates
    ::yowl::liberty::cell_text $gate templates
    lsort [dict keys $templates]
} -result {del_dfrtp_4_3x3 del_dlclkp_2_3x3 ecsm_voltage_11 vio_dfrtp_4_3 vio_dfrtp_4_3x3 vio_dlclkp_2_3x3}

# libraries

test liberty-library-1 {a library holds the header, every template, the cells and a closing brace} -body {
    set text [::yowl::liberty::library_text $header $libname [list $flop $gate]]
    list [expr {[lindex [split $text \n] 0] eq "library (\"yowl_tt_025C_1v80\") \{"}] \
        [regexp -all -line {^    lu_table_template \(} $text] \
        [regexp -all -inline -line {^    cell \("[^"]+"\)} $text] \
        [string range $text end-1 end]
} -result [list 1 6 {{    cell ("sky130_fd_sc_hd__dfrtp_4")} {    cell ("sky130_fd_sc_hd__dlclkp_2")}} "\}\n"]

test liberty-library-2 {a cell given twice fails} -body {
    ::yowl::liberty::library_text $header $libname [list $flop $flop]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 is given twice}

test liberty-library-3 {a library with no cell fails} -body {
    ::yowl::liberty::library_text $header $libname {}
} -returnCodes error -result {no cell to write into yowl_tt_025C_1v80}

test liberty-library-4 {a garbled cell stops the library} -body {
    ::yowl::liberty::library_text $header $libname [list $gate [without $flop pins D capacitance]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin D: no capacitance}

test liberty-write-1 {write_cell names the library after the default operating condition} -body {
    set path [file join $scratch write one.lib]
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $path $header
    expr {[read_text $path] eq [::yowl::liberty::library_text $header yowl_tt_025C_1v80 [list $flop]]}
} -result 1

# the write stage on a tables file of tests/cases, in a build folder of its own
test liberty-write-2 {yowl write turns build/tables/CELL.tcl into build/lib/cells/CELL.lib} -setup {
    set saved $::yowl::build
    set ::yowl::build [file join $scratch build]
    ::yowl::kit::write_facts [::yowl::util::build_dir kit header.tcl] "test header" $header
    file mkdir [::yowl::util::build_dir tables]
    file copy -force [file join $cases dfrtp_4.tcl] [::yowl::tables::path sky130_fd_sc_hd__dfrtp_4]
} -body {
    ::yowl::liberty::main sky130_fd_sc_hd__dfrtp_4
    expr {[read_text [::yowl::util::build_dir lib cells sky130_fd_sc_hd__dfrtp_4.lib]] eq
        [::yowl::liberty::library_text $header yowl_tt_025C_1v80 [list $flop]]}
} -cleanup {
    set ::yowl::build $saved
} -output "sky130_fd_sc_hd__dfrtp_4: written to [file join $scratch build lib cells sky130_fd_sc_hd__dfrtp_4.lib]\n" -result 1

test liberty-write-3 {yowl write without a tables file fails naming it} -setup {
    set saved $::yowl::build
    set ::yowl::build [file join $scratch build]
} -body {
    ::yowl::liberty::main sky130_fd_sc_hd__dfxbp_1
} -cleanup {
    set ::yowl::build $saved
} -returnCodes error -result "cannot read [file join $scratch build tables sky130_fd_sc_hd__dfxbp_1.tcl]"

test liberty-write-4 {a missing tables file fails} -body {
    ::yowl::liberty::write_cell [file join $scratch nothing.tcl] [file join $scratch write nothing.lib] $header
} -returnCodes error -result "cannot read [file join $scratch nothing.tcl]"

test liberty-write-5 {a garbled tables file fails with its name and writes nothing} -body {
    set tables [file join $scratch garbled.tcl]
    write_text $tables [::yowl::tables::seal [without $flop pins Q function]]
    set path [file join $scratch write garbled.lib]
    list [catch {::yowl::liberty::write_cell $tables $path $header} message] $message [file exists $path]
} -result [list 1 "[file join $scratch garbled.tcl]: sky130_fd_sc_hd__dfrtp_4 pin Q: no function" 0]

test liberty-write-6 {a tables file that is not a dict fails} -body {
    set tables [file join $scratch odd.tcl]
    write_text $tables [::yowl::tables::seal "cell sky130_fd_sc_hd__dfrtp_4 area\n"]
    ::yowl::liberty::write_cell $tables [file join $scratch write odd.lib] $header
} -returnCodes error -result "[file join $scratch odd.tcl] is not a Tcl dict"

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# A tables file cut after line 11, with one digit of a cell_rise value changed, and with its
# sha256 line removed. Each write is refused naming the tables file and leaves the earlier
# Liberty file and nothing else in build/lib/cells.
test liberty-write-7 {a refused tables file keeps the earlier Liberty file byte for byte} -setup {
    set saved $::yowl::build
    set ::yowl::build [file join $scratch refused]
    ::yowl::kit::write_facts [::yowl::util::build_dir kit header.tcl] "test header" $header
    set tables_path [::yowl::tables::path sky130_fd_sc_hd__dfrtp_4]
    set library [::yowl::util::build_dir lib cells sky130_fd_sc_hd__dfrtp_4.lib]
    ::yowl::tables::write $tables_path $flop test
    ::yowl::liberty::write_cell $tables_path $library [::yowl::kit::load_header]
} -body {
    set good [read_bytes $tables_path]
    set earlier [read_bytes $library]
    set lines [split $good \n]
    set body_end [string last "# sha256" $good]
    regexp -indices {cell_rise \{\{0\.(\d)} $good -> digit
    set at [lindex $digit 0]
    set results {}
    foreach damaged [list "[join [lrange $lines 0 10] \n]\n" \
            [string replace $good $at $at [expr {([string index $good $at] + 5) % 10}]] \
            [string range $good 0 $body_end-1]] {
        write_text $tables_path $damaged
        set code [catch {::yowl::liberty::main sky130_fd_sc_hd__dfrtp_4} message options]
        lappend results [list $code [dict get $options -errorcode] [string map [list $tables_path TABLES] $message] \
            [expr {[read_bytes $library] eq $earlier}] [glob -tails -directory [file dirname $library] *]]
    }
    set results
} -cleanup {
    set ::yowl::build $saved
} -result {{1 YOWL {TABLES: the last line is not the sha256 line, so the file is cut or older than the digest} 1 sky130_fd_sc_hd__dfrtp_4.lib} {1 YOWL {TABLES: the sha256 line does not match the body, so the file changed after it was written} 1 sky130_fd_sc_hd__dfrtp_4.lib} {1 YOWL {TABLES: the last line is not the sha256 line, so the file is cut or older than the digest} 1 sky130_fd_sc_hd__dfrtp_4.lib}}

# merge

test liberty-merge-1 {two cell files with the same header merge into one library} -body {
    lassign [sample_files] cell merged
    expr {[read_text $merged] eq [::yowl::liberty::library_text $header $libname [list $flop $gate]]}
} -result 1

test liberty-merge-2 {merge_main takes OUT LIBNAME CELLFILE...} -body {
    set first [file join $scratch merge a.lib]
    set second [file join $scratch merge b.lib]
    ::yowl::liberty::write_cell [file join $cases dlclkp_2.tcl] $first $header
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $second $header
    set out [file join $scratch merge out.lib]
    ::yowl::merge::main $out other_name $first $second
    set text [read_text $out]
    list [expr {[lindex [split $text \n] 0] eq "library (\"other_name\") \{"}] \
        [regexp -all -inline -line {^    cell \("[^"]+"\)} $text]
} -result {1 {{    cell ("sky130_fd_sc_hd__dlclkp_2")} {    cell ("sky130_fd_sc_hd__dfrtp_4")}}}

test liberty-merge-3 {merge_main without cell files fails} -body {
    ::yowl::merge::main [file join $scratch merge none.lib] $libname
} -returnCodes error -result {usage: yowl merge OUT LIBNAME CELLFILE...}

test liberty-merge-4 {a missing cell file fails} -body {
    set first [file join $scratch merge a.lib]
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $first $header
    ::yowl::merge::merge [file join $scratch merge missing.lib] $libname [list $first [file join $scratch merge absent.lib]]
} -returnCodes error -result "cannot read [file join $scratch merge absent.lib]"

test liberty-merge-5 {a template of the same name with other indices fails, naming both files} -body {
    set first [file join $scratch merge a.lib]
    set second [file join $scratch merge clash.lib]
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $first $header
    set text [read_text $first]
    set text [string map {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfrtp_2} $text]
    set text [string map [list "index_2 (\"0.0005, 0.05, 0.2\");\n    \}" "index_2 (\"0.0005, 0.06, 0.2\");\n    \}"] $text]
    write_text $second $text
    ::yowl::merge::merge [file join $scratch merge clash_out.lib] $libname [list $first $second]
} -returnCodes error -result "template del_dfrtp_4_3x3 differs between [file join $scratch merge a.lib] and [file join $scratch merge clash.lib]"

test liberty-merge-6 {a header that differs fails} -body {
    set first [file join $scratch merge a.lib]
    set second [file join $scratch merge warm.lib]
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $first $header
    ::yowl::liberty::write_cell [file join $cases dlclkp_2.tcl] $second [with $header nom_temperature 26]
    ::yowl::merge::merge [file join $scratch merge warm_out.lib] $libname [list $first $second]
} -returnCodes error -result "[file join $scratch merge warm.lib]: header differs from the header of [file join $scratch merge a.lib]"

test liberty-merge-7 {a cell in two files fails} -body {
    set first [file join $scratch merge a.lib]
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $first $header
    ::yowl::merge::merge [file join $scratch merge twice.lib] $libname [list $first $first]
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__dfrtp_4 is in both *}

test liberty-merge-8 {a file not in the writer's form fails} -body {
    set first [file join $scratch merge a.lib]
    ::yowl::liberty::write_cell [file join $cases dfrtp_4.tcl] $first $header
    set cut [file join $scratch merge cut.lib]
    set lines [split [read_text $first] \n]
    write_text $cut [join [lrange $lines 0 end-3] \n]
    set garbled [file join $scratch merge reindented.lib]
    write_text $garbled [string map {"\n    cell (" "\n  cell ("} [read_text $first]]
    set results {}
    foreach path [list $cut $garbled] {
        catch {::yowl::merge::merge [file join $scratch merge form.lib] $libname [list $first $path]} message
        lappend results [string map [list [file join $scratch merge] DIR] $message]
    }
    set results
} -match glob -result {{DIR/cut.lib: last line does not close the library group} {DIR/reindented.lib:*: line is not in the writer's form}}

test liberty-merge-9 {a file without a cell fails} -body {
    set empty [file join $scratch merge empty.lib]
    write_text $empty "[::yowl::liberty::header_text $header $libname {}]\}\n"
    ::yowl::merge::merge [file join $scratch merge empty_out.lib] $libname [list $empty]
} -returnCodes error -result "[file join $scratch merge empty.lib]: no cell group"

# readers

test liberty-sta-1 {OpenSTA reads the one-cell and the merged library with no warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta missing"
    }
    set findings {}
    foreach path [sample_files] {
        set script [file join $scratch read_[file rootname [file tail $path]].tcl]
        set cell [expr {[string match *dfrtp_4* $path] ? "sky130_fd_sc_hd__dfrtp_4" : "sky130_fd_sc_hd__dlclkp_2"}]
        write_text $script "read_liberty $path\nreport_lib_cell $::libname/$cell\n"
        set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
        if {$status || [regexp {Warning|Error} $output] || ![string match "*Cell $cell*" $output]} {
            lappend findings $path $output
        }
    }
    set findings
} -result {}

test liberty-sta-2 {OpenSTA sees every timing group of the sample} -body {
    if {[auto_execok sta] eq ""} {
        error "sta missing"
    }
    lassign [sample_files] cell merged
    set script [file join $scratch arcs.tcl]
    write_text $script "read_liberty $merged\nreport_lib_cell $::libname/sky130_fd_sc_hd__dfrtp_4\nreport_lib_cell $::libname/sky130_fd_sc_hd__dlclkp_2\n"
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    regexp -all -inline -line {^  (?:Reg Clk to Q|Reg Set/Clr|setup|hold|width|combinational)$} $output
} -result {{  width} {  setup} {  hold} {  Reg Clk to Q} {  Reg Set/Clr} {  setup} {  hold} {  combinational}}

test liberty-yosys-1 {Yosys reads the one-cell and the merged library with no warning} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys missing"
    }
    set findings {}
    foreach path [sample_files] {
        set listing [file join $scratch modules.txt]
        file delete $listing
        set status [catch {exec yosys -q -p "read_liberty -lib $path; tee -q -o $listing ls =*" 2>@1} output]
        if {$status || [regexp -nocase {warning|error} $output] || ![file exists $listing]
            || ![string match *sky130_fd_sc_hd__dfrtp_4* [read_text $listing]]} {
            lappend findings $path $output
        }
    }
    set findings
} -result {}

file delete -force $scratch
cleanupTests
