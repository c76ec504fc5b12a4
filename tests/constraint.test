package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set cases [file join [file dirname [file normalize [info script]]] cases]
set ::yowl::build [file join [::tcltest::temporaryDirectory] build-constraint-[pid]]

# Pass rule

test bisect-pass-1 {a new value just inside and just past 10 % push-out} -body {
    list [::yowl::bisect::passes rise {end 1.8 kept 1.8 delay 219.9e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.8 kept 1.8 delay 220.1e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.0 delay 219.9e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.0 delay 220.1e-12} 200e-12 1.8 0.1]
} -result {1 0 1 0}

test bisect-pass-2 {a new value that ends just short of its rail fails} -body {
    list [::yowl::bisect::passes rise {end 1.621 kept 1.621 delay 100e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.619 kept 1.619 delay 100e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.179 kept 0.179 delay 100e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.181 kept 0.181 delay 100e-12} 200e-12 1.8 0.1]
} -result {1 0 1 0}

test bisect-pass-5 {a new value that leaves its rail after its first crossing, just inside and just past 10 %} -body {
    list [::yowl::bisect::passes rise {end 1.8 kept 1.621 delay 100e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes rise {end 1.8 kept 1.619 delay 100e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.179 delay 100e-12} 200e-12 1.8 0.1] \
        [::yowl::bisect::passes fall {end 0.0 kept 0.181 delay 100e-12} 200e-12 1.8 0.1]
} -result {1 0 1 0}

# The deck's own kept lines on an output given by a PWL source, from tfrom at 1 ns to tlast at
# 5 ns with a 10 ps step: the level kept after the first crossing of 1.62 V (0.18 V for a fall).
# A droop through tlast, 1.7 V there, has its last time point before tlast at 1.705 V, and must
# keep the end.
proc kept_level {outcome points {format %.3f}} {
    set level [expr {$outcome eq "rise" ? 1.62 : 0.18}]
    set lines [list "* kept level of a made-up output" "VQ Q 0 PWL($points)" "RQ Q 0 1e3" .control \
        "let tfrom = 1e-9" "let tlast = 5e-9" "let vkept = 0" "tran 1e-11 5.01e-9 0 1e-11" \
        "meas tran yowl_end FIND v(Q) AT=\$&tlast" {*}[::yowl::bisect::kept_lines $outcome Q $level 1e-11] \
        "echo kept = \$&const.vkept" .endc .end]
    set path [file join [::tcltest::temporaryDirectory] kept-[pid].sp]
    ::yowl::util::write_file $path [join $lines \n]\n
    set log [exec env OMP_NUM_THREADS=1 ngspice -b $path 2>@1]
    file delete $path
    if {![regexp -line {^kept = (\S+)} $log -> kept]} {
        error "no kept level in:\n$log"
    }
    return [format $format $kept]
}

test bisect-kept-1 {the deck keeps the lowest level after the first crossing: sags, a second crossing, a droop at the end, a crossing in the last step} -body {
    list [kept_level rise "0 0 1n 0 1.2n 1.8 2n 1.8 2.5n 1.619 3n 1.8 6n 1.8"] \
        [kept_level rise "0 0 1n 0 1.2n 1.8 2n 1.8 2.5n 1.621 3n 1.8 6n 1.8"] \
        [kept_level fall "0 1.8 1n 1.8 1.2n 0 2n 0 2.5n 0.179 3n 0 6n 0"] \
        [kept_level fall "0 1.8 1n 1.8 1.2n 0 2n 0 2.5n 0.181 3n 0 6n 0"] \
        [kept_level rise "0 0 1n 0 1.2n 1.8 2n 1.8 2.2n 1.0 2.4n 1.8 6n 1.8"] \
        [kept_level rise "0 0 1n 0 1.001n 1.8 4.9n 1.8 5.2n 1.5 6n 1.5"] \
        [kept_level rise "0 0 4.99n 0 5n 1.8 6n 1.8"]
} -result {1.619 1.621 0.179 0.181 1.000 1.700 1.800}

# A ramp that reaches 1.61997 V at the 2 ns breakpoint and crosses 1.62 V 1.7 fs later, where the
# printed crossing time is the breakpoint itself: the window must open past it
test bisect-kept-2 {a crossing fs after a time point keeps the level after it, for a rise and a fall} -body {
    list [expr {[kept_level rise "0 0 1n 0 2n 1.61997 2.01n 1.8 6n 1.8" %.5f] >= 1.62}] \
        [expr {[kept_level fall "0 1.8 1n 1.8 2n 0.18003 2.01n 0 6n 0" %.5f] <= 0.18}]
} -result {1 1}

test bisect-pass-3 {no change: a rail excursion just inside and just past 10 %} -body {
    list [::yowl::bisect::passes low {peak 0.179} 0 1.8 0.1] \
        [::yowl::bisect::passes low {peak 0.181} 0 1.8 0.1] \
        [::yowl::bisect::passes high {peak 1.621} 0 1.8 0.1] \
        [::yowl::bisect::passes high {peak 1.619} 0 1.8 0.1]
} -result {1 0 1 0}

test bisect-pass-4 {an unknown outcome fails} -body {
    ::yowl::bisect::passes up {end 1.8 kept 1.8 delay 1e-10} 1e-10 1.8 0.1
} -returnCodes error -result {unknown outcome up}

# Audit of a point's probes

# values of point p0 from probe rows {offset pass end delay}; the first row is the relaxed probe,
# and the level kept after the crossing is the end
proc probe_values {rows {relaxed 200e-12}} {
    set values {}
    set number 0
    foreach row $rows {
        incr number
        lassign $row offset pass end delay
        foreach field {offset pass end kept delay} value [list $offset $pass $end $end $delay] {
            dict set values p0_k${number}_$field $value
        }
        dict set values p0_k${number}_start 0.0
        set stop [dict get [::yowl::bisect::window [audit_point] $offset] stop]
        dict set values p0_k${number}_stop $stop
        dict set values p0_k${number}_tend $stop
    }
    set passing [lmap row $rows {expr {[lindex $row 1] ? [lindex $row 0] : [continue]}}]
    dict set values p0_probes $number
    dict set values p0_result [tcl::mathfunc::min {*}$passing]
    dict set values p0_floor 0
    dict set values p0_relaxed $relaxed
    dict set values p0_relaxed_from 0
    return $values
}

proc audit_point {} {
    return {name p0 limit_lo -1.5e-9 limit_hi 1.5e-9 relaxed_offset 2.5e-9 open_ends 0 tolerance 1e-12 max_probes 24 floor 0
        sign -1 rr 16.7e-12 rc 16.7e-12 pair_start 2e-9 relaxed_from p0 related_slew 0.01 constrained_slew 0.01 step 10e-12}
}

proc audit_case {} {
    return {outcome rise vdd 1.8 degrade 0.1 carrier related}
}

proc good_rows {low high} {
    return [list {2.5e-9 1 1.8 200e-12} {1.5e-9 1 1.8 201e-12} {-1.5e-9 0 0.0 -1} {5e-12 1 1.8 210e-12} \
        [list $low 0 1.8 230e-12] [list $high 1 1.8 215e-12]]
}

test bisect-audit-1 {a bracketed point gives its least passing offset} -body {
    dict get [::yowl::bisect::audit [probe_values [good_rows -0.6e-12 0.3e-12]] [audit_point] [audit_case]] value
} -result 0.3e-12

test bisect-audit-2 {a final bracket just under and just past 1 ps} -body {
    list [catch {::yowl::bisect::audit [probe_values [good_rows -0.69e-12 0.3e-12]] [audit_point] [audit_case]}] \
        [catch {::yowl::bisect::audit [probe_values [good_rows -0.71e-12 0.3e-12]] [audit_point] [audit_case]} message] $message
} -result {0 1 {p0: the final bracket -0.71e-12 to 0.3e-12 is not under 1e-12}}

test bisect-audit-14 {a bracket under 1 ps at full precision may print up to the rounding of its ends wider} -body {
    list [dict get [::yowl::bisect::audit [probe_values [good_rows -1.00151e-10 -9.91508e-11]] [audit_point] [audit_case]] value] \
        [catch {::yowl::bisect::audit [probe_values [good_rows -1.00152e-10 -9.91508e-11]] [audit_point] [audit_case]} message] $message
} -result {-9.91508e-11 1 {p0: the final bracket -1.00152e-10 to -9.91508e-11 is not under 1e-12}}

test bisect-audit-3 {a point where no probe fails has no bracket (R11)} -body {
    ::yowl::bisect::audit [probe_values {{2.5e-9 1 1.8 200e-12} {1.5e-9 1 1.8 201e-12} {-1.5e-9 1 1.8 201e-12}}] [audit_point] [audit_case]
} -returnCodes error -result {p0: no probe fails, so nothing brackets the result}

test bisect-audit-4 {a probe printed as passing against the pass rule fails} -body {
    set rows [good_rows -0.6e-12 0.3e-12]
    lset rows 4 {-0.6e-12 1 1.8 230e-12}
    ::yowl::bisect::audit [probe_values $rows] [audit_point] [audit_case]
} -returnCodes error -result {p0: probe 5 at offset -0.6e-12 is printed as passing against the pass rule}

test bisect-audit-11 {a probe near one limit is still judged on the other (end at 0.9 VDD, delay 50 % over)} -body {
    set rows [good_rows -0.6e-12 0.3e-12]
    lset rows 5 {0.3e-12 1 1.62002 300e-12}
    ::yowl::bisect::audit [probe_values $rows] [audit_point] [audit_case]
} -returnCodes error -result {p0: probe 6 at offset 0.3e-12 is printed as passing against the pass rule}

test bisect-audit-12 {a delay within print rounding of the 10 % limit keeps the deck's verdict either way} -body {
    set rows [good_rows -0.6e-12 0.3e-12]
    lset rows 5 {0.3e-12 1 1.8 220.001e-12}
    set passing [dict get [::yowl::bisect::audit [probe_values $rows] [audit_point] [audit_case]] value]
    lset rows 4 {-0.6e-12 0 1.8 219.999e-12}
    list $passing [dict get [::yowl::bisect::audit [probe_values $rows] [audit_point] [audit_case]] value]
} -result {0.3e-12 0.3e-12}

test bisect-audit-5 {a failing probe above a passing one fails} -body {
    set rows [good_rows -0.6e-12 0.3e-12]
    lappend rows {2e-12 0 1.8 230e-12}
    ::yowl::bisect::audit [probe_values $rows] [audit_point] [audit_case]
} -returnCodes error -result {p0: a probe fails at 2e-12, above the passing offset 0.3e-12}

test bisect-audit-6 {a precondition that left the output at the wrong rail fails} -body {
    set values [probe_values [good_rows -0.6e-12 0.3e-12]]
    dict set values p0_k3_start 1.7
    ::yowl::bisect::audit $values [audit_point] [audit_case]
} -returnCodes error -result {p0: probe 3 starts with the output at 1.7 V, so the precondition did not set it}

test bisect-audit-7 {a garbled or missing probe field fails} -body {
    set values [probe_values [good_rows -0.6e-12 0.3e-12]]
    dict set values p0_k2_delay 1.2.3
    set garbled [catch {::yowl::bisect::audit $values [audit_point] [audit_case]} message]
    dict unset values p0_k2_delay
    list $garbled $message [catch {::yowl::bisect::audit $values [audit_point] [audit_case]} message] $message
} -result {1 {p0: probe 2 has no delay} 1 {p0: probe 2 has no delay}}

test bisect-audit-8 {a first probe that is not the relaxed one fails} -body {
    set rows [good_rows -0.6e-12 0.3e-12]
    lset rows 0 {1.4e-9 1 1.8 200e-12}
    ::yowl::bisect::audit [probe_values $rows] [audit_point] [audit_case]
} -returnCodes error -result {p0: the first probe is not the relaxed probe}

test bisect-audit-9 {more probes than the limit of 24 fail} -body {
    set rows [good_rows -0.6e-12 0.3e-12]
    for {set extra 0} {$extra < 19} {incr extra} {
        lappend rows [list [expr {1e-11 + $extra * 1e-12}] 1 1.8 210e-12]
    }
    ::yowl::bisect::audit [probe_values $rows] [audit_point] [audit_case]
} -returnCodes error -result {p0: 25 probes, more than 24}

# Probe sentinels in a log

proc probe_log {} {
    return "p0_k1_stop = 5.00000E-09\np0_k1_tend = 5.00000E-09\nyowl_done p0_k1\np0_k2_stop = 4.00000E-09\np0_k2_tend = 4.00000E-09\nyowl_done p0_k2\np0_probes = 2\n"
}

test bisect-log-1 {every probe of a point ended at its stop time and echoed its sentinel} -body {
    dict get [::yowl::spice::parse_log [probe_log] {p0_probes} {} {p0}] p0_probes
} -result 2

test bisect-log-2 {a probe whose sentinel is missing fails} -body {
    ::yowl::spice::parse_log [string map {"yowl_done p0_k2\n" ""} [probe_log]] {p0_probes} {} {p0}
} -returnCodes error -result {sentinel of p0_k2 missing}

test bisect-log-3 {a probe that stopped short of its own stop, a missing count and a probe past the count fail} -body {
    list [catch {::yowl::spice::parse_log [string map {"p0_k2_tend = 4.00000E-09" "p0_k2_tend = 3.99000E-09"} [probe_log]] {} {} {p0}} one] $one \
        [catch {::yowl::spice::parse_log [string map {"p0_probes = 2" ""} [probe_log]] {} {} {p0}} two] $two \
        [catch {::yowl::spice::parse_log [string map {"p0_probes = 2" "p0_probes = 1"} [probe_log]] {} {} {p0}} three] $three \
        [catch {::yowl::spice::parse_log [string map {"p0_k1_stop = 5.00000E-09\n" ""} [probe_log]] {} {} {p0}} four] $four
} -result {1 {p0_k2 stopped at 3.99000E-09, not 4.00000E-09} 1 {probe count of p0 missing} 1 {p0 printed a probe past its count of 1} 1 {stop time of p0_k1 missing}}

# Grid refinement and written groups

# a store of two cases, labels D and !D, equal but for one entry of the !D case
proc split_store {first second} {
    set store {}
    foreach related {0.01 0.5} {
        foreach constrained {0.01 0.5} {
            set key [::yowl::constraint::key $related $constrained]
            set a 40e-12
            set b 40e-12
            if {$related == 0.5 && $constrained == 0.5} {
                set a $first
                set b $second
            }
            dict set store $key [list [dict create value $a] [dict create value $b]]
        }
    }
    return $store
}

proc split_groups {first second} {
    set cases [list [list rise_constraint 0 {state D}] [list rise_constraint 1 {state !D}]]
    set groups [::yowl::constraint::groups {timing_type setup_rising} $cases [split_store $first $second] {0.01 0.5} {0.01 0.5}]
    lmap group $groups {list [dict get $group label] [lindex [dict get $group tables] 1 end end]}
}

test constraint-split-1 {states just within the bound keep the larger, in both orders} -body {
    list [split_groups 40e-12 44.9e-12] [split_groups 44.9e-12 40e-12]
} -result {{{{} 44.9e-12}} {{{} 44.9e-12}}}

test constraint-split-2 {states just past the bound split, in both orders} -body {
    list [split_groups 40e-12 45.1e-12] [split_groups 45.1e-12 40e-12]
} -result {{{D 40e-12} {!D 45.1e-12}} {{D 45.1e-12} {!D 40e-12}}}

# Two starting histories of one table share its state label, so the larger is written at every
# point however far apart they are, and the report names the case that decided each point
proc history_tables {first second} {
    set cases [list [list rise_constraint 0 {state {} label {rise_constraint 0} phases {{GATE_N 1} {GATE_N 0}}}] \
        [list rise_constraint 1 {state {} label {rise_constraint 1} phases {{D 0}}}]]
    set store [split_store $first $second]
    set groups [::yowl::constraint::groups {timing_type setup_rising} $cases $store {0.01 0.5} {0.01 0.5}]
    set entry [dict create description {timing_type setup_rising} cases $cases store $store index_1 {0.01 0.5} index_2 {0.01 0.5}]
    list [llength $groups] [dict get [lindex $groups 0] tables rise_constraint] \
        [::yowl::constraint::decided_line $entry {{}} rise_constraint]
}

test constraint-history-1 {the larger of two histories is written, in both orders, and the deciding case is counted} -body {
    join [list [history_tables 40e-12 52e-12] [history_tables 52e-12 40e-12]] \n
} -result {1 {{40e-12 40e-12} {40e-12 52e-12}} {rise_constraint largest by case: rise_constraint 0 (from GATE_N 1, GATE_N 0) at 3; rise_constraint 1 (from D 0) at 1 of 4 grid points}
1 {{40e-12 40e-12} {40e-12 52e-12}} {rise_constraint largest by case: rise_constraint 0 (from GATE_N 1, GATE_N 0) at 4; rise_constraint 1 (from D 0) at 0 of 4 grid points}}

test constraint-history-2 {a table of one case has no deciding-case line} -body {
    set single [list [list rise_constraint 0 {state {} label {rise_constraint 0} phases {{CLK 1} {CLK 0}}}]]
    set single_store [dict create [::yowl::constraint::key 0.01 0.01] [list [dict create value 1e-12]]]
    ::yowl::constraint::decided_line [dict create description {timing_type setup_rising} cases $single store $single_store \
        index_1 {0.01} index_2 {0.01}] {{}} rise_constraint
} -result {}

test constraint-cases-1 {a description naming no output or moving the wrong pin fails} -body {
    set description {
        cell sky130_fd_sc_hd__dfrtp_4 inputs {CLK D RESET_B} outputs {Q} functions {Q IQ} storage {} arcs {}
        constraints {D-setup {pin D related_pin CLK timing_type setup_rising when 1 sdf_cond {}
            rise_constraint {{init {CLK 0 D 0 RESET_B 1} phases {} related {CLK 1} constrained {RESET_B 1} outcome {Q rise}}}}}
    }
    ::yowl::cells::check $description cells/x.tcl
} -returnCodes error -result {cells/x.tcl: constraint D-setup rise_constraint case 0 does not move CLK and then D}

test constraint-cases-2 {a case whose edges do not match its table or timing type fails} -body {
    set description {
        cell sky130_fd_sc_hd__dfrtp_4 inputs {CLK D RESET_B} outputs {Q} functions {Q IQ} storage {} arcs {}
        constraints {D-setup {pin D related_pin CLK timing_type setup_rising when 1 sdf_cond {}
            rise_constraint {{init {CLK 0 D 1 RESET_B 1} phases {} related {CLK 1} constrained {D 0} outcome {Q fall}}}}}
    }
    set swapped [catch {::yowl::cells::check $description cells/x.tcl} message]
    set falling [string map {{related {CLK 1} constrained {D 0}} {related {CLK 0} constrained {D 1}}} $description]
    list $swapped $message [catch {::yowl::cells::check $falling cells/x.tcl} other] $other
} -result {1 {cells/x.tcl: constraint D-setup rise_constraint case 0: edges 'CLK 1' and 'D 0' do not match setup_rising rise_constraint} 1 {cells/x.tcl: constraint D-setup rise_constraint case 0: edges 'CLK 0' and 'D 1' do not match setup_rising rise_constraint}}

# Decks in ngspice: dfrtp_4 D rise setup at 0.01 ns on both pins

proc setup_case {setup} {
    set header [dict get $setup header]
    set case [dict create group D-setup label rise init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0}} \
        related {CLK 1} constrained {D 1} outcome {Q rise} carrier related state {}]
    return [::yowl::bisect::prepare $case setup_rising $header [dict get $header nom_voltage] 0.1]
}

