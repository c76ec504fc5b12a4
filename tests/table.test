package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require yowl

set root [file dirname [file dirname [file normalize [info script]]]]

# numbers match within 1e-9, words exactly, lists element by element
proc approx {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}]
    }
    if {[catch {llength $expected} count] || [catch {llength $actual} other] || $count != $other} {
        return 0
    }
    if {$count == 1 && [lindex $expected 0] eq $expected} {
        return [expr {$expected eq $actual}]
    }
    foreach left $expected right $actual {
        if {![approx $left $right]} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

proc yowl_error {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [dict get $options -errorcode] $message]
}

proc flat {result} {
    return [list [dict get $result value] [dict get $result flags]]
}

# 3 by 4, unequal spacing on both axes, twelve different values
set grid {
    index_1 {0.1 0.3 0.9}
    index_2 {0.01 0.02 0.05 0.13}
    values {
        {1.0 1.5 2.5 4.0}
        {2.0 2.8 4.4 7.0}
        {5.0 6.2 9.0 13.0}
    }
}

set waves {
    index_1 {0.1 0.3 0.9}
    index_2 {0.01 0.02 0.05 0.13}
    values {
        {{0.010 0.020 0.040} {0.012 0.025 0.050} {0.015 0.031 0.066} {0.020 0.042 0.090}}
        {{0.018 0.033 0.060} {0.021 0.039 0.072} {0.026 0.048 0.091} {0.034 0.063 0.121}}
        {{0.040 0.070 0.120} {0.044 0.078 0.135} {0.051 0.092 0.160} {0.063 0.115 0.204}}
    }
}

# interval
test interval-1 {below, on and between the entries of a 3-entry index} -body {
    lmap x {0.05 0.1 0.2 0.3 0.5 0.9 1.5} {::yowl::table::interval {0.1 0.3 0.9} $x}
} -result {0 0 0 1 1 1 1}

test interval-2 {a 4-entry index around its inner points} -body {
    lmap x {0.019 0.02 0.049 0.05 0.1 0.13 0.2} {::yowl::table::interval {0.01 0.02 0.05 0.13} $x}
} -result {0 1 1 2 2 2 2}

test interval-3 {an index of one entry fails} -body {
    lrange [yowl_error {::yowl::table::interval {0.1} 0.1}] 0 1
} -result {1 YOWL}

# on the grid
test grid-1 {every corner and two inner points} -body {
    lmap point {{0.1 0.01} {0.1 0.13} {0.9 0.01} {0.9 0.13} {0.3 0.02} {0.3 0.05}} {
        flat [::yowl::table::lookup $grid {*}$point]
    }
} -match approx -result {{1.0 {}} {4.0 {}} {5.0 {}} {13.0 {}} {2.8 {}} {4.4 {}}}

# off the grid
test off-grid-1 {first interval of index_1, second of index_2} -body {
    flat [::yowl::table::lookup $grid 0.15 0.035]
} -match approx -result {2.4 {}}

test off-grid-2 {last interval of both axes} -body {
    flat [::yowl::table::lookup $grid 0.75 0.07]
} -match approx -result {8.7625 {}}

# outside the range
test outside-1 {just below index_1} -body {
    flat [::yowl::table::lookup $grid 0.09 0.035]
} -match approx -result {1.92 {{axis index_1 side below distance 0.01}}}

test outside-2 {just above index_1} -body {
    flat [::yowl::table::lookup $grid 0.96 0.035]
} -match approx -result {8.0 {{axis index_1 side above distance 0.06}}}

test outside-3 {just below index_2} -body {
    flat [::yowl::table::lookup $grid 0.15 0.008]
} -match approx -result {1.135 {{axis index_2 side below distance 0.002}}}

test outside-4 {just above index_2} -body {
    flat [::yowl::table::lookup $grid 0.15 0.14]
} -match approx -result {4.971875 {{axis index_2 side above distance 0.01}}}

test outside-5 {above both axes} -body {
    flat [::yowl::table::lookup $grid 1.2 0.15]
} -match approx -result {17.175 {{axis index_1 side above distance 0.3} {axis index_2 side above distance 0.02}}}

