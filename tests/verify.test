package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set cases [file join [file dirname [file normalize [info script]]] cases]

# a written table of three by three whose corners are on a two by two kit index
set grid {index_1 {0.01 0.02 0.05} index_2 {0.001 0.002 0.004}}
set tables [dict create sky130_fd_sc_hd__dfrtp_4 [dict create \
    storage {kind ff} \
    timing [dict create \
        CLK-Q [list [dict merge $grid {pin Q related_pin CLK when RESET_B timing_type rising_edge}]] \
        RESET_B-Q [list [dict merge $grid {pin Q related_pin RESET_B when !CLK timing_type clear}]]]]]
set kit [dict create sky130_fd_sc_hd__dfrtp_4 {indices {Q {index_1 {0.01 0.05} index_2 {0.001 0.004}}}}]

# constraint rows of the reference file: errors in ps, since a constraint may be zero or negative
set constraint_tables [dict create sky130_fd_sc_hd__dfrtp_4 [dict create storage {kind ff} timing [dict create \
    D-setup [list {pin D related_pin CLK when RESET_B timing_type setup_rising index_1 {0.01 0.5} index_2 {0.01 0.5}
        tables {rise_constraint {{0.04 0.1} {0.02 0.08}}}}] \
    CLK-pulse [list {pin CLK related_pin CLK when 1 timing_type min_pulse_width index_1 {0.01 0.5}
        tables {fall_constraint {0.12 0.83}}}]]]]
proc constraint_csv {rows} {
    return "cell,arc,timing_type,table,index,own_ps,kit_ps\n[join $rows \n]\n"
}

test verify-constraint-1 {a setup row and a pulse row give their errors in ps} -body {
    set rows [::yowl::verify::reference_rows [constraint_csv [list \
        {sky130_fd_sc_hd__dfrtp_4,CLK-D@RESET_B,setup_rising,rise_constraint,1 0,20,-13.2} \
        {sky130_fd_sc_hd__dfrtp_4,CLK-CLK,min_pulse_width,fall_constraint,1,834,833}]] $constraint_tables {}]
    lmap row $rows {list [dict get $row class] [format %.1f [dict get $row error]]}
} -result {{constraint 33.2} {constraint 1.0}}

test verify-constraint-2 {a garbled constraint row, an unknown group or an index off the table fails} -body {
    set messages {}
    foreach row [list \
        {sky130_fd_sc_hd__dfrtp_4,CLK-D@RESET_B,setup_rising,rise_constraint,1 x,20,10} \
        {sky130_fd_sc_hd__dfrtp_4,CLK-D@RESET_B,hold_rising,rise_constraint,1 0,20,10} \
        {sky130_fd_sc_hd__dfrtp_4,CLK-D@RESET_B,setup_rising,rise_constraint,2 0,20,10}] {
        catch {::yowl::verify::reference_rows [constraint_csv [list $row]] $constraint_tables {}} message
        lappend messages $message
    }
    set messages
} -result {{reference CSV line 2: cannot parse 'sky130_fd_sc_hd__dfrtp_4,CLK-D@RESET_B,setup_rising,rise_constraint,1 x,20,10'} {reference CSV line 2: sky130_fd_sc_hd__dfrtp_4 has no written hold_rising rise_constraint for CLK-D@RESET_B} {reference CSV line 2: index 2 0 is outside the written table}}

# medians
test verify-median-1 {odd count} -body {
    ::yowl::verify::median {30 10 20}
} -result 20

test verify-median-2 {even count takes the mean of the middle two} -body {
    ::yowl::verify::median {25 10 30 20}
} -result 22.5

test verify-median-3 {no values fails} -body {
    ::yowl::verify::median {}
} -returnCodes error -result {median of no values}

# the kit gate on the small reference file: errors 20, 25, 10 and 30 % of clock-to-output on the kit index
# give 22.5 %, the reset arc gives 50 % on its own and the refined point (90 %) stays out
test verify-gate-1 {computed medians of the fixture, each at its limit} -body {
    set rows [::yowl::verify::reference_rows [::yowl::util::read_file [file join $cases reference_small.csv]] $tables $kit]
    set gate [::yowl::verify::kit_gate $rows 50]
    list [lmap class [dict get $gate classes] {dict values $class}] [dict get $gate pass]
} -result {{{clock-to-output 4 22.5 1} {reset 1 50.0 1} {clock-edge 4 22.5 1}} 1}