test bisect-deck-1 {a first bracket whose ends both pass stops the run (R11)} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set setup [::yowl::characterise::setup sky130_fd_sc_hd__dfrtp_4]
    set case [setup_case $setup]
    set job [::yowl::bisect::job [dict get $setup context] $case {{0.01 0.01 wide}} 0.5e-15 test \
        [dict create header [dict get $setup header] limits {0 {0.5e-9 1.5e-9}}]]
    ::yowl::bisect::run [list $job] [list $case]
} -returnCodes error -match glob -result {*ngspice: p0 error: the lower end 5E-10 of the bracket passes*}

test bisect-deck-2 {a first bracket whose upper end fails stops the run (C7)} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set setup [::yowl::characterise::setup sky130_fd_sc_hd__dfrtp_4]
    set case [setup_case $setup]
    set job [::yowl::bisect::job [dict get $setup context] $case {{0.01 0.01 wide}} 0.5e-15 test \
        [dict create header [dict get $setup header] limits {0 {-1.5e-9 -0.5e-9}}]]
    ::yowl::bisect::run [list $job] [list $case]
} -returnCodes error -match glob -result {*ngspice: p0 error: the upper end -5E-10 of the bracket fails*}

test bisect-deck-3 {a snapshot that leaves the output at the wrong rail fails the audit} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set setup [::yowl::characterise::setup sky130_fd_sc_hd__dfrtp_4]
    set header [dict get $setup header]
    # Q must stay high, but the precondition stores 0; open ends keep the deck itself from stopping
    set case [dict create group D-hold label fall init {CLK 0 D 0 RESET_B 1} phases {{CLK 1} {CLK 0} {D 1}} \
        related {CLK 1} constrained {D 0} outcome {Q high} carrier related state {}]
    set case [::yowl::bisect::prepare $case hold_rising $header [dict get $header nom_voltage] 0.1]
    set job [::yowl::bisect::job [dict get $setup context] $case {{0.01 0.01 wide}} 0.5e-15 test \
        [dict create header $header limits {0 {0 10e-12}} open_ends 1]]
    ::yowl::bisect::run [list $job] [list $case]
} -returnCodes error -match glob -result {*p0: probe 1 starts with the output at * V, so the precondition did not set it}