test outside-6 {below index_1 and above index_2} -body {
    flat [::yowl::table::lookup $grid 0.05 0.14]
} -match approx -result {3.403125 {{axis index_1 side below distance 0.05} {axis index_2 side above distance 0.01}}}

test outside-7 {on the far corner nothing is flagged, 1e-6 ns past it is} -body {
    list [flat [::yowl::table::lookup $grid 0.9 0.13]] [flat [::yowl::table::lookup $grid 0.900001 0.13]]
} -match approx -result {{13.0 {}} {13.00001 {{axis index_1 side above distance 1e-6}}}}

test outside-8 {on the near corner nothing is flagged, just under it is} -body {
    list [flat [::yowl::table::lookup $grid 0.1 0.01]] [dict get [::yowl::table::lookup $grid 0.1 0.0099] flags]
} -match approx -result {{1.0 {}} {{axis index_2 side below distance 0.0001}}}

# waveform tables
test waveform-1 {on a grid point} -body {
    flat [::yowl::table::lookup_waveform $waves 0.3 0.05]
} -match approx -result {{0.026 0.048 0.091} {}}

test waveform-2 {off the grid in both axes} -body {
    flat [::yowl::table::lookup_waveform $waves 0.15 0.035]
} -match approx -result {{0.016 0.031875 0.063875} {}}

test waveform-3 {last interval of both axes} -body {
    flat [::yowl::table::lookup_waveform $waves 0.75 0.07]
} -match approx -result {{0.0475 0.08625 0.152875} {}}

test waveform-4 {above index_1} -body {
    flat [::yowl::table::lookup_waveform $waves 0.96 0.035]
} -match approx -result {{0.0499 0.08915 0.1541} {{axis index_1 side above distance 0.06}}}

test waveform-5 {a waveform table is refused by the scalar lookup} -body {
    lrange [yowl_error {::yowl::table::lookup $waves 0.2 0.03}] 0 1
} -result {1 YOWL}

test waveform-6 {times of unequal count fail} -body {
    set bad $waves
    dict set bad values [lreplace [dict get $waves values] 1 1 \
        {{0.018 0.033 0.060} {0.021 0.039} {0.026 0.048 0.091} {0.034 0.063 0.121}}]
    yowl_error {::yowl::table::lookup_waveform $bad 0.2 0.03}
} -match glob -result {1 YOWL {values entry (1,1) has 2 times*}}

test waveform-7 {a time that is not a number fails} -body {
    set bad $waves
    dict set bad values [lreplace [dict get $waves values] 2 2 \
        {{0.040 0.070 0.120} {0.044 0.078 0.135} {0.051 x 0.160} {0.063 0.115 0.204}}]
    yowl_error {::yowl::table::lookup_waveform $bad 0.2 0.03}
} -match glob -result {1 YOWL {values entry (2,2) holds 'x'*}}

# garbled tables
test check-1 {the good tables pass} -body {
    list [::yowl::tables::check_table $grid] [::yowl::tables::check_table $waves waveform]
} -result {{} {}}

test check-2 {a repeated index_1 entry fails} -body {
    set bad [dict replace $grid index_1 {0.1 0.3 0.3}]
    yowl_error {::yowl::table::lookup $bad 0.2 0.03}
} -match glob -result {1 YOWL {index_1 does not increase strictly*}}

test check-3 {a decreasing index_2 fails} -body {
    set bad [dict replace $grid index_2 {0.01 0.05 0.02 0.13}]
    yowl_error {::yowl::tables::check_table $bad}
} -match glob -result {1 YOWL {index_2 does not increase strictly*}}

test check-4 {a row one entry short fails} -body {
    set bad [dict replace $grid values {{1.0 1.5 2.5 4.0} {2.0 2.8 4.4} {5.0 6.2 9.0 13.0}}]
    yowl_error {::yowl::table::lookup $bad 0.2 0.03}
} -match glob -result {1 YOWL {values row 1 has 3 entries*}}

test check-5 {a missing row fails} -body {
    set bad [dict replace $grid values {{1.0 1.5 2.5 4.0} {2.0 2.8 4.4 7.0}}]
    yowl_error {::yowl::tables::check_table $bad}
} -match glob -result {1 YOWL {values has 2 rows*}}

