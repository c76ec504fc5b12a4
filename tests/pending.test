package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require yowl

set root [file dirname [file dirname [file normalize [info script]]]]

# outcome of a check: code, errorcode and message
proc outcome {script} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode {}
    if {[dict exists $options -errorcode]} {
        set errorcode [dict get $options -errorcode]
    }
    return [list $code $errorcode $message]
}

proc check_rows {text} {
    set path [makeFile $text pending.txt]
    return [outcome {::yowl::verify::pending $path}]
}

set clean {# open items
yowl:liberty:sky130_fd_sc_hd__dlxtn_1/tt/present  not characterised yet
yowl-full:arcs:sky130_fd_sc_hd__dfrtp_4/tt/capacitance/D  pin capacitance not built
yowl-ecsm:waveforms  no ecsm_waveform groups written yet

yowl-faults:voltages_reversed	no fault patch yet
}

test pending-1.1 {a clean list passes and prints every row} -body {
    set path [makeFile $clean pending.txt]
    ::yowl::verify::pending $path
} -match glob -output {*yowl:liberty:sky130_fd_sc_hd__dlxtn_1/tt/present*not characterised yet*
*yowl-faults:voltages_reversed*no fault patch yet*
4 pending rows in *} -result {{yowl:liberty:sky130_fd_sc_hd__dlxtn_1/tt/present {not characterised yet}} * {yowl-faults:voltages_reversed {no fault patch yet}}}

test pending-1.2 {an empty list passes} -body {
    set path [makeFile "# nothing open\n" pending.txt]
    ::yowl::verify::pending $path
} -match glob -output "0 pending rows in *pending.txt\n" -result {}

test pending-1.3 {the project list passes} -body {
    llength [::yowl::verify::pending [file join $root signoff pending]]
} -match regexp -output {.*} -result {^[1-9][0-9]*$}

test pending-2.1 {our unseen-point gate is refused} -body {
    check_rows "yowl-accuracy:unseen  the bench is not written yet\n"
} -match glob -output * -result {1 YOWL {*yowl-accuracy:unseen waives an accuracy gate*}}

test pending-2.2 {our kit median and path gates are refused} -body {
    list [lindex [check_rows "yowl-accuracy:kit_median  not met\n"] 0] \
        [lindex [check_rows "yowl-accuracy:path  not met\n"] 0]
} -output * -match glob -result {1 1}

test pending-2.3 {a delay item of signoff's arcs check is refused} -body {
    check_rows "yowl:arcs:sky130_fd_sc_hd__dfrtp_4/tt/delay/CLK-Q/rise  too slow\n"
} -match glob -output * -result {1 YOWL {*waives an accuracy gate*}}

test pending-2.4 {a slew item of the full configuration is refused} -body {
    check_rows "yowl-full:arcs:sky130_fd_sc_hd__edfxtp_1/tt/slew/CLK-Q/fall/between  needs points\n"
} -match glob -output * -result {1 YOWL {*waives an accuracy gate*}}

test pending-2.5 {any row on signoff's reference check is refused} -body {
    list [lindex [check_rows "yowl:reference:tt/plain  above the bound\n"] 0] \
        [lindex [check_rows "yowl-full:reference  above the bound\n"] 0]
} -output * -match glob -result {1 1}

test pending-2.6 {an arcs row whose item stretches over delays is refused} -body {
    list [lindex [check_rows "yowl:arcs  not simulated yet\n"] 0] \
        [lindex [check_rows "yowl:arcs:sky130_fd_sc_hd__dfrtp_4/*  not simulated yet\n"] 0] \
        [lindex [check_rows "yowl:arcs:*/tt/*/CLK-Q/rise  not simulated yet\n"] 0] \
        [lindex [check_rows "yow*:arcs:*/tt/delay/*  not simulated yet\n"] 0]
} -output * -match glob -result {1 1 1 1}

test pending-2.7 {arcs rows on capacitance, energy and leakage pass} -body {
    list [lindex [check_rows "yowl:arcs:*/tt/capacitance/*  not built yet\n"] 0] \
        [lindex [check_rows "yowl-full:arcs:*/tt/energy/CLK  not built yet\n"] 0] \
        [lindex [check_rows "yowl:arcs:*/tt/leakage/cell  not built yet\n"] 0]
} -output * -match glob -result {0 0 0}

test pending-2.8 {a gate row among clean rows still fails the list} -body {
    check_rows "$clean\nyowl-accuracy:path  not met\n"
} -match glob -output * -result {1 YOWL {*line 8: yowl-accuracy:path waives*}}

test pending-3.1 {a row without a reason fails} -body {
    check_rows "yowl-ecsm:waveforms\n"
} -match glob -output * -result {1 YOWL {*line 1: no reason after the key*}}

test pending-3.2 {a key without a check fails} -body {
    check_rows "yowl-ecsm  no waveforms yet\n"
} -match glob -output * -result {1 YOWL {*key 'yowl-ecsm' is not NAME:CHECK*}}

test pending-3.3 {a key with an empty item fails} -body {
    check_rows "yowl-ecsm:waveforms:  no waveforms yet\n"
} -match glob -output * -result {1 YOWL {*key 'yowl-ecsm:waveforms:' is not*}}

test pending-3.4 {a missing list fails} -body {
    outcome {::yowl::verify::pending [file join [temporaryDirectory] no_such_pending]}
} -match glob -result {1 YOWL {*does not exist*}}

# keys of the rows that main pending returns for the clean list
proc dispatched_keys {} {
    set path [makeFile $::clean pending.txt]
    return [lmap row [::yowl::verify::main pending $path] {lindex $row 0}]
}

set clean_keys {yowl:liberty:sky130_fd_sc_hd__dlxtn_1/tt/present yowl-full:arcs:sky130_fd_sc_hd__dfrtp_4/tt/capacitance/D yowl-ecsm:waveforms yowl-faults:voltages_reversed}

test pending-4.1 {main dispatches pending and returns its rows} -body {
    dispatched_keys
} -output * -match glob -result $clean_keys

test pending-4.1b {pending-4.1 fails when verify::pending does nothing} -setup {
    rename ::yowl::verify::pending ::yowl::verify::saved_pending
    proc ::yowl::verify::pending {path} {}
} -body {
    expr {[dispatched_keys] eq $clean_keys}
} -cleanup {
    rename ::yowl::verify::pending {}
    rename ::yowl::verify::saved_pending ::yowl::verify::pending
} -result 0

test pending-4.2 {main fails on a verify proc that is not loaded} -setup {
    set saved [info commands ::yowl::verify::unseen]
    if {$saved ne ""} {
        rename ::yowl::verify::unseen ::yowl::verify::saved_unseen
    }
} -body {
    outcome {::yowl::verify::main unseen sky130_fd_sc_hd__dfrtp_4}
} -cleanup {
    if {$saved ne ""} {
        rename ::yowl::verify::saved_unseen ::yowl::verify::unseen
    }
} -match glob -result {1 YOWL {*::yowl::verify::unseen is not defined*}}

test pending-4.3 {main fails on an unknown subcommand and on a missing file argument} -body {
    list [outcome {::yowl::verify::main nokit}] [outcome {::yowl::verify::main pending}]
} -match glob -result {{1 YOWL {unknown verify subcommand*}} {1 YOWL {usage: *}}}

removeFile pending.txt
cleanupTests
