package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set cases [file join [file dirname [file normalize [info script]]] cases]
set flop [::yowl::util::read_dict [file join $cases liberty dfrtp_4.tcl]]
set header [::yowl::util::read_dict [file join $cases liberty header.tcl]]
set scratch [file join [::tcltest::temporaryDirectory] tables-[pid]]

# CLK to Q of the case flop with two crossing times an entry (at 0.2 and 0.8 of VDD)
proc with_waveforms {tables rows} {
    set tables [dict replace $tables normalized_voltage {0.2 0.8}]
    set group [lindex [dict get $tables timing CLK-Q] 0]
    dict set group ecsm_waveform [dict create rise_transition $rows]
    dict set tables timing CLK-Q [list $group]
    return $tables
}

set rising {{{0.2 0.3} {0.3 0.5} {0.5 1.1}} {{0.3 0.4} {0.4 0.6} {0.6 1.2}} {{0.4 0.5} {0.5 0.7} {0.7 1.3}}}

proc check_file {text} {
    set path [file join $::scratch case.tcl]
    ::yowl::util::write_file $path $text
    ::yowl::tables::read $path
}

test tables-read-1 {the case file passes and reads back through write} -body {
    set path [file join $scratch written.tcl]
    ::yowl::tables::write $path $flop test
    expr {[::yowl::tables::read $path] eq $flop}
} -result 1

test tables-read-2 {a section missing fails naming the file and the section} -body {
    check_file [dict remove $flop timing]
} -returnCodes error -result "[file join $scratch case.tcl]: the cell tables have no timing"

test tables-read-3 {a garbled number fails naming group and table} -body {
    set group [lindex [dict get $flop timing RESET_B-Q] 0]
    dict set group tables cell_fall {{0.331 0.428 0.606} {0.412 0.5o9 0.688} {0.537 0.634 0.813}}
    check_file [dict replace $flop timing [dict replace [dict get $flop timing] RESET_B-Q [list $group]]]
} -returnCodes error -result "[file join $scratch case.tcl]: sky130_fd_sc_hd__dfrtp_4 pin Q arc RESET_B to Q (clear) table cell_fall: row 2 entry '0.5o9' is not a finite number"

test tables-read-4 {an index longer than its rows fails} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    dict set group index_2 {0.0005 0.05 0.2 0.4}
    check_file [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q [list $group]]]
} -returnCodes error -match glob -result {*table cell_rise: row 1 has 3 entries for 4 index entries}

test tables-read-5 {a missing file fails} -body {
    ::yowl::tables::read [file join $scratch absent.tcl]
} -returnCodes error -result "cannot read [file join $scratch absent.tcl]"