# Review K8: a snapshot that left out one node (the floating master node of dfrtp_4) moved setup
# by 3.5 to 4.9 ps and still passed the audit, so the snapshot is held to a replay of the whole
# precondition, probe by probe
test bisect-snapshot-1 {every probe from the snapshot gives the delay of the same probe after a full precondition} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set setup [::yowl::characterise::setup sky130_fd_sc_hd__dfrtp_4]
    set header [dict get $setup header]
    set case [dict create group D-setup label fall init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0}} \
        related {CLK 1} constrained {D 0} outcome {Q fall} carrier related state {}]
    set case [::yowl::bisect::prepare $case setup_rising $header [dict get $header nom_voltage] 0.1]
    set jobs {}
    foreach precondition {snapshot replay} {
        lappend jobs [::yowl::bisect::job [dict get $setup context] $case {{0.01 0.01 wide}} 0.5e-15 test \
            [dict create header $header precondition $precondition search halving limits {0 {0 200e-12}}]]
    }
    ::yowl::bisect::run $jobs [list $case $case]
    lassign [::yowl::spice::run_all $jobs] snapshot replay
    set worst 0.0
    set count [dict get $snapshot p0_probes]
    for {set probe 1} {$probe <= $count} {incr probe} {
        if {[dict get $snapshot p0_k${probe}_offset] != [dict get $replay p0_k${probe}_offset]} {
            return "probe $probe at different offsets"
        }
        set delay [dict get $snapshot p0_k${probe}_delay]
        if {$delay > 0} {
            set worst [expr {max($worst, abs($delay - [dict get $replay p0_k${probe}_delay]))}]
        }
    }
    list [expr {$count == [dict get $replay p0_probes]}] [expr {$worst <= 0.01e-12}]
} -result {1 1}