test verify-gate-2 {the fixture just past each limit fails its class} -body {
    set rows [::yowl::verify::reference_rows [::yowl::util::read_file [file join $cases reference_small.csv]] $tables $kit]
    list [dict get [::yowl::verify::kit_gate $rows 49.9] missed] [dict get [::yowl::verify::kit_gate $rows 22.4] missed]
} -result {reset {clock-to-output reset clock-edge}}

# a clock gate whose rise and fall groups share one when but differ in index, in both orders
test verify-gate-13 {a row takes the group of its own timing type where two share related pin, pin and when} -body {
    set rise [dict create pin GCLK related_pin CLK when GATE timing_type combinational_rise index_1 {0.01 0.05} index_2 {0.001 0.004}]
    set fall [dict create pin GCLK related_pin CLK when GATE timing_type combinational_fall index_1 {0.01 0.02} index_2 {0.001 0.003}]
    set gate_kit [dict create sky130_fd_sc_hd__dlclkp_2 {indices {GCLK {index_1 {0.01 0.05} index_2 {0.001 0.004}}}}]
    set csv "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__dlclkp_2,CLK-GCLK@GATE,combinational_rise,cell_rise,1 1,90,100\nsky130_fd_sc_hd__dlclkp_2,CLK-GCLK@GATE,combinational_fall,cell_fall,1 1,80,100\n"
    set result {}
    foreach order [list [list $rise $fall] [list $fall $rise]] {
        set gate_tables [dict create sky130_fd_sc_hd__dlclkp_2 [dict create storage {kind latch} \
            cell_attributes {clock_gating_integrated_cell latch_posedge} timing [dict create CLK-GCLK $order]]]
        lappend result [lmap row [::yowl::verify::reference_rows $csv $gate_tables $gate_kit] {
            list [dict get $row class] [dict get $row on_kit] [format %.1f [dict get $row error]]
        }]
    }
    set result
} -result {{{gating 1 10.0} {gating 0 20.0}} {{gating 1 10.0} {gating 0 20.0}}}

test verify-gate-3 {classes and kinds of the rows} -body {
    set rows [::yowl::verify::reference_rows [::yowl::util::read_file [file join $cases reference_small.csv]] $tables $kit]
    lmap row $rows {list [dict get $row class] [dict get $row kind] [dict get $row on_kit] [format %.1f [dict get $row error]]}
} -result {{clock-to-output delay 1 20.0} {clock-to-output delay 1 25.0} {clock-to-output slew 1 10.0} {clock-to-output slew 1 30.0} {clock-to-output delay 0 90.0} {reset delay 1 50.0}}

# gate rows from CLASS, ERROR in %, ON_KIT (1 when left out) and TIMING_TYPE (by class when left out)
proc gate_rows {args} {
    set types {clock-to-output rising_edge reset clear latch combinational gating combinational constraint setup_rising}
    lmap entry $args {
        lassign $entry class error on_kit timing_type
        if {$timing_type eq ""} {
            set timing_type [expr {[dict exists $types $class] ? [dict get $types $class] : "combinational"}]
        }
        dict create class $class timing_type $timing_type kind delay on_kit [expr {$on_kit eq "" ? 1 : $on_kit}] error $error
    }
}

test verify-gate-4 {latch just past and clock-to-output just inside, in both orders of rows} -body {
    set first [gate_rows {clock-to-output 24.9} {latch 25.1} {latch 20} {latch 30}]
    set second [gate_rows {latch 25.1} {latch 30} {clock-to-output 24.9} {latch 20}]
    lmap rows [list $first $second] {
        set gate [::yowl::verify::kit_gate $rows 25]
        ::yowl::verify::kit_gate_lines $gate 25
    }
} -result [lrepeat 2 [list \
    "gate: clock-to-output tables at the kit's index points, 1 entries, median 24.9 % (limit 25 %): PASS" \
    "gate: latch tables at the kit's index points, 3 entries, median 25.1 % (limit 25 %): FAIL" \
    "gate: clock-edge tables at the kit's index points, 1 entries, median 24.9 % (limit 25 %): PASS" \
    "gate verdict: FAIL (latch)"]]

test verify-gate-5 {clock-to-output just past and gating just inside, in both orders of rows} -body {
    set first [gate_rows {clock-to-output 25.1} {gating 24.9} {reset 10}]
    set second [gate_rows {gating 24.9} {reset 10} {clock-to-output 25.1}]
    lmap rows [list $first $second] {
        set gate [::yowl::verify::kit_gate $rows 25]
        list [lmap class [dict get $gate classes] {dict get $class class}] [dict get $gate missed] \
            [lindex [::yowl::verify::kit_gate_lines $gate 25] end]
    }
} -result [lrepeat 2 {{clock-to-output reset gating clock-edge} {clock-to-output clock-edge} {gate verdict: FAIL (clock-to-output, clock-edge)}}]

