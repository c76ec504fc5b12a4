package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require yowl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases liberty]
set header [::yowl::util::read_dict [file join $cases header.tcl]]
set flop [::yowl::util::read_dict [file join $cases dfrtp_4.tcl]]
set gate [::yowl::util::read_dict [file join $cases dlclkp_2.tcl]]
set libname yowl_tt_025C_1v80

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yowl-ecsm-[pid]]
file delete -force $scratch
file mkdir $scratch

# helpers

proc clk_q {tables} {
    return [lindex [dict get $tables timing CLK-Q] 0]
}

proc with_clk_q {tables group} {
    dict set tables timing CLK-Q [list $group]
    return $tables
}

# the flop with one crossing time of CLK to Q replaced
proc crossing_set {edge row column level value} {
    set group [clk_q $::flop]
    set rows [dict get $group ecsm_waveform ${edge}_transition]
    lset rows $row $column $level $value
    dict set group ecsm_waveform ${edge}_transition $rows
    return [with_clk_q $::flop $group]
}

proc crossing {edge row column level} {
    lindex [dict get [clk_q $::flop] ecsm_waveform ${edge}_transition] $row $column $level
}

# message of a YOWL error, or what happened instead
proc refusal {script} {
    set code [catch {uplevel 1 $script} message options]
    if {$code != 1} {
        return "no error, returned [string range $message 0 60]"
    }
    if {[dict get $options -errorcode] ne "YOWL"} {
        return "not a YOWL error: $message"
    }
    return $message
}

# nothing when the checks pass, else their message
proc checked {tables} {
    if {[catch {::yowl::liberty::check_waveforms $::header $tables} message options]} {
        return [expr {[dict get $options -errorcode] eq "YOWL" ? $message : "not a YOWL error: $message"}]
    }
    return {}
}

# bodies of every group whose opening line matches the pattern, with their opening lines
proc opened {text pattern} {
    set found {}
    set depth 0
    foreach line [split $text \n] {
        if {$depth == 0 && [regexp $pattern $line]} {
            set body [list $line]
            set depth 1
            continue
        }
        if {$depth > 0} {
            lappend body $line
            incr depth [expr {[string match "*\{" $line] - [string match "*\}" [string trim $line]]}]
            if {$depth == 0} {
                lappend found $body
            }
        }
    }
    return $found
}

# Written groups

