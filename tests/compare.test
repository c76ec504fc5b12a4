package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set cases [file join [file dirname [file normalize [info script]]] cases compare]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yowl-compare-test-[pid]]
set ::yowl::build [file join $scratch build]
set report [file join $::yowl::build reports compare.txt]
set base [::yowl::tables::read [file join $cases old.tcl] optional]

# the planes of old.tcl, in ns
proc plane {kind related constrained} {
    switch -- $kind {
        rise_constraint {expr {0.1 - 0.04 * $related + 0.2 * $constrained}}
        fall_constraint {expr {0.15 + 0.03 * $related + 0.1 * $constrained}}
        pulse {expr {0.2 + 0.4 * $related}}
    }
}

# rows of KIND over the grid, with OFFSETS {related constrained ps ...} added
proc rows {kind index_1 index_2 offsets} {
    set rows {}
    foreach related $index_1 {
        set row {}
        foreach constrained $index_2 {
            set value [plane $kind $related $constrained]
            foreach {at_related at_constrained ps} $offsets {
                if {$at_related == $related && $at_constrained == $constrained} {
                    set value [expr {$value + 1e-3 * $ps}]
                }
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

proc setup_group {index_1 index_2 {rise {}} {fall {}}} {
    return [list [dict create pin D related_pin CLK timing_type setup_rising timing_sense non_unate when 1 \
        index_1 $index_1 index_2 $index_2 tables [dict create \
            rise_constraint [rows rise_constraint $index_1 $index_2 $rise] \
            fall_constraint [rows fall_constraint $index_1 $index_2 $fall]]]]
}

proc pulse_group {index_1 {fall {}}} {
    set offsets {}
    foreach {related ps} $fall {
        lappend offsets $related 0 $ps
    }
    return [list [dict create pin CLK related_pin CLK timing_type min_pulse_width timing_sense non_unate when 1 \
        index_1 $index_1 tables [dict create \
            rise_constraint [concat {*}[rows pulse $index_1 0 {}]] \
            fall_constraint [concat {*}[rows pulse $index_1 0 $offsets]]]]]
}

set grid {0.01 0.5 1.5}
set fine {0.01 0.5 1.0 1.5}

# a tables file of the base cell with the constraint groups replaced by GROUPS {arc group ...}
proc cell_file {name groups} {
    set tables $::base
    dict set tables timing [dict create CLK-Q [dict get $::base timing CLK-Q] {*}$groups]
    set path [file join $::scratch $name.tcl]
    ::yowl::tables::write $path $tables compare.test
    return $path
}

proc base_file {name} {
    return [cell_file $name [list CLK-D/setup_rising [setup_group $::grid $::grid] \
        CLK-CLK/min_pulse_width [pulse_group $::grid]]]
}

# stdout is dropped, other channels are written
proc quietly {script} {
    rename ::puts ::compare_puts
    proc ::puts {args} {
        set words [lsearch -all -inline -not -exact $args -nonewline]
        if {[llength $words] == 2 && [lindex $words 0] ne "stdout"} {
            ::compare_puts {*}$args
        }
    }
    set code [catch {uplevel 1 $script} result options]
    rename ::puts {}
    rename ::compare_puts ::puts
    return -options $options $result
}

# The outcome of comparing two files: the error (empty on a pass) and the report lines that
# match any of PATTERNS. The report of an earlier test is removed first. OPTIONS go before the files.
proc compare {old new {patterns *} {options {}}} {
    file delete -force $::report
    if {![catch {quietly [list ::yowl::verify::compare {*}$options $old $new]} message]} {
        set message ""
    }
    set lines {}
    if {[file exists $::report]} {
        foreach line [split [string trim [::yowl::util::read_file $::report]] \n] {
            foreach pattern $patterns {
                if {[string match $pattern $line]} {
                    lappend lines [string map [list "sky130_fd_sc_hd__dfrtp_4 " ""] $line]
                    break
                }
            }
        }
    }
    return [list $message $lines]
}

# Matching builds

test compare-same-1 {the hand-written file against the same tables written afresh, delay tables aside} -body {
    set new $base
    dict set new timing CLK-Q [list [dict replace [lindex [dict get $base timing CLK-Q] 0] \
        tables {cell_rise {{0.9 0.9} {0.9 0.9}}}]]
    set path [file join $scratch same.tcl]
    ::yowl::tables::write $path $new compare.test
    compare [file join $cases old.tcl] $path {*_constraint:* verdict*} --undigested
} -result {{} {{CLK-D/setup_rising when 1 rise_constraint: shared +0.000 ps at 0.01/0.01, elsewhere none PASS} {CLK-D/setup_rising when 1 fall_constraint: shared +0.000 ps at 0.01/0.01, elsewhere none PASS} {CLK-CLK/min_pulse_width when 1 rise_constraint: shared +0.000 ps at 0.01, elsewhere none PASS} {CLK-CLK/min_pulse_width when 1 fall_constraint: shared +0.000 ps at 0.01, elsewhere none PASS} {verdict PASS, 4 tables}}}

test compare-same-2 {the report is printed as well as written} -body {
    set path [base_file same]
    ::yowl::verify::compare $path $path
} -match glob -output "constraint tables, new minus old,*verdict PASS, 4 tables\n"

test compare-corners-1 {every corner differs, the largest by size is reported with its sign} -body {
    set old [base_file old]
    set new [cell_file new [list CLK-D/setup_rising [setup_group $grid $grid {0.01 0.01 0.2 0.01 1.5 -0.5 1.5 0.01 0.3 1.5 1.5 -0.4}] \
        CLK-CLK/min_pulse_width [pulse_group $grid]]]
    list [compare $old $new *rise_constraint:*] [compare $new $old *setup_rising*rise_constraint:*]
} -result {{{} {{CLK-D/setup_rising when 1 rise_constraint: shared -0.500 ps at 0.01/1.5, elsewhere none PASS} {CLK-CLK/min_pulse_width when 1 rise_constraint: shared +0.000 ps at 0.01, elsewhere none PASS}}} {{} {{CLK-D/setup_rising when 1 rise_constraint: shared +0.500 ps at 0.01/1.5, elsewhere none PASS}}}}

test compare-refined-1 {an old 3x3 grid against a new 4x4 grid on the same points} -body {
    set old [base_file old]
    set new [cell_file new [list CLK-D/setup_rising [setup_group $fine $fine {1.0 0.5 2.0}] \
        CLK-CLK/min_pulse_width [pulse_group $fine]]]
    compare $old $new *setup_rising*rise_constraint:*
} -result {{} {{CLK-D/setup_rising when 1 rise_constraint: shared +0.000 ps at 0.01/0.01, elsewhere +2.000 ps at new 1/0.5 PASS}}}

test compare-refined-2 {the other way round, the old 4x4 points looked up in the new 3x3 grid} -body {
    set old [cell_file old [list CLK-D/setup_rising [setup_group $fine $fine {1.0 0.5 2.0}] \
        CLK-CLK/min_pulse_width [pulse_group $fine]]]
    set new [base_file new]
    compare $old $new *setup_rising*rise_constraint:*
} -result {{} {{CLK-D/setup_rising when 1 rise_constraint: shared +0.000 ps at 0.01/0.01, elsewhere -2.000 ps at old 1/0.5 PASS}}}

# Limits

test compare-shared-1 {a shared point just inside 1 ps, just past it and just past it below} -body {
    set old [base_file old]
    lmap ps {0.999 1.001 -1.001} {
        set new [cell_file new [list CLK-D/setup_rising [setup_group $grid $grid [list 0.5 0.5 $ps]] \
            CLK-CLK/min_pulse_width [pulse_group $grid]]]
        compare $old $new {*setup_rising*rise_constraint:*}
    }
} -result {{{} {{CLK-D/setup_rising when 1 rise_constraint: shared +0.999 ps at 0.5/0.5, elsewhere none PASS}}} {{constraint tables of the two builds differ beyond the limits} {{CLK-D/setup_rising when 1 rise_constraint: shared +1.001 ps at 0.5/0.5, elsewhere none MISS}}} {{constraint tables of the two builds differ beyond the limits} {{CLK-D/setup_rising when 1 rise_constraint: shared -1.001 ps at 0.5/0.5, elsewhere none MISS}}}}

test compare-shared-2 {a miss is written to the report before the check fails} -body {
    set old [base_file old]
    set new [cell_file new [list CLK-D/setup_rising [setup_group $grid $grid {} {1.5 0.01 1.2}] \
        CLK-CLK/min_pulse_width [pulse_group $grid]]]
    compare $old $new verdict*
} -result {{constraint tables of the two builds differ beyond the limits} {{verdict FAIL: 1 of 4 tables miss}}}

# (1.0, 1.0) lies in the last interval of both axes of the old grid
test compare-other-1 {an off-grid point just inside 5 ps and just past it} -body {
    set old [base_file old]
    lmap ps {4.999 5.001} {
        set new [cell_file new [list CLK-D/setup_rising [setup_group $fine $fine {} [list 1.0 1.0 $ps]] \
            CLK-CLK/min_pulse_width [pulse_group $grid]]]
        compare $old $new {*setup_rising*fall_constraint:*}
    }
} -result {{{} {{CLK-D/setup_rising when 1 fall_constraint: shared +0.000 ps at 0.01/0.01, elsewhere +4.999 ps at new 1/1 PASS}}} {{constraint tables of the two builds differ beyond the limits} {{CLK-D/setup_rising when 1 fall_constraint: shared +0.000 ps at 0.01/0.01, elsewhere +5.001 ps at new 1/1 MISS}}}}

test compare-other-2 {a new grid that stops short of the old one misses at the points it leaves out} -body {
    set old [base_file old]
    set new [cell_file new [list CLK-D/setup_rising [setup_group {0.01 0.5 1.0} $grid] \
        CLK-CLK/min_pulse_width [pulse_group $grid]]]
    compare $old $new {*setup_rising*rise_constraint:*}
} -match glob -result {{constraint tables of the two builds differ beyond the limits} {{CLK-D/setup_rising when 1 rise_constraint: shared +0.000 ps at 0.01/0.01, elsewhere +0.000 ps at new 1/*, 3 index points outside the other grid MISS}}}

# Worst of each kind. The old-only row 0.2 lies between shared rows of the new grid and the
# new-only row 1.0 between shared rows of the old one, so each offset shows unchanged.
test compare-worst-1 {the largest is picked whether it comes first or last} -body {
    set old_rows {0.01 0.2 0.5 1.5}
    set new_rows {0.01 0.5 1.0 1.5}
    set columns {0.01 1.5}
    set outcomes {}
    foreach {old_ps new_ps shared} {
        3.0 -2.0 {0.01 1.5 0.6 1.5 1.5 -0.4}
        2.0 3.0 {0.01 1.5 0.4 1.5 1.5 -0.6}
    } {
        set old [cell_file old [list CLK-D/setup_rising [setup_group $old_rows $columns [list 0.2 0.01 $old_ps]] \
            CLK-CLK/min_pulse_width [pulse_group $grid]]]
        set new [cell_file new [list CLK-D/setup_rising [setup_group $new_rows $columns [concat [list 1.0 0.01 $new_ps] $shared]] \
            CLK-CLK/min_pulse_width [pulse_group $grid]]]
        lappend outcomes [compare $old $new {*setup_rising*rise_constraint:*}]
    }
    set outcomes
} -result {{{} {{CLK-D/setup_rising when 1 rise_constraint: shared +0.600 ps at 0.01/1.5, elsewhere -3.000 ps at old 0.2/0.01 PASS}}} {{} {{CLK-D/setup_rising when 1 rise_constraint: shared -0.600 ps at 1.5/1.5, elsewhere +3.000 ps at new 1/0.01 PASS}}}}

# Hand calculation at (0.2, 0.3) on the cell (0.1 to 0.5, 0.1 to 0.9): fractions 0.25 and 0.25, so
# 0.5625 * 0.1 + 0.1875 * 0.3 + 0.1875 * 0.2 + 0.0625 * 0.5 = 0.18125 ns. New holds 0.18325 there.
test compare-lookup-1 {one off-grid lookup against a hand calculation} -body {
    set old_table {index_1 {0.1 0.5} index_2 {0.1 0.9} values {{0.100 0.200} {0.300 0.500}}}
    set old [cell_file old [list CLK-D/setup_rising [list [dict create pin D related_pin CLK timing_type setup_rising \
        timing_sense non_unate when 1 index_1 {0.1 0.5} index_2 {0.1 0.9} \
        tables [dict create rise_constraint [dict get $old_table values]]]]]]
    set new [cell_file new [list CLK-D/setup_rising [list [dict create pin D related_pin CLK timing_type setup_rising \
        timing_sense non_unate when 1 index_1 {0.1 0.2 0.5} index_2 {0.1 0.3 0.9} \
        tables {rise_constraint {{0.1 0.125 0.2} {0.15 0.18325 0.275} {0.3 0.35 0.5}}}]]]]
    list [format %.6f [dict get [::yowl::table::lookup $old_table 0.2 0.3] value]] [compare $old $new]
} -result {0.181250 {{} {{constraint tables, new minus old, each looked up bilinearly at the other's index points (1 ps at shared points, 5 ps elsewhere)} {*/old.tcl against */new.tcl} {CLK-D/setup_rising when 1 rise_constraint: shared +0.000 ps at 0.1/0.1, elsewhere +2.000 ps at new 0.2/0.3 PASS} {verdict PASS, 1 tables}}}} -match glob

test compare-pulse-1 {a pulse table is compared along index_1, within 5 ps and past it} -body {
    set old [base_file old]
    lmap ps {-1.5 -5.5} {
        set new [cell_file new [list CLK-D/setup_rising [setup_group $grid $grid] \
            CLK-CLK/min_pulse_width [pulse_group $fine [list 1.0 $ps]]]]
        compare $old $new {*min_pulse_width*fall_constraint:*}
    }
} -result {{{} {{CLK-CLK/min_pulse_width when 1 fall_constraint: shared +0.000 ps at 0.01, elsewhere -1.500 ps at new 1 PASS}}} {{constraint tables of the two builds differ beyond the limits} {{CLK-CLK/min_pulse_width when 1 fall_constraint: shared +0.000 ps at 0.01, elsewhere -5.500 ps at new 1 MISS}}}}

test compare-pairs-1 {two pairs go into one report, an odd count of paths fails} -body {
    set old [base_file old]
    set odd [catch {::yowl::verify::compare $old $old $old} message]
    quietly {::yowl::verify::compare $old $old $old $old}
    list $odd $message [llength [lsearch -all [split [::yowl::util::read_file $report] \n] "* against *"]] \
        [lindex [split [string trim [::yowl::util::read_file $report]] \n] end]
} -result {1 {usage: yowl verify compare ?--undigested? OLD NEW ?OLD NEW...?} 2 {verdict PASS, 8 tables}}

test compare-pairs-2 {one path, the option after a path or an unknown option fails} -body {
    set old [base_file old]
    lmap arguments [list [list $old] [list $old --undigested $old] [list --digestless $old $old]] {
        list [catch {::yowl::verify::compare {*}$arguments} message options] [dict get $options -errorcode] $message
    }
} -result {{1 YOWL {usage: yowl verify compare ?--undigested? OLD NEW ?OLD NEW...?}} {1 YOWL {unknown option --undigested (usage: yowl verify compare ?--undigested? OLD NEW ?OLD NEW...?)}} {1 YOWL {unknown option --digestless (usage: yowl verify compare ?--undigested? OLD NEW ?OLD NEW...?)}}}

# Builds from before the tables digest

test compare-undigested-1 {an old file without a sha256 line is refused, and read with --undigested} -body {
    set old [file join $cases old.tcl]
    set new [base_file new]
    list [compare $old $new verdict*] [compare $old $new {{old files*} verdict*} --undigested]
} -result [list [list "[file join $cases old.tcl]: the last line is not the sha256 line, so the file is cut or older than the digest" {}] \
    {{} {{old files without a sha256 line are read as they are (--undigested)} {verdict PASS, 4 tables}}}]

test compare-undigested-2 {the new side needs its sha256 line even with --undigested} -body {
    set old [base_file old]
    set new [file join $cases old.tcl]
    compare $old $new * --undigested
} -result [list "[file join $cases old.tcl]: the last line is not the sha256 line, so the file is cut or older than the digest" {}]

test compare-undigested-3 {with --undigested, an old file with a sha256 line that does not match still fails} -body {
    set old [base_file old]
    set channel [open $old rb]
    set bytes [read $channel]
    close $channel
    set at [string first 0.2 $bytes]
    set channel [open $old wb]
    puts -nonewline $channel [string replace $bytes $at $at+2 0.7]
    close $channel
    compare $old [base_file new] * --undigested
} -result [list "$scratch/old.tcl: the sha256 line does not match the body, so the file changed after it was written" {}]

# Inputs that must fail

test compare-missing-1 {a group in one file and not the other fails, either way round} -body {
    set old [base_file old]
    set new [cell_file new [list CLK-D/setup_rising [setup_group $grid $grid]]]
    list [compare $old $new] [compare $new $old]
} -result [list [list "sky130_fd_sc_hd__dfrtp_4: arc CLK-CLK/min_pulse_width when 1 is in $scratch/old.tcl and not in $scratch/new.tcl" {}] \
    [list "sky130_fd_sc_hd__dfrtp_4: arc CLK-CLK/min_pulse_width when 1 is in $scratch/old.tcl and not in $scratch/new.tcl" {}]]

test compare-missing-2 {a group under another when, or a table kind in one file only, fails} -body {
    set old [base_file old]
    set moved [dict replace [lindex [pulse_group $grid] 0] when D]
    set new [cell_file new [list CLK-D/setup_rising [setup_group $grid $grid] CLK-CLK/min_pulse_width [list $moved]]]
    set first [lindex [compare $old $new] 0]
    set cut [dict replace [lindex [pulse_group $grid] 0] tables {fall_constraint {0.204 0.4 0.8}}]
    set new [cell_file new [list CLK-D/setup_rising [setup_group $grid $grid] CLK-CLK/min_pulse_width [list $cut]]]
    list $first [lindex [compare $new $old] 0]
} -result [list "sky130_fd_sc_hd__dfrtp_4: arc CLK-CLK/min_pulse_width when 1 is in $scratch/old.tcl and not in $scratch/new.tcl" \
    "sky130_fd_sc_hd__dfrtp_4: arc CLK-CLK/min_pulse_width when 1 has rise_constraint in $scratch/old.tcl and not in $scratch/new.tcl"]

test compare-missing-3 {a matched group of another timing type or with another axis count fails} -body {
    set old [base_file old]
    set hold [dict replace [lindex [setup_group $grid $grid] 0] timing_type hold_rising]
    set new [cell_file new [list CLK-D/setup_rising [list $hold] CLK-CLK/min_pulse_width [pulse_group $grid]]]
    set first [lindex [compare $old $new] 0]
    set flat [dict remove [lindex [setup_group $grid {0.01}] 0] index_2]
    dict set flat tables [dict map {kind rows} [dict get $flat tables] {concat {*}$rows}]
    set new [cell_file new [list CLK-D/setup_rising [list $flat] CLK-CLK/min_pulse_width [pulse_group $grid]]]
    list $first [lindex [compare $old $new] 0]
} -result [list "sky130_fd_sc_hd__dfrtp_4: arc CLK-D/setup_rising when 1 has timing_type setup_rising in $scratch/old.tcl and hold_rising in $scratch/new.tcl" \
    "sky130_fd_sc_hd__dfrtp_4: arc CLK-D/setup_rising when 1 has 2 index axes in $scratch/old.tcl and 1 in $scratch/new.tcl"]

test compare-garbled-1 {a garbled value in an undigested old file fails and writes no report} -body {
    compare [file join $cases garbled.tcl] [base_file new] * --undigested
} -result [list "[file join $cases garbled.tcl]: sky130_fd_sc_hd__dfrtp_4 pin D arc CLK to D (setup_rising) table rise_constraint: row 2 entry '0.1B' is not a finite number" {}]

test compare-garbled-2 {the garbled file as the new side is refused for its missing sha256 line} -body {
    compare [base_file old] [file join $cases garbled.tcl] * --undigested
} -result [list "[file join $cases garbled.tcl]: the last line is not the sha256 line, so the file is cut or older than the digest" {}]

test compare-file-1 {a missing file fails, either way round} -body {
    set path [file join $scratch none.tcl]
    list [compare [file join $cases old.tcl] $path * --undigested] [compare $path [base_file new]]
} -result [list [list "cannot read $scratch/none.tcl" {}] [list "cannot read $scratch/none.tcl" {}]]

test compare-file-2 {files of two cells, or without a constraint group, fail} -body {
    set old [base_file old]
    set other $base
    dict set other cell sky130_fd_sc_hd__edfxtp_1
    set other_path [file join $scratch other.tcl]
    ::yowl::tables::write $other_path $other compare.test
    set empty [cell_file empty {}]
    list [lindex [compare $old $other_path] 0] [lindex [compare $empty $empty] 0]
} -result [list "$scratch/old.tcl holds sky130_fd_sc_hd__dfrtp_4 and $scratch/other.tcl holds sky130_fd_sc_hd__edfxtp_1" \
    "sky130_fd_sc_hd__dfrtp_4: neither $scratch/empty.tcl nor $scratch/empty.tcl holds a constraint group"]

file delete -force $scratch
cleanupTests