test tables-check-1 {an unknown section fails} -body {
    ::yowl::tables::check [dict replace $flop leakage {}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: unknown section leakage}

test tables-check-2 {normalized_voltage must increase strictly and lie inside 0 to 1} -body {
    list [catch {::yowl::tables::check [dict replace $flop normalized_voltage {0.8 0.5 0.2}]} first] $first \
        [catch {::yowl::tables::check [dict replace $flop normalized_voltage {0.5 1.0}]} second] $second \
        [catch {::yowl::tables::check [dict replace $flop normalized_voltage {0 0.5}]} third] $third
} -result {1 {sky130_fd_sc_hd__dfrtp_4 normalized_voltage: values does not increase strictly (0.8 then 0.5)} 1 {sky130_fd_sc_hd__dfrtp_4: normalized_voltage runs from 0.5 to 1.0, not inside 0 to 1} 1 {sky130_fd_sc_hd__dfrtp_4: normalized_voltage runs from 0 to 0.5, not inside 0 to 1}}

test tables-check-3 {waveform rows pass with one crossing time per normalized voltage} -body {
    ::yowl::tables::check [with_waveforms $flop $rising]
} -result {}

test tables-check-4 {a waveform entry with one time too few fails} -body {
    set rows $rising
    lset rows 2 1 {0.5}
    ::yowl::tables::check [with_waveforms $flop $rows]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (rising_edge) ecsm_waveform of rise_transition: row 3 holds '0.5', not 2 crossing times}

test tables-check-5 {a waveform row short of the load index fails} -body {
    set rows $rising
    lset rows 0 [lrange [lindex $rows 0] 0 1]
    ::yowl::tables::check [with_waveforms $flop $rows]
} -returnCodes error -match glob -result {*ecsm_waveform of rise_transition: row 1 has 2 entries for 3 index entries}

test tables-check-6 {a waveform beside a table the group lacks fails} -body {
    set tables [with_waveforms $flop $rising]
    set group [lindex [dict get $tables timing RESET_B-Q] 0]
    dict set group ecsm_waveform [dict create rise_transition $rising]
    ::yowl::tables::check [dict replace $tables timing [dict replace [dict get $tables timing] RESET_B-Q [list $group]]]
} -returnCodes error -match glob -result {*ecsm_waveform of rise_transition, which is not a transition table of the group}

test tables-check-7 {an arc with no timing group fails} -body {
    ::yowl::tables::check [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q {}]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: arc CLK-Q has no timing group}

test tables-groups-1 {groups come arc by arc in file order} -body {
    lmap group [::yowl::tables::groups $flop] {dict get $group timing_type}
} -result {rising_edge clear setup_rising hold_rising min_pulse_width}

test tables-power-1 {internal power is written on its output with related_pin, when and a power_lut_template} -body {
    set power {CLK-Q {{pin Q related_pin CLK when RESET_B index_1 {0.01 0.5} index_2 {0.001 0.01}
        tables {rise_power {{0.011 0.012} {0.013 0.014}} fall_power {{0.021 0.022} {0.023 0.024}}}}}}
    set templates {}
    set text [::yowl::liberty::cell_text [dict replace $flop internal_power $power] templates]
    list [regexp {internal_power \(\) \{\n +related_pin : "CLK";\n +when : "RESET_B";\n +rise_power \("pwr_dfrtp_4_2x2"\)} $text] \
        [regexp {values \("0.021, 0.022", \\\n +"0.023, 0.024"\)} $text] \
        [regexp {power_lut_template \("pwr_dfrtp_4_2x2"\)} [::yowl::liberty::header_text $header yowl $templates]]
} -result {1 1 1}

# the rise and fall arcs of a clock gate, on indices of their own, in both orders of the arcs
test tables-power-3 {power of a rise arc and a fall arc under one related pin and when is one group, each table on its own index} -body {
    set rise {pin Q related_pin CLK when RESET_B index_1 {0.01 0.5} index_2 {0.001 0.01} tables {rise_power {{0.011 0.012} {0.013 0.014}}}}
    set fall {pin Q related_pin CLK when RESET_B index_1 {0.01 0.2 0.5} index_2 {0.001 0.01} tables {fall_power {{0.021 0.022} {0.023 0.024} {0.025 0.026}}}}
    set results {}
    foreach power [list [list CLK-Q [list $rise] RESET_B-Q [list $fall]] [list CLK-Q [list $fall] RESET_B-Q [list $rise]]] {
        set templates {}
        set text [::yowl::liberty::cell_text [dict replace $flop internal_power $power] templates]
        lappend results [regexp -all {internal_power \(\)} $text] \
            [regexp {internal_power \(\) \{\n +related_pin : "CLK";\n +when : "RESET_B";\n +rise_power \("pwr_dfrtp_4_2x2"\) \{\n +index_1 \("0.01, 0.5"\);[^\}]*\}\n +fall_power \("pwr_dfrtp_4_3x2"\) \{\n +index_1 \("0.01, 0.2, 0.5"\);} $text]
    }
    set results
} -result {1 1 1 1}

test tables-power-4 {two rise_power tables under one related pin and when fail} -body {
    set rise {pin Q related_pin CLK when RESET_B index_1 {0.01 0.5} index_2 {0.001 0.01} tables {rise_power {{0.011 0.012} {0.013 0.014}}}}
    ::yowl::tables::check [dict replace $flop internal_power [list CLK-Q [list $rise] RESET_B-Q [list $rise]]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q: rise_power related to 'CLK' when RESET_B comes from both CLK-Q and RESET_B-Q}

test tables-power-2 {internal power on an input, of an arc with no timing, or with a short row fails} -body {
    set group {pin Q related_pin CLK when RESET_B index_1 {0.01 0.5} index_2 {0.001 0.01} tables {rise_power {{1 2} {3 4}}}}
    list [catch {::yowl::tables::check [dict replace $flop internal_power [list CLK-Q [list [dict replace $group pin D]]]]} input] $input \
        [catch {::yowl::tables::check [dict replace $flop internal_power [list X [list $group]]]} arc] $arc \
        [catch {::yowl::tables::check [dict replace $flop internal_power [list CLK-Q [list [dict replace $group tables {rise_power {{1 2} {3}}}]]]]} short] $short
} -result {1 {sky130_fd_sc_hd__dfrtp_4 pin D internal_power of CLK-Q: D is not an output} 1 {sky130_fd_sc_hd__dfrtp_4: internal_power of X, which has no timing groups} 1 {sky130_fd_sc_hd__dfrtp_4 pin Q internal_power of CLK-Q table rise_power: row 2 has 1 entries for 2 index entries}}

test tables-write-2 {an empty power section is allowed} -body {
    expr {[::yowl::liberty::cell_text [dict replace $flop internal_power {}] first] eq [::yowl::liberty::cell_text $flop second]}
} -result 1

# what the writer would turn into a false line
test tables-check-8 {one timing group under two arc names fails} -body {
    ::yowl::tables::check [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q2 [dict get $flop timing CLK-Q]]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: arc CLK to Q (rising_edge) when RESET_B is written under both CLK-Q and CLK-Q2}

test tables-check-9 {a delay table under a constraint timing type fails} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    dict set group timing_type setup_rising
    ::yowl::tables::check [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q [list $group]]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (setup_rising) table cell_rise: timing_type setup_rising does not take a delay table}

test tables-check-14 {combinational_rise takes rise tables only and combinational_fall fall tables only} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    set rise [dict replace $group timing_type combinational_rise tables [dict filter [dict get $group tables] key *rise*]]
    set fall [dict replace $group timing_type combinational_fall tables [dict filter [dict get $group tables] key *fall*]]
    set results [list [::yowl::tables::check [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q [list $rise $fall]]]]]
    foreach {type kept} {combinational_rise *fall* combinational_fall *rise*} {
        set wrong [dict replace $group timing_type $type tables [dict filter [dict get $group tables] key $kept]]
        lappend results [catch {::yowl::tables::check [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q [list $wrong]]]} message] $message
    }
    set results
} -result {{} 1 {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (combinational_rise) table cell_fall: timing_type combinational_rise takes no cell_fall table} 1 {sky130_fd_sc_hd__dfrtp_4 pin Q arc CLK to Q (combinational_fall) table cell_rise: timing_type combinational_fall takes no cell_rise table}}