test ecsm-write-1 {every transition table of a delay group holds one waveform a point, numbered row-major} -body {
    set text [::yowl::liberty::library_text $header $libname [list $flop]]
    set numbers {}
    foreach table [opened $text {^                (rise|fall)_transition \(}] {
        lappend numbers [regexp -all -inline {ecsm_waveform \("(\d+)"\)} [join $table \n]]
    }
    lmap entry $numbers {lmap {match number} $entry {set number}}
} -result {{0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8}}

test ecsm-write-2 {point 5 holds slew 1, load 2, its times as printed and the template's voltages} -body {
    set text [::yowl::liberty::library_text $header $libname [list $flop]]
    set table [lindex [opened $text {^                fall_transition \(}] 0]
    set waveform [lindex [opened [join $table \n] {^                    ecsm_waveform \("5"\)}] 0]
    list [lindex $waveform 1] [lindex $waveform 2] \
        [lmap time [lindex [dict get [clk_q $flop] ecsm_waveform fall_transition] 1 2] {::yowl::liberty::format_value $time}]
} -result [list {                        index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");} \
    {                        values ("1.0375, 0.991333, 0.899, 0.806667, 0.714333, 0.622, 0.529667, 0.437333, 0.345, 0.252667, 0.2065");} \
    {1.0375 0.991333 0.899 0.806667 0.714333 0.622 0.529667 0.437333 0.345 0.252667 0.2065}]

test ecsm-write-3 {the header declares the voltages once, in a normalized_voltage template} -body {
    set text [::yowl::liberty::library_text $header $libname [list $flop $gate]]
    list [llength [regexp -all -inline -line {^    lu_table_template \("ecsm_voltage_11"\)} $text]] \
        [lrange [lindex [opened $text {^    lu_table_template \("ecsm_voltage_11"\)}] 0] 1 2]
} -result {1 {{        variable_1 : "normalized_voltage";} {        index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");}}}

test ecsm-write-4 {delay tables and constraint groups carry no waveform} -body {
    set text [::yowl::liberty::library_text $header $libname [list $flop]]
    set counts {}
    foreach pattern {{^                cell_(rise|fall) \(} {^                (rise|fall)_constraint \(}} {
        lappend counts [regexp -all {ecsm_waveform} [join [concat {*}[opened $text $pattern]] \n]]
    }
    list $counts [regexp -all {ecsm_waveform \(} $text]
} -result {{0 0} 27}

test ecsm-write-5 {CLK to GCLK as combinational_rise and combinational_fall groups carries waveforms too} -body {
    set group [lindex [dict get $gate timing CLK-GCLK] 0]
    set rise [dict replace $group timing_type combinational_rise \
        tables [dict filter [dict get $group tables] key *rise*] \
        ecsm_waveform [dict filter [dict get $group ecsm_waveform] key rise*]]
    set fall [dict replace $group timing_type combinational_fall \
        tables [dict filter [dict get $group tables] key *fall*] \
        ecsm_waveform [dict filter [dict get $group ecsm_waveform] key fall*]]
    set split [dict replace $gate timing [dict replace [dict get $gate timing] CLK-GCLK [list $rise $fall]]]
    set text [::yowl::liberty::library_text $header $libname [list $split]]
    lmap table [opened $text {^                (rise|fall)_transition \(}] {
        list [regexp -inline {(?:rise|fall)_transition} [lindex $table 0]] [regexp -all {ecsm_waveform \(} [join $table \n]]
    }
} -result {{rise_transition 9} {fall_transition 9}}

test ecsm-write-6 {OpenSTA reads a library with waveforms with no warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta missing"
    }
    set path [file join $scratch both.lib]
    ::yowl::util::write_file $path [::yowl::liberty::library_text $header $libname [list $flop $gate]]
    set script [file join $scratch read.tcl]
    ::yowl::util::write_file $script "read_liberty $path\nreport_lib_cell $libname/sky130_fd_sc_hd__dfrtp_4\n"
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp {Warning|Error} $output] [string match "*Cell sky130_fd_sc_hd__dfrtp_4*" $output]
} -result {0 1}

# Writer's checks

test ecsm-check-1 {the case cells pass} -body {
    list [checked $flop] [checked $gate]
} -result {{} {}}

test ecsm-check-2 {a 0.5 crossing one printed digit off the delay passes, two digits off fails} -body {
    # CLK to Q rise at slew 1, load 2 has a delay of 0.682 ns
    list [checked [crossing_set rise 1 2 5 0.6820001]] [checked [crossing_set rise 1 2 5 0.6820002]] \
        [checked [crossing_set rise 1 2 5 0.6819998]]
} -result {{} {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B rise point 5 (slew 0.5, load 0.2): the 0.5 crossing 0.6820002 ns is not cell_rise 0.682 ns} {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B rise point 5 (slew 0.5, load 0.2): the 0.5 crossing 0.6819998 ns is not cell_rise 0.682 ns}}

test ecsm-check-3 {an 0.8 - 0.2 span off the transition by more than its printed digits fails} -body {
    # fall at slew 0, load 1: 0.2 crossing 0.45, 0.8 crossing 0.292, transition 0.158; the limit
    # is half a digit of each crossing and of the transition, 1.5e-7 ns
    set inside [expr {[crossing fall 0 1 8] + 1.0e-7}]
    set past [expr {[crossing fall 0 1 8] - 2.0e-7}]
    list [checked [crossing_set fall 0 1 8 $inside]] [checked [crossing_set fall 0 1 8 $past]]
} -result {{} {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B fall point 1 (slew 0.01, load 0.05): the 0.2 to 0.8 span 0.1580002 ns is not fall_transition 0.158 ns}}

test ecsm-check-4 {one time out of order fails, in either edge, and an equal time passes} -body {
    set results {}
    lappend results [checked [crossing_set rise 2 0 1 [crossing rise 2 0 0]]]
    lappend results [checked [crossing_set rise 2 0 1 [expr {[crossing rise 2 0 0] - 0.001}]]]
    lappend results [checked [crossing_set fall 2 0 10 [expr {[crossing fall 2 0 9] + 0.001}]]]
    set results
} -result {{} {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B rise point 6 (slew 1.5, load 0.0005): the 0.1 crossing 0.368 ns is out of order after 0.369 ns} {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B fall point 6 (slew 1.5, load 0.0005): the 0.95 crossing 0.415333 ns is out of order after 0.414333 ns}}

test ecsm-check-5 {a missing point, a missing row and a missing edge each fail} -body {
    set group [clk_q $flop]
    set rows [dict get $group ecsm_waveform rise_transition]
    set results {}
    lappend results [checked [with_clk_q $flop [dict replace $group ecsm_waveform \
        [dict replace [dict get $group ecsm_waveform] rise_transition [lreplace $rows 1 1 [lrange [lindex $rows 1] 0 1]]]]]]
    lappend results [checked [with_clk_q $flop [dict replace $group ecsm_waveform \
        [dict replace [dict get $group ecsm_waveform] rise_transition [lrange $rows 0 1]]]]]
    lappend results [checked [with_clk_q $flop [dict replace $group ecsm_waveform \
        [dict remove [dict get $group ecsm_waveform] fall_transition]]]]
    lappend results [checked [with_clk_q $flop [dict remove $group ecsm_waveform]]]
    set results
} -result {{sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) ecsm_waveform of rise_transition: row 2 has 2 entries for 3 index entries} {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) ecsm_waveform of rise_transition: 2 rows for 3 index entries} {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B: fall_transition has no waveforms} {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B: rise_transition has no waveforms}}

test ecsm-check-6 {a point with one time too few fails} -body {
    set group [clk_q $flop]
    set rows [dict get $group ecsm_waveform fall_transition]
    lset rows 0 0 [lrange [lindex $rows 0 0] 0 end-1]
    checked [with_clk_q $flop [dict replace $group ecsm_waveform [dict replace [dict get $group ecsm_waveform] fall_transition $rows]]]
} -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) ecsm_waveform of fall_transition: row 1 holds '0.29775 0.295333 0.2905 0.285667 0.280833 0.276 0.271167 0.266333 0.2615 0.256667', not 11 crossing times}

test ecsm-check-7 {voltages that decrease once fail} -body {
    checked [dict replace $flop normalized_voltage {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.95 0.9}]
} -match glob -result {*normalized_voltage*0.95*0.9*}

test ecsm-check-8 {swapped rise and fall waveforms fail at the first 0.5 crossing} -body {
    set group [clk_q $flop]
    set waveforms [dict get $group ecsm_waveform]
    dict set group ecsm_waveform [dict create rise_transition [dict get $waveforms fall_transition] \
        fall_transition [dict get $waveforms rise_transition]]
    checked [with_clk_q $flop $group]
} -result {sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B rise point 0 (slew 0.01, load 0.0005): the 0.5 crossing 0.276 ns is not cell_rise 0.251 ns}

test ecsm-check-9 {a threshold the voltages lack fails, naming the header key} -body {
    checked [dict replace $flop normalized_voltage {0.05 0.1 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.97}]
} -result {the header's slew_lower_threshold_pct_rise of 20 % is not among the normalized voltages 0.05, 0.1, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.97}

test ecsm-check-10 {waveforms on a constraint group fail} -body {
    set setup [lindex [dict get $flop timing CLK-D/setup_rising] 0]
    dict set setup ecsm_waveform {}
    checked [dict replace $flop timing [dict replace [dict get $flop timing] CLK-D/setup_rising [list $setup]]]
} -result {sky130_fd_sc_hd__dfrtp_4 arc CLK to D (setup_rising) is no delay arc but carries waveforms}

test ecsm-check-11 {a cell that fails its checks is not written and the earlier file stays} -body {
    set tables_path [file join $scratch swapped.tcl]
    set group [clk_q $flop]
    set rows [dict get $group ecsm_waveform rise_transition]
    lset rows 0 0 5 0.3
    dict set group ecsm_waveform rise_transition $rows
    ::yowl::tables::write $tables_path [with_clk_q $flop $group] test
    set path [file join $scratch kept.lib]
    ::yowl::util::write_file $path "earlier\n"
    list [refusal {::yowl::liberty::write_cell $tables_path $path $header}] [::yowl::util::read_file $path]
} -match glob -result {{*swapped.tcl: sky130_fd_sc_hd__dfrtp_4 arc CLK to Q (rising_edge) when RESET_B rise point 0 (slew 0.01, load 0.0005): the 0.5 crossing 0.3 ns is not cell_rise 0.251 ns} {earlier
}}

test ecsm-check-12 {a derate of 0.5 halves the span that must equal the transition} -body {
    list [checked $flop] [checked [with_clk_q $flop [clk_q $flop]]] \
        [string match {*span*is not rise_transition*} [refusal {::yowl::liberty::check_waveforms [dict replace $::header slew_derate_from_library 0.5] $::flop}]]
} -result {{} {} 1}

file delete -force $scratch
cleanupTests