# edfxtp_1 hold with D falling where Q must rise, whose D rose in the last precondition phase.
# Listed miss (review D2): the result keeps drifting by about 0.5 ps for every doubling of the
# quiet time before the pair, -107.35 ps at 0.6 ns, -108.35 at 2 ns, -108.90 at 4 ns and
# -109.86 at 16 ns, so no quiet time we can afford reaches a settled value.
test bisect-quiet-1 {the quiet time before the pair is long enough: 2 ns and 4 ns agree within 0.2 ps} -constraints listedMiss -setup {
    ::yowl::kit::main sky130_fd_sc_hd__edfxtp_1
} -body {
    set setup [::yowl::characterise::setup sky130_fd_sc_hd__edfxtp_1]
    set header [dict get $setup header]
    set description [dict get $setup description constraints D-hold]
    set case [lindex [lsearch -inline -index 0 -all [::yowl::constraint::cases D-hold $description $header \
        [dict get $header nom_voltage] 0.1] fall_constraint] 1 2]
    set values {}
    foreach quiet {2e-9 4e-9} {
        set job [::yowl::bisect::job [dict get $setup context] $case {{0.01 0.01 wide}} 0.5e-15 test \
            [dict create header $header tolerance 0.05e-12 quiet $quiet]]
        lappend values [dict get [lindex [::yowl::bisect::run [list $job] [list $case]] 0 0] value]
    }
    list [dict get $case outcome] [expr {abs([lindex $values 0] - [lindex $values 1]) <= 0.2e-12}] [lindex $values 0] [lindex $values 1]
} -match glob -result {rise 1 * *}