test tables-check-15 {two groups that time one output edge under one when fail, in both orders} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    set rise [dict replace $group timing_type combinational_rise tables [dict filter [dict get $group tables] key *rise*]]
    set both [dict replace $group timing_type combinational]
    set results {}
    foreach order [list [list A $both B $rise] [list A $rise B $both]] {
        set timing [dict remove [dict get $flop timing] CLK-Q]
        foreach {arc entry} $order {
            dict set timing $arc [list $entry]
        }
        lappend results [catch {::yowl::tables::check [dict replace $flop timing $timing]} message] $message
    }
    set results
} -result {1 {sky130_fd_sc_hd__dfrtp_4: CLK to Q rise when RESET_B is timed by both A (combinational) and B (combinational_rise)} 1 {sky130_fd_sc_hd__dfrtp_4: CLK to Q rise when RESET_B is timed by both A (combinational_rise) and B (combinational)}}

test tables-check-10 {a related pin that is an output fails} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    dict set group related_pin Q
    ::yowl::tables::check [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q [list $group]]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q arc Q to Q (rising_edge): related_pin Q is not an input}

test tables-check-11 {a quote or semicolon in a when fails, a plain one passes} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    set results {}
    foreach when {{RESET_B"; area : 0} {RESET_B;} {RESET_B&!D}} {
        dict set group when $when
        lappend results [catch {::yowl::tables::check [dict replace $flop timing [dict replace [dict get $flop timing] CLK-Q [list $group]]]}]
    }
    set results
} -result {1 1 0}

test tables-check-12 {a clock pin without a storage group fails} -body {
    ::yowl::tables::check [dict remove $flop storage]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: clock pin CLK but no storage group}

test tables-check-13 {a pin attribute that no writer takes is refused} -body {
    ::yowl::tables::check [dict replace $flop pins [dict replace [dict get $flop pins] Q [dict replace [dict get $flop pins Q] three_state EN]]]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 pin Q: unknown attribute three_state}

test tables-digest-1 {arcs from one code digest pass, from two fail} -body {
    set digests [dict create CLK-Q aaa RESET_B-Q aaa CLK-D/setup_rising aaa CLK-D/hold_rising aaa CLK-CLK/min_pulse_width aaa]
    list [::yowl::tables::check [dict replace $flop code_digest $digests]] \
        [catch {::yowl::tables::check [dict replace $flop code_digest [dict replace $digests RESET_B-Q bbb]]} message] $message
} -result {{} 1 {sky130_fd_sc_hd__dfrtp_4: CLK-Q and RESET_B-Q were characterised by different code; characterise the whole cell again}}

test tables-digest-2 {an arc without a digest fails} -body {
    ::yowl::tables::check [dict replace $flop code_digest {CLK-Q aaa}]
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4: arc RESET_B-Q has no code digest}

file delete -force $scratch
cleanupTests