test check-6 {an entry that is not a number fails} -body {
    set bad [dict replace $grid values {{1.0 1.5 2.5 4.0} {2.0 2.8 abc 7.0} {5.0 6.2 9.0 13.0}}]
    yowl_error {::yowl::table::lookup $bad 0.2 0.03}
} -match glob -result {1 YOWL {values entry (1,2) 'abc' is not a number}}

test check-7 {NaN and Inf entries fail} -body {
    lmap word {NaN Inf} {
        set bad [dict replace $grid values [list {1.0 1.5 2.5 4.0} {2.0 2.8 4.4 7.0} [list 5.0 $word 9.0 13.0]]]
        lrange [yowl_error {::yowl::tables::check_table $bad}] 0 1
    }
} -result {{1 YOWL} {1 YOWL}}

test check-8 {each missing key fails} -body {
    lmap key {index_1 index_2 values} {
        yowl_error {::yowl::table::lookup [dict remove $grid $key] 0.2 0.03}
    }
} -result {{1 YOWL {table has no index_1}} {1 YOWL {table has no index_2}} {1 YOWL {table has no values}}}

test check-9 {an index of one entry fails} -body {
    yowl_error {::yowl::tables::check_table [dict replace $grid index_1 {0.1} values {{1.0 1.5 2.5 4.0}}]}
} -match glob -result {1 YOWL {index_1 has 1 entries*}}

test check-10 {text that is not a dict fails} -body {
    yowl_error {::yowl::tables::check_table {index_1 {0.1 0.3} index_2}}
} -result {1 YOWL {table is not a dict}}

test check-11 {an index entry that is not a number fails} -body {
    yowl_error {::yowl::tables::check_table [dict replace $grid index_2 {0.01 0.02 load 0.13}]}
} -match glob -result {1 YOWL {index_2 entry 'load' is not a finite number}}

test check-12 {a point that is not a number fails} -body {
    list [lrange [yowl_error {::yowl::table::lookup $grid slow 0.03}] 0 1] \
         [lrange [yowl_error {::yowl::table::lookup $grid 0.2 {}}] 0 1]
} -result {{1 YOWL} {1 YOWL}}

# yowl interp
proc table_file {text} {
    set channel [file tempfile path /tmp/yowl_table_test]
    puts $channel $text
    close $channel
    return $path
}

test main-1 {a scalar lookup in the last interval} -setup {
    set path [table_file $grid]
} -body {
    ::yowl::table::main $path 0.75 0.07
} -cleanup {
    file delete $path
} -output "value 8.7625\n"

test main-2 {a scalar lookup outside both axes prints one line per flag} -setup {
    set path [table_file $grid]
} -body {
    ::yowl::table::main $path 0.05 0.14
} -cleanup {
    file delete $path
} -output "value 3.403125\noutside index_1 below 0.05\noutside index_2 above 0.01\n"

test main-3 {a waveform lookup} -setup {
    set path [table_file $waves]
} -body {
    ::yowl::table::main $path 0.96 0.035
} -cleanup {
    file delete $path
} -output "value 0.0499 0.08915 0.1541\noutside index_1 above 0.06\n"

test main-4 {a missing table file fails} -body {
    lrange [yowl_error {::yowl::table::main /tmp/yowl_no_such_table.tcl 0.2 0.03}] 0 1
} -result {1 YOWL}

test main-5 {a wrong argument count fails} -body {
    yowl_error {::yowl::table::main /tmp/yowl_no_such_table.tcl 0.2}
} -result {1 YOWL {usage: yowl interp TABLEFILE SLEW LOAD}}

test main-6 {bin/yowl interp on a missing file exits 1} -body {
    set code [catch {exec tclsh [file join $root bin yowl] interp /tmp/yowl_no_such_table.tcl 0.2 0.03} message options]
    set status [dict get $options -errorcode]
    list $code [lindex $status 0] [lindex $status 2] $message
} -match glob -result {1 CHILDSTATUS 1 {yowl interp: cannot read*}}

test main-7 {a garbled table file fails} -setup {
    set path [table_file [dict replace $grid index_1 {0.1 0.3 0.3}]]
} -body {
    lrange [yowl_error {::yowl::table::main $path 0.2 0.03}] 0 1
} -cleanup {
    file delete $path
} -result {1 YOWL}

cleanupTests