# The bisected setup against a second deck of our own that sweeps D in 1 ps steps around it.
# A swapped edge or sign moves the bisection far from where the sweep turns.
test bisect-sweep-1 {one setup value against a 1 ps sweep} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set setup [::yowl::characterise::setup sky130_fd_sc_hd__dfrtp_4]
    set case [setup_case $setup]
    set job [::yowl::bisect::job [dict get $setup context] $case {{0.01 0.01 wide}} 0.5e-15 test \
        [dict create header [dict get $setup header]]]
    set value [dict get [lindex [::yowl::bisect::run [list $job] [list $case]] 0 0] value]

    set paths [::yowl::kit::paths]
    set first [expr {round($value * 1e12) - 5}]
    set deck [string map [list @MODELS@ [dict get $paths models] @SECTION@ [dict get $paths section] \
        @KITSPICE@ [dict get $paths spice] @COUNT@ 11 @FIRST@ ${first}e-12] \
        [::yowl::util::read_file [file join $::cases setup_sweep.sp]]]
    set folder [::yowl::util::build_dir sweep]
    file mkdir $folder
    ::yowl::util::write_file [file join $folder sweep.sp] $deck
    set log [exec ngspice -b [file join $folder sweep.sp] 2>@1]
    set rows [regexp -all -inline -line {^sweep (\S+) (\S+) (\S+)$} $log]
    if {[llength $rows] != 48} {
        error "sweep printed [expr {[llength $rows] / 4}] rows"
    }
    set relaxed [lindex $rows 3]
    set turn ""
    set verdicts {}
    foreach {line offset final delay} [lrange $rows 4 end] {
        set passed [expr {$final > 1.62 && $delay > 0 && $delay <= 1.1 * $relaxed}]
        lappend verdicts $passed
        if {$passed && $turn eq ""} {
            set turn $offset
        }
    }
    # the sweep must fail below and pass above, and turn within 2 ps of the bisection (1 ps steps both)
    list [lindex $verdicts 0] [lindex $verdicts end] [expr {$turn ne "" && abs($turn - $value) <= 2.0e-12}]
} -result {0 1 1}

