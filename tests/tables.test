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
    dict for {arc groups} [dict get $tables timing] {
        dict set tables timing $arc [lmap group $groups {dict remove $group ecsm_waveform}]
    }
    set group [lindex [dict get $tables timing CLK-Q] 0]
    dict set group ecsm_waveform [dict create rise_transition $rows]
    dict set tables timing CLK-Q [list $group]
    return $tables
}

set rising {{{0.2 0.3} {0.3 0.5} {0.5 1.1}} {{0.3 0.4} {0.4 0.6} {0.6 1.2}} {{0.4 0.5} {0.5 0.7} {0.7 1.3}}}

proc check_file {text} {
    set path [file join $::scratch case.tcl]
    ::yowl::util::write_file $path [::yowl::tables::seal $text]
    ::yowl::tables::read $path
}

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc write_bytes {path bytes} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

# the case flop through ::yowl::tables::write, as bytes
proc written_bytes {} {
    set path [file join $::scratch written.tcl]
    ::yowl::tables::write $path $::flop test
    return [read_bytes $path]
}

# the error code and message of reading BYTES as a tables file
proc read_failure {bytes {digest required}} {
    set path [file join $::scratch damaged.tcl]
    write_bytes $path $bytes
    set code [catch {::yowl::tables::read $path $digest} message options]
    return [list $code [lindex [dict get $options -errorcode] 0] [string map [list $path PATH] $message]]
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
    set group [dict remove [lindex [dict get $flop timing CLK-Q] 0] ecsm_waveform]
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
    set group [dict remove [lindex [dict get $flop timing CLK-Q] 0] ecsm_waveform]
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

# Digest line

test tables-seal-1 {a written file ends with the sha256 of every byte above its last line, as sha256sum gives it} -body {
    set bytes [written_bytes]
    set lines [split [string trimright $bytes \n] \n]
    set body [join [lrange $lines 0 end-1] \n]\n
    write_bytes [file join $scratch body.tcl] $body
    list [regexp {^# sha256 [0-9a-f]{64}$} [lindex $lines end]] [string index $bytes end] \
        [expr {[lindex $lines end 2] eq [lindex [exec sha256sum [file join $scratch body.tcl]] 0]}]
} -result [list 1 \n 1]

test tables-seal-2 {non-ASCII report text is written and read back whole} -body {
    set tables [dict replace $flop report [list CLK-Q [list "step 0.5 \u00b5s, 10 \u03a9"]]]
    set path [file join $scratch utf8.tcl]
    ::yowl::tables::write $path $tables test
    expr {[list {*}[::yowl::tables::read $path]] eq [list {*}$tables]}
} -result 1

test tables-seal-3 {a file cut at every line boundary is refused naming the file} -body {
    set lines [split [string trimright [written_bytes] \n] \n]
    set outcomes {}
    for {set count 0} {$count < [llength $lines]} {incr count} {
        set cut [expr {$count ? "[join [lrange $lines 0 $count-1] \n]\n" : ""}]
        lappend outcomes [read_failure $cut]
    }
    list [expr {[llength $outcomes] > 50}] [lsort -unique $outcomes]
} -result [list 1 {{1 YOWL {PATH: the last line is not the sha256 line, so the file is cut or older than the digest}}}]

test tables-seal-4 {every digit of the body changed to another is refused} -body {
    set bytes [written_bytes]
    set body_end [string last "# sha256" $bytes]
    set outcomes {}
    foreach place [regexp -all -inline -indices {[0-9]} [string range $bytes 0 $body_end-1]] {
        set at [lindex $place 0]
        set digit [expr {([string index $bytes $at] + 5) % 10}]
        lappend outcomes [read_failure [string replace $bytes $at $at $digit]]
    }
    list [expr {[llength $outcomes] > 500}] [lsort -unique $outcomes]
} -result [list 1 {{1 YOWL {PATH: the sha256 line does not match the body, so the file changed after it was written}}}]

test tables-seal-5 {the digest line removed, changed, cut by one character or by its newline, or followed by a line, fails} -body {
    set bytes [written_bytes]
    set body_end [string last "# sha256" $bytes]
    set body [string range $bytes 0 $body_end-1]
    set digest [string range $bytes $body_end end-1]
    set changed [string replace $digest end end [expr {[string index $digest end] eq "0" ? 1 : 0}]]
    lmap damaged [list $body $body$changed\n $body[string range $digest 0 end-1]\n $body$digest $bytes\n \
            "$body# sha256 [string toupper [lindex $digest 2]]\n"] {
        read_failure $damaged
    }
} -result {{1 YOWL {PATH: the last line is not the sha256 line, so the file is cut or older than the digest}} {1 YOWL {PATH: the sha256 line does not match the body, so the file changed after it was written}} {1 YOWL {PATH: the sha256 line is cut or garbled}} {1 YOWL {PATH: the sha256 line is cut or garbled}} {1 YOWL {PATH: the last line is not the sha256 line, so the file is cut or older than the digest}} {1 YOWL {PATH: the sha256 line is cut or garbled}}}

test tables-seal-6 {with the digest optional, a file without the line reads and a damaged one still fails} -body {
    set bytes [written_bytes]
    set body_end [string last "# sha256" $bytes]
    set body [string range $bytes 0 $body_end-1]
    set at [string first 0.2 $body]
    set path [file join $scratch old.tcl]
    write_bytes $path $body
    list [expr {[::yowl::tables::read $path optional] eq $flop}] \
        [read_failure [string replace $bytes $at $at+2 0.7] optional] \
        [read_failure [string range $bytes 0 end-1] optional] \
        [read_failure $bytes maybe]
} -result {1 {1 YOWL {PATH: the sha256 line does not match the body, so the file changed after it was written}} {1 YOWL {PATH: the sha256 line is cut or garbled}} {1 YOWL {tables digest must be required or optional, not 'maybe'}}}

test tables-seal-7 {a sealed body that is not a dict fails naming the file} -body {
    read_failure [::yowl::tables::seal "cell sky130_fd_sc_hd__dfrtp_4 area\n"]
} -result {1 YOWL {PATH is not a Tcl dict}}

# The scratch build holds no kit, so a read after the setup would fail on the kit instead.
test tables-seal-8 {characterise --arc refuses a cut tables file before any ngspice run} -setup {
    set saved $::yowl::build
    set ::yowl::build [file join $scratch build]
    set lines [split [string trimright [written_bytes] \n] \n]
    write_bytes [::yowl::tables::path sky130_fd_sc_hd__dfrtp_4] "[join [lrange $lines 0 10] \n]\n"
    set processes $::yowl::spice::processes
} -body {
    set code [catch {::yowl::characterise::main sky130_fd_sc_hd__dfrtp_4 --arc CLK-Q} message options]
    list $code [dict get $options -errorcode] $message [expr {$::yowl::spice::processes - $processes}]
} -cleanup {
    set ::yowl::build $saved
} -result [list 1 YOWL "[file join $scratch build tables sky130_fd_sc_hd__dfrtp_4.tcl]: the last line is not the sha256 line, so the file is cut or older than the digest" 0]

file delete -force $scratch
cleanupTests