test verify-gate-6 {every class within the limit passes and constraints stay out} -body {
    set gate [::yowl::verify::kit_gate [gate_rows {clock-to-output 25} {latch 24.9} {constraint 400}] 25]
    list [dict get $gate pass] [lindex [::yowl::verify::kit_gate_lines $gate 25] end]
} -result {1 {gate verdict: PASS}}

test verify-gate-7 {a class with rows but none on the kit index fails} -body {
    ::yowl::verify::kit_gate [gate_rows {clock-to-output 10} {latch 5 0} {latch 6 0}] 25
} -returnCodes error -result {no latch entry lies on the kit's index points}

test verify-gate-8 {no clock-to-output row fails, and so does one off the kit index} -body {
    list [catch {::yowl::verify::kit_gate [gate_rows {reset 10} {latch 10}] 25} one] $one \
        [catch {::yowl::verify::kit_gate [gate_rows {clock-to-output 10 0} {reset 10}] 25} two] $two
} -result {1 {no clock-to-output entry lies on the kit's index points} 1 {no clock-to-output entry lies on the kit's index points}}

test verify-gate-9 {a class the gate does not know fails} -body {
    ::yowl::verify::kit_gate [gate_rows {clock-to-output 10} {tristate 10}] 25
} -returnCodes error -result {the kit median gate has no arc class tristate}

# The latch's GATE_N to Q is in the latch class and also a clock edge: flops at 20 and 26 % and
# GATE_N to Q at 40 % give a clock-edge median of 26 % while each class passes (latch 25 % with
# D to Q at 10 %)
test verify-gate-10 {clock-to-Q tables of flops and latch together just past the limit, in both orders} -body {
    set flops {{clock-to-output 20} {clock-to-output 26}}
    set latch {{latch 40 1 falling_edge} {latch 10}}
    lmap rows [list [gate_rows {*}$flops {*}$latch] [gate_rows {*}[lreverse $latch] {*}[lreverse $flops]]] {
        set gate [::yowl::verify::kit_gate $rows 25]
        list [lmap class [dict get $gate classes] {list [dict get $class class] [format %.1f [dict get $class median]]}] \
            [dict get $gate missed]
    }
} -result [lrepeat 2 {{{clock-to-output 23.0} {latch 25.0} {clock-edge 26.0}} clock-edge}]

test verify-gate-11 {the same clock-to-Q tables just inside the limit pass} -body {
    set rows [gate_rows {clock-to-output 20} {clock-to-output 26} {latch 24 1 falling_edge} {latch 10}]
    set gate [::yowl::verify::kit_gate $rows 25]
    list [dict get $gate pass] [format %.1f [dict get [lindex [dict get $gate classes] end] median]]
} -result {1 24.0}

test verify-gate-12 {a row without a timing type fails} -body {
    ::yowl::verify::kit_gate [list {class clock-to-output kind delay on_kit 1 error 10}] 25
} -returnCodes error -result {key "timing_type" not known in dictionary}

test verify-reference-1 {a garbled row fails} -body {
    ::yowl::verify::reference_rows "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__dfrtp_4,CLK-Q@RESET_B,rising_edge,cell_rise,0 0,eighty,100\n" $tables $kit
} -returnCodes error -match glob -result {reference CSV line 2: cannot parse*}

test verify-reference-2 {an unexpected header fails} -body {
    ::yowl::verify::reference_rows "cell,arc,table\n" $tables $kit
} -returnCodes error -match glob -result {reference CSV: unexpected header*}

test verify-reference-3 {an arc the library does not hold fails} -body {
    ::yowl::verify::reference_rows "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__dfrtp_4,D-Q@1,rising_edge,cell_rise,0 0,80,100\n" $tables $kit
} -returnCodes error -match glob -result {*has no written arc D-Q@1}

test verify-reference-4 {a missing CSV fails} -body {
    ::yowl::verify::histogram [file join $cases no_such.csv]
} -returnCodes error -match glob -result {cannot read*}

test verify-limit-1 {the limit is read from the limits file} -body {
    ::yowl::verify::read_limit [file join [file dirname $cases] .. signoff yowl.limits.toml] reference_plain_pct
} -result 25

test verify-limit-2 {a limit the file lacks fails} -body {
    ::yowl::verify::read_limit [file join [file dirname $cases] .. signoff yowl.limits.toml] reference_made_up_pct
} -returnCodes error -match glob -result {*no reference_made_up_pct}

# unseen points: 5 % or 2 ps, whichever is larger
test verify-unseen-1 {just inside 5 % of 1 ns} -body {
    dict get [::yowl::verify::unseen_error 1.0499 1.0] pass
} -result 1

test verify-unseen-2 {just past 5 % of 1 ns} -body {
    dict get [::yowl::verify::unseen_error 1.0501 1.0] pass
} -result 0

test verify-unseen-3 {just inside 2 ps on a 20 ps value} -body {
    dict get [::yowl::verify::unseen_error 0.0219 0.020] pass
} -result 1

test verify-unseen-4 {just past 2 ps on a 20 ps value} -body {
    dict get [::yowl::verify::unseen_error 0.0221 0.020] pass
} -result 0

test verify-unseen-5 {below the fresh value counts the same} -body {
    list [dict get [::yowl::verify::unseen_error 0.9501 1.0] pass] [dict get [::yowl::verify::unseen_error 0.9499 1.0] pass]
} -result {1 0}

test verify-worst-1 {the worse point is kept, first order} -body {
    set worst {}
    ::yowl::verify::worst_update worst cell_rise [::yowl::verify::unseen_error 1.01 1.0] 0.1 0.01
    ::yowl::verify::worst_update worst cell_rise [::yowl::verify::unseen_error 1.03 1.0] 0.2 0.02
    lrange [dict get $worst cell_rise] 1 2
} -result {0.2 0.02}

test verify-worst-2 {the worse point is kept, other order} -body {
    set worst {}
    ::yowl::verify::worst_update worst cell_rise [::yowl::verify::unseen_error 1.03 1.0] 0.2 0.02
    ::yowl::verify::worst_update worst cell_rise [::yowl::verify::unseen_error 1.01 1.0] 0.1 0.01
    lrange [dict get $worst cell_rise] 1 2
} -result {0.2 0.02}

# worst difference of the finer-bisection and leakage checks

test verify-largest-1 {the larger difference by size wins, in both orders} -body {
    list [::yowl::verify::worst {{a 0.03} {b -0.04}} x] [::yowl::verify::worst {{b -0.04} {a 0.03}} x] \
        [::yowl::verify::worst {{a 1.5e-12} {b 4.9e-12} {c -3e-12}} x] [::yowl::verify::worst {{c -3e-12} {b 4.9e-12} {a 1.5e-12}} x]
} -result {{b -0.04} {b -0.04} {b 4.9e-12} {b 4.9e-12}}

test verify-largest-2 {a garbled or missing difference fails with its label} -body {
    list [catch {::yowl::verify::worst {{a 1e-12} {b 1.2.3}} x} one] $one \
        [catch {::yowl::verify::worst {{a 1e-12} {b}} x} two] $two \
        [catch {::yowl::verify::worst {{a NaN} {b 1e-12}} x} three] $three
} -result {1 {b: difference '1.2.3' is not a number} 1 {b: difference '' is not a number} 1 {a: difference 'NaN' is not a number}}

test verify-largest-3 {no difference at all fails, named by the caller} -body {
    list [catch {::yowl::verify::worst {} "finer-bisection difference"} one] $one \
        [catch {::yowl::verify::worst {} "leakage state"} two] $two
} -result {1 {no finer-bisection difference to judge} 1 {no leakage state to judge}}

test verify-points-1 {one third and two thirds of log-space intervals, last interval included} -body {
    set cases_dict {points {{0 1/3 1 2/3} {1 2/3 1 1/3}}}
    lmap point [::yowl::verify::unseen_points $cases_dict {1 8 27} {0.001 0.008 0.064}] {lmap value $point {format %.4g $value}}
} -result {{2 0.032} {18 0.016}}

test verify-points-2 {an interval past the index fails} -body {
    ::yowl::verify::unseen_points {points {{2 1/3 0 1/3}}} {1 8 27} {0.001 0.008 0.064}
} -returnCodes error -match glob -result {*interval 2 is outside*}

test verify-points-3 {a midpoint is refused, since refinement simulates it} -body {
    ::yowl::verify::unseen_points {points {{0 1/2 0 1/3}}} {1 8 27} {0.001 0.008 0.064}
} -returnCodes error -match glob -result {*not 1/3 or 2/3}

test verify-unseen-6 {a cell that the unseen cases do not list fails} -body {
    ::yowl::verify::unseen sky130_fd_sc_hd__nocell
} -returnCodes error -match glob -result {*lists no arcs of sky130_fd_sc_hd__nocell}

test verify-unseen-7 {no cell named fails} -body {
    ::yowl::verify::unseen
} -returnCodes error -result {usage: yowl verify unseen CELL... ?--arc ARC?}

test verify-members-1 {split groups take the side states their when names} -body {
    set states [::yowl::side::states {free {CLK D} init {CLK 0 D 1 RESET_B 1} phases {{CLK @CLK} {D @D}} related_pin RESET_B pin Q}]
    ::yowl::side::members {{when !CLK} {when CLK}} $states test
} -result {{0 1} {2 3}}

test verify-members-2 {one group with a when of its own takes every state} -body {
    set states [::yowl::side::states {free {CLK D} init {CLK 0 D 1 RESET_B 1} phases {{CLK @CLK} {D @D}} related_pin RESET_B pin Q}]
    ::yowl::side::members {{when RESET_B}} $states test
} -result {{0 1 2 3}}

test verify-members-3 {a state left out of every group fails} -body {
    set states [::yowl::side::states {free {CLK D} init {CLK 0 D 1 RESET_B 1} phases {{CLK @CLK} {D @D}} related_pin RESET_B pin Q}]
    ::yowl::side::members {{when !CLK&D}} $states test
} -returnCodes error -match glob -result {test: side state !CLK&!D is not in exactly one written group}

# the unseen gate reads delays and slews from the written Liberty file
set flop [::yowl::util::read_dict [file join $cases liberty dfrtp_4.tcl]]
set liberty_header [::yowl::util::read_dict [file join $cases liberty header.tcl]]
set written_path [file join [::tcltest::temporaryDirectory] written-[pid].lib]
::yowl::liberty::write_cell [file join $cases liberty dfrtp_4.tcl] $written_path $liberty_header
set written_library [::yowl::reader::read_library $written_path]

test verify-written-1 {tables read back from the Liberty file equal the tables file's} -body {
    set group [lindex [dict get $flop timing RESET_B-Q] 0]
    set written [::yowl::verify::written_group $written_library sky130_fd_sc_hd__dfrtp_4 $group]
    set same 1
    foreach kind {cell_fall fall_transition} {
        foreach row [dict get $written tables $kind] expected [dict get $group tables $kind] {
            foreach value $row other $expected {
                if {$value != $other} {
                    set same 0
                }
            }
        }
    }
    list $same [dict keys [dict get $written tables]] [dict get $written index_2] [dict exists $written ecsm_waveform]
} -result {1 {cell_fall fall_transition} {0.0005 0.05 0.2} 0}

test verify-written-2 {the Liberty value wins over the tables file's} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    dict set group tables cell_rise {{9 9 9} {9 9 9} {9 9 9}}
    lindex [dict get [::yowl::verify::written_group $written_library sky130_fd_sc_hd__dfrtp_4 $group] tables cell_rise] 0
} -result {0.251 0.382 0.611}

test verify-written-3 {a group that the Liberty file lacks fails} -body {
    set group [lindex [dict get $flop timing CLK-Q] 0]
    dict set group when RESET_B&D
    ::yowl::verify::written_group $written_library sky130_fd_sc_hd__dfrtp_4 $group
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 CLK to Q when RESET_B&D: 0 timing groups in the written Liberty file, not one}

test verify-written-4 {a written table on other indices than its group's first fails} -body {
    set text [::yowl::util::read_file $written_path]
    set old {index_2 ("0.0005, 0.05, 0.2")}
    set first [string first $old $text [string first {rise_transition (} $text]]
    set changed [string replace $text $first [expr {$first + [string length $old] - 1}] {index_2 ("0.0005, 0.06, 0.2")}]
    set path [file join [::tcltest::temporaryDirectory] changed-[pid].lib]
    ::yowl::util::write_file $path $changed
    set group [lindex [dict get $flop timing CLK-Q] 0]
    set outcome [catch {::yowl::verify::written_group [::yowl::reader::read_library $path] sky130_fd_sc_hd__dfrtp_4 $group} message]
    file delete $path
    list $outcome $message
} -result {1 {sky130_fd_sc_hd__dfrtp_4 CLK to Q when RESET_B: written rise_transition has another index_2 than the group's first table}}

test verify-written-5 {a garbled number in a written table fails naming the file, line and table} -body {
    set text [::yowl::util::read_file $written_path]
    set start [string first {cell_rise (} $text]
    set old {values ("}
    set first [string first $old $text $start]
    set changed [string replace $text $first [expr {$first + [string length $old] - 1}] {values ("0.2x, }]
    set path [file join [::tcltest::temporaryDirectory] garbled-[pid].lib]
    ::yowl::util::write_file $path $changed
    set line [llength [split [string range $text 0 $first] \n]]
    set group [lindex [dict get $flop timing CLK-Q] 0]
    set outcome [catch {::yowl::verify::written_group [::yowl::reader::read_library $path] sky130_fd_sc_hd__dfrtp_4 $group} message options]
    file delete $path
    list $outcome [dict get $options -errorcode] [string map [list "$path:$line:" PATH:LINE:] $message]
} -result {1 YOWL {PATH:LINE: sky130_fd_sc_hd__dfrtp_4 CLK to Q when RESET_B: written cell_rise values holds '0.2x', which is not a finite number}}

# the unseen gate reads the waveform crossings from the written Liberty file too

test verify-waveforms-1 {crossings read back from the written Liberty file equal the tables file's} -body {
    set result {}
    foreach name {CLK-Q RESET_B-Q} {
        set group [lindex [dict get $flop timing $name] 0]
        set written [::yowl::verify::written_waveforms $written_library $written_path sky130_fd_sc_hd__dfrtp_4 $group]
        set same 1
        dict for {kind table} [dict get $written waveforms] {
            foreach row [dict get $table values] expected [dict get $group ecsm_waveform $kind] {
                foreach times $row other $expected {
                    foreach time $times time_expected $other {
                        if {$time != $time_expected} {
                            set same 0
                        }
                    }
                }
            }
        }
        lappend result $same [dict keys [dict get $written waveforms]]
    }
    lappend result [string equal [dict get $written voltages] $::yowl::edge::normalized_voltage]
} -result {1 {rise_transition fall_transition} 1 fall_transition 1}

set ecsm_flop [file join $cases ecsm dfrtp_4.lib]
set ecsm_library [::yowl::reader::read_library $ecsm_flop]
set clock_group {pin Q related_pin CLK timing_type rising_edge when RESET_B}
set ecsm_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yowl-verify-test-[pid]]
file mkdir $ecsm_scratch

test verify-waveforms-2 {the Liberty crossings win over the tables file's, on the template's voltages} -body {
    set group [dict merge $clock_group {ecsm_waveform {rise_transition {{{9 9 9}}}}}]
    set written [::yowl::verify::written_waveforms $ecsm_library $ecsm_flop sky130_fd_sc_hd__dfrtp_4 $group]
    list [dict exists $written ecsm_waveform] [dict get $written voltages] \
        [lindex [dict get $written waveforms rise_transition values] 0 1] \
        [lindex [dict get $written waveforms fall_transition values] 2 2]
} -result {0 {0.2 0.5 0.8} {0.22845 0.341 0.45355} {1.028 0.745 0.462}}

test verify-waveforms-3 {a damaged waveform group stops the read with the file and line} -body {
    set path [file join $ecsm_scratch damaged.lib]
    ::yowl::util::write_file $path [string map {{ecsm_waveform ("7")} {ecsm_waveform ("9")}} [::yowl::util::read_file $ecsm_flop]]
    catch {::yowl::verify::written_waveforms [::yowl::reader::read_library $path] $path sky130_fd_sc_hd__dfrtp_4 $clock_group} message
    string equal $message "$path:71: rise_transition ecsm_waveform 9 is outside the table's 9 points"
} -result 1

test verify-voltages-1 {the fresh runs' voltages pass, written another way too} -body {
    ::yowl::verify::same_voltages template {0.050 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}
} -result {}

test verify-voltages-2 {one level off, one level short or one too many fails} -body {
    lmap voltages {{0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.96} {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
        {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.97} {0.2 0.5 0.8}} {
        list [catch {::yowl::verify::same_voltages template $voltages} message] \
            [regexp {^template records crossings at ([^a-z]*), the fresh runs at} $message -> written] $written
    }
} -result {{1 1 {0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.96}} {1 1 {0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9}} {1 1 {0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.97}} {1 1 {0.2, 0.5, 0.8}}}

test verify-voltages-3 {the message names what holds the voltages} -body {
    ::yowl::verify::same_voltages "x.lib: the normalized_voltage template" {0.2 0.5 0.8}
} -returnCodes error -result {x.lib: the normalized_voltage template records crossings at 0.2, 0.5, 0.8, the fresh runs at 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95}

# selection of cells and arcs
set unseen_cases {arcs {sky130_fd_sc_hd__dfrtp_4 {CLK-Q RESET_B-Q} sky130_fd_sc_hd__dlxtn_1 {GATE_N-Q D-Q}}}

test verify-selection-1 {every listed arc runs, or only the one --arc names} -body {
    list [::yowl::verify::unseen_selection $unseen_cases {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtn_1}] \
        [::yowl::verify::unseen_selection $unseen_cases {sky130_fd_sc_hd__dlxtn_1 --arc D-Q}] \
        [::yowl::verify::unseen_selection $unseen_cases {--arc RESET_B-Q sky130_fd_sc_hd__dfrtp_4}]
} -result {{sky130_fd_sc_hd__dfrtp_4 {CLK-Q RESET_B-Q} sky130_fd_sc_hd__dlxtn_1 {GATE_N-Q D-Q}} {sky130_fd_sc_hd__dlxtn_1 D-Q} {sky130_fd_sc_hd__dfrtp_4 RESET_B-Q}}

test verify-selection-2 {an --arc that a named cell does not list fails} -body {
    list [catch {::yowl::verify::unseen_selection $unseen_cases {sky130_fd_sc_hd__dfrtp_4 --arc GATE_N-Q}} one] $one \
        [catch {::yowl::verify::unseen_selection $unseen_cases {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtn_1 --arc CLK-Q}} two] $two
} -result {1 {tests/cases/unseen_points.tcl lists no arc GATE_N-Q of sky130_fd_sc_hd__dfrtp_4 (it lists CLK-Q, RESET_B-Q)} 1 {tests/cases/unseen_points.tcl lists no arc CLK-Q of sky130_fd_sc_hd__dlxtn_1 (it lists GATE_N-Q, D-Q)}}

test verify-selection-3 {--arc without its arc, twice or without a cell fails with the usage} -body {
    lmap arguments {{sky130_fd_sc_hd__dfrtp_4 --arc} {sky130_fd_sc_hd__dfrtp_4 --arc CLK-Q --arc CLK-Q} {--arc CLK-Q}} {
        catch {::yowl::verify::unseen_selection $unseen_cases $arguments} message
        set message
    }
} -result [lrepeat 3 {usage: yowl verify unseen CELL... ?--arc ARC?}]

test verify-unseen-8 {an --arc that names no listed arc fails before any run} -body {
    ::yowl::verify::unseen sky130_fd_sc_hd__dfrtp_4 --arc CLK-QN
} -returnCodes error -result {tests/cases/unseen_points.tcl lists no arc CLK-QN of sky130_fd_sc_hd__dfrtp_4 (it lists CLK-Q, RESET_B-Q)}

# Fresh records of the made-up flop, on the formulas written at the top of its Liberty file. The rise
# crossings are divided by waveform_scale to move them off the written ones.
set waveform_scale 1.0
proc fresh_edge {direction slew load} {
    global waveform_scale
    if {$direction eq "rise"} {
        set delay [expr {0.25 + 0.1 * $slew + 1.8 * $load}]
        set transition [expr {0.03 + 0.01 * $slew + 3.9 * $load}]
        set waveform [lmap time [list [expr {$delay - $transition / 2}] $delay [expr {$delay + $transition / 2}]] {
            expr {$time / $waveform_scale}
        }]
    } else {
        set delay [expr {0.28 + 0.15 * $slew + 1.2 * $load}]
        set transition [expr {0.028 + 0.012 * $slew + 2.6 * $load}]
        set waveform [list [expr {$delay + $transition / 2}] $delay [expr {$delay - $transition / 2}]]
    }
    return [dict create delay $delay transition $transition waveform $waveform]
}

# stands in for ::yowl::edge::run_states; EDGES are the directions each record holds
proc fake_run_states {edges context header arc states points_by_state label} {
    lmap points $points_by_state {
        lmap point $points {
            set record {}
            foreach direction $edges {
                dict set record $direction [fresh_edge $direction [dict get $point slew] [dict get $point load]]
            }
            set record
        }
    }
}

proc stub_runs {{edges {rise fall}}} {
    set ::stub_edges $edges
    rename ::yowl::edge::run_states ::yowl::edge::run_states_kept
    proc ::yowl::edge::run_states {args} {
        fake_run_states $::stub_edges {*}$args
    }
}

proc restore_runs {} {
    rename ::yowl::edge::run_states {}
    rename ::yowl::edge::run_states_kept ::yowl::edge::run_states
    set ::waveform_scale 1.0
}

# the made-up flop with every ecsm_waveform's times moved to the other edge's group, as the writer fault does
proc swapped_flop {} {
    global ecsm_flop ecsm_scratch
    set text [::yowl::util::read_file $ecsm_flop]
    set lines [regexp -all -inline {\n {24}values \("[^"]*"\);} $text]
    if {[llength $lines] != 18} {
        error "expected 18 waveform lines, found [llength $lines]"
    }
    set map {}
    foreach rise [lrange $lines 0 8] fall [lrange $lines 9 17] {
        lappend map $rise $fall $fall $rise
    }
    set path [file join $ecsm_scratch swapped.lib]
    ::yowl::util::write_file $path [string map $map $text]
    return $path
}

proc flop_unseen {path {points {{0.1 0.01} {0.9 0.1} {1.2 0.15}}}} {
    global clock_group
    set library [::yowl::reader::read_library $path]
    set group [::yowl::verify::written_waveforms $library $path sky130_fd_sc_hd__dfrtp_4 $clock_group]
    set arc [dict get [::yowl::cells::load sky130_fd_sc_hd__dfrtp_4] arcs CLK-Q]
    set header {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80}
    ::yowl::verify::unseen_arc {} $header sky130_fd_sc_hd__dfrtp_4 CLK-Q $arc [list $group] $points
}

test verify-unseen-arc-1 {swapped waveforms miss on the waveform tables alone, behind the fixed prefix} -setup {
    stub_runs
} -body {
    set lines [flop_unseen [swapped_flop]]
    list [lmap line $lines {lrange $line 0 5}] [string match "MISS dfrtp_4 CLK-Q when RESET_B rise_waveform: worst *" [lindex $lines 2]]
} -cleanup {
    restore_runs
} -result {{{pass dfrtp_4 CLK-Q when RESET_B cell_rise:} {pass dfrtp_4 CLK-Q when RESET_B rise_transition:} {MISS dfrtp_4 CLK-Q when RESET_B rise_waveform:} {pass dfrtp_4 CLK-Q when RESET_B cell_fall:} {pass dfrtp_4 CLK-Q when RESET_B fall_transition:} {MISS dfrtp_4 CLK-Q when RESET_B fall_waveform:}} 1}

test verify-unseen-arc-2 {the clean library passes and nothing in its report holds MISS} -setup {
    stub_runs
} -body {
    set lines [flop_unseen $ecsm_flop]
    lassign [::yowl::verify::unseen_report $lines] text misses
    list [llength $lines] [llength [lsearch -all -not $lines "pass dfrtp_4 CLK-Q when RESET_B *"]] \
        [string first "MISS " $text] $misses [lindex [split [string trimright $text \n] \n] end]
} -cleanup {
    restore_runs
} -result {6 0 -1 0 {verdict PASS}}

# Written rise crossings against fresh ones 5.01 % and 4.99 % below them
test verify-unseen-arc-3 {a crossing just past the bound misses and one just inside passes} -setup {
    stub_runs
} -body {
    set result {}
    foreach scale {1.0501 1.0499} {
        set ::waveform_scale $scale
        lappend result [lindex [flop_unseen $ecsm_flop] 2 0]
    }
    set result
} -cleanup {
    restore_runs
} -result {MISS pass}

test verify-unseen-arc-4 {no unseen point selected fails} -setup {
    stub_runs
} -body {
    flop_unseen $ecsm_flop {}
} -cleanup {
    restore_runs
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_4 CLK-Q: no unseen point selected}

test verify-unseen-arc-5 {fresh records with no edge judge no waveform and fail} -setup {
    stub_runs {}
} -body {
    flop_unseen $ecsm_flop
} -cleanup {
    restore_runs
} -returnCodes error -result {dfrtp_4 CLK-Q when RESET_B: no waveform point was judged}

test verify-report-1 {a missed table is counted and the verdict names the count, not the prefix} -body {
    lassign [::yowl::verify::unseen_report {{pass a} {MISS b} {MISS c}}] text misses
    list $misses [lindex [split [string trimright $text \n] \n] end]
} -result {2 {verdict FAIL: 2 table(s) miss the bound}}

test verify-report-2 {a report with no table fails} -body {
    ::yowl::verify::unseen_report {}
} -returnCodes error -result {unseen points: no table was judged}

test verify-histories-1 {histories given as other than label and case pairs fail before any run} -body {
    list [catch {::yowl::verify::history_values sky130_fd_sc_hd__dfrtp_4 RESET_B-recovery rise_constraint 0.01 0.01 \
        -100e-12 50e-12 {{clocked in reset}}} message options] $message [dict get $options -errorcode]
} -result {1 {sky130_fd_sc_hd__dfrtp_4 RESET_B-recovery rise_constraint: the histories are not label and case pairs} YOWL}

file delete -force $ecsm_scratch

file delete -force $written_path
cleanupTests