# Finer bisection

test finer-value-1 {the largest case inside the bracket, in both orders} -body {
    list [::yowl::verify::finer_value {{side within value 40e-12} {side within value 42e-12}} x] \
        [::yowl::verify::finer_value {{side within value 42e-12} {side below} {side within value 40e-12}} x]
} -result {42e-12 42e-12}

test finer-value-2 {a case above the bracket, or none inside it, misses} -body {
    list [catch {::yowl::verify::finer_value {{side within value 40e-12} {side above}} x} one] $one \
        [catch {::yowl::verify::finer_value {{side below} {side below}} x} two] $two
} -result {1 {x: a case needs more than the written value plus the bound} 1 {x: every case passes the written value minus the bound}}

test finer-written-1 {the written value between grid points, in the last interval of both axes, and outside the index} -body {
    set written {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} tables {rise_constraint {{0.01 0.02 0.04} {0.03 0.05 0.08} {0.06 0.09 0.15}}}}
    list [format %.6f [::yowl::verify::written_value $written rise_constraint 1.25 0.75 x]] \
        [format %.6f [::yowl::verify::written_value $written rise_constraint 0.255 1.0 x]] \
        [catch {::yowl::verify::written_value $written rise_constraint 1.6 1.0 x} message] $message
} -result {0.093125 0.047500 1 {x: outside the written index}}

test finer-bound-1 {a difference just inside and just past 5 ps, on either side, and a garbled one} -body {
    list [::yowl::verify::finer_within 4.99e-12] [::yowl::verify::finer_within -4.99e-12] \
        [::yowl::verify::finer_within 5.01e-12] [::yowl::verify::finer_within -5.01e-12] \
        [catch {::yowl::verify::finer_within 5ps} message] $message
} -result {1 1 0 0 1 {finer-bisection difference '5ps' is not a number}}

test bisect-audit-10 {an open end is believed only where its end probes show it} -body {
    set point [dict replace [audit_point] open_ends 1 limit_lo 35e-12 limit_hi 45e-12]
    set values {p0_probes 2 p0_below 1 p0_relaxed_from 0
        p0_k1_offset 2.5e-9 p0_k1_pass 1 p0_k1_start 0 p0_k1_end 1.8 p0_k1_kept 1.8 p0_k1_delay 200e-12
        p0_k2_offset 45e-12 p0_k2_pass 0 p0_k2_start 0 p0_k2_end 1.8 p0_k2_kept 1.8 p0_k2_delay 230e-12}
    foreach probe {1 2} {
        set stop [dict get [::yowl::bisect::window $point [dict get $values p0_k${probe}_offset]] stop]
        dict set values p0_k${probe}_stop $stop
        dict set values p0_k${probe}_tend $stop
    }
    set wrong [catch {::yowl::bisect::audit $values $point [audit_case]} message]
    dict unset values p0_below
    dict set values p0_above 1
    list $wrong $message [dict get [::yowl::bisect::audit $values $point [audit_case]] side]
} -result {1 {p0: reported below the bracket, which its end probes do not show} above}

# Probe windows

test bisect-window-1 {the earlier edge of a setup, hold or pulse probe starts at pair_start; the stop follows the later} -body {
    set layout {rr 20e-12 rc 60e-12 pair_start 2e-9 sign -1 step 10e-12}
    set setup_early [::yowl::bisect::window $layout 100e-12]
    set setup_late [::yowl::bisect::window $layout -100e-12]
    set hold_late [::yowl::bisect::window [dict replace $layout sign 1] 100e-12]
    set pulse [::yowl::bisect::window [dict replace $layout sign pulse] 300e-12]
    lmap {window key} [list $setup_early tref $setup_early tprobe $setup_early stop $setup_late tref $setup_late stop \
            $hold_late tref $hold_late tprobe $hold_late stop $pulse tprobe $pulse stop] {
        format %.1f [expr {1e12 * [dict get $window $key]}]
    }
} -result {2130.0 2030.0 3143.3 2010.0 3143.3 2010.0 2110.0 3143.3 2310.0 3343.3}

test bisect-audit-13 {a probe whose printed stop is not the one its offset gives fails} -body {
    set values [probe_values [good_rows -0.6e-12 0.3e-12]]
    dict set values p0_k4_stop [expr {[dict get $values p0_k4_stop] + 2e-12}]
    ::yowl::bisect::audit $values [audit_point] [audit_case]
} -returnCodes error -match glob -result {p0: probe 4 stops at *, not at * as its offset gives}

file delete -force $::yowl::build
cleanupTests
