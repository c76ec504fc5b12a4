package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

# The gates run in make verify-ci and write their reports; these tests read the verdicts,
# so a report that is missing or lacks its verdict line fails here too.
proc verdict {report pattern} {
    set text [::yowl::util::read_file [::yowl::util::build_dir reports $report]]
    if {![regexp -line $pattern $text -> verdict]} {
        error "$report has no verdict line"
    }
    return $verdict
}

test gate-kit-median {every delay arc class within the kit median bound on its own} -body {
    verdict histogram.txt {^gate verdict: (PASS|FAIL.*)$}
} -result PASS

test gate-unseen {delays, slews and crossings at unseen points within 5 % or 2 ps} -body {
    verdict unseen.txt {^verdict (PASS|FAIL.*)$}
} -result PASS

# The swapped-waveform fault's says text must be absent from the clean run's report
test gate-unseen-prefix {the clean unseen report judges dfrtp_4 CLK to Q and holds no MISS line} -body {
    set text [::yowl::util::read_file [::yowl::util::build_dir reports unseen.txt]]
    list [regexp -all -line {^pass dfrtp_4 CLK-Q when RESET_B (rise|fall)_waveform: } $text] \
        [string first "MISS dfrtp_4 CLK-Q" $text] [regexp -all -line {^MISS } $text]
} -result {2 -1 0}

test gate-finer {setup, hold, recovery and removal within 5 ps of a finer bisection} -body {
    verdict finer.txt {^verdict (PASS|FAIL.*)$}
} -result PASS

test gate-leakage {every leakage state within 5 % or 1 pW of a fresh DC run} -body {
    verdict leakage.txt {^verdict (PASS|FAIL.*)$}
} -result PASS

# The CI library as Yosys takes it: clockgate -liberty must put exactly one dlclkp_2 on the
# gated register of tests/cases (R3); select -assert-count makes Yosys exit non-zero otherwise
test gate-clockgate {Yosys takes dlclkp_2 of the CI library as the clock gate of a gated register} -body {
    set library [::yowl::util::build_dir lib ci yowl_tt_025C_1v80.lib]
    if {![file exists $library]} {
        error "$library is missing"
    }
    set register [file join [file dirname [file normalize [info script]]] cases gated_register.v]
    set log [exec yosys -p "read_liberty -lib $library; read_verilog $register; proc; opt;\
        clockgate -liberty $library; select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_2" 2>@1]
    list [regexp {Selected rising edge ICG \\sky130_fd_sc_hd__dlclkp_2 from Liberty file} $log] [regexp -nocase {warning} $log]
} -result {1 0}

# dfrtp_4 CLK to Q waveforms against a second simulation

# The written crossings of one grid point are held to a deck of our own on the kit's netlist,
# with a PULSE clock and Q written by wrdata. The point is the centre of the kit's 7 by 7
# index, which refinement only adds to, so it stays on the written grid.
package require fileutil

set ecsm_cell sky130_fd_sc_hd__dfrtp_4
set ecsm_point {slew 0.122474 load 0.0166006}
set ecsm_levels {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}
set ecsm_thresholds {0.2 0.5 0.8}
set ecsm_bound 0.5e-3
set ecsm_apart 5e-3
set ecsm_template [file join [file dirname [file normalize [info script]]] cases dfrtp_4_pulse.sp]

proc ecsm_attribute {group name} {
    foreach attribute [dict get $group attributes] {
        if {[lindex $attribute 0] eq $name} {
            return [lindex $attribute 1]
        }
    }
    return ""
}

proc ecsm_groups {group name {argument ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child name] eq $name && ($argument eq "" || [dict get $child arguments] eq $argument)} {
            lappend found $child
        }
    }
    return $found
}

proc ecsm_position {index value label} {
    set position 0
    foreach entry $index {
        if {![::yowl::util::finite $entry]} {
            error "$label holds '$entry', not a number"
        }
        if {abs($entry - $value) <= 1e-6 * abs($value)} {
            return $position
        }
        incr position
    }
    error "$label ($index) does not hold $value"
}

# Crossing times (ns) at LEVELS of the point's Q rise and fall in the written Liberty file,
# as {rise LIST fall LIST}
proc ecsm_written {path cell point levels} {
    if {![file isfile $path]} {
        error "$path is missing, so there are no written waveforms to judge"
    }
    foreach command {ecsm_voltages ecsm_table} {
        if {[info commands ::yowl::reader::$command] eq ""} {
            error "the Liberty reader has no $command, so the waveforms of $path cannot be read"
        }
    }
    set library [::yowl::reader::read_library $path]
    set voltages [::yowl::reader::ecsm_voltages $library $path]
    set positions {}
    foreach level $levels {
        set position [lsearch -real $voltages $level]
        if {$position < 0} {
            error "$path: the normalized voltages ($voltages) hold no $level"
        }
        lappend positions $position
    }

    set label "$cell CLK to Q when RESET_B"
    set timings {}
    foreach cell_group [ecsm_groups $library cell $cell] {
        foreach pin [ecsm_groups $cell_group pin Q] {
            foreach timing [ecsm_groups $pin timing] {
                if {[ecsm_attribute $timing related_pin] eq "CLK" && [ecsm_attribute $timing timing_type] eq "rising_edge"
                        && [ecsm_attribute $timing when] eq "RESET_B"} {
                    lappend timings $timing
                }
            }
        }
    }
    if {[llength $timings] != 1} {
        error "$path: [llength $timings] timing groups for $label, not one"
    }

    set written {}
    foreach direction {rise fall} {
        set table ${direction}_transition
        set groups [ecsm_groups [lindex $timings 0] $table]
        if {[llength $groups] != 1} {
            error "$path: $label has [llength $groups] $table groups, not one"
        }
        set waveforms [::yowl::reader::ecsm_table [lindex $groups 0] $voltages $path]
        set row [ecsm_position [dict get $waveforms index_1] [dict get $point slew] "$path: $label $table index_1"]
        set column [ecsm_position [dict get $waveforms index_2] [dict get $point load] "$path: $label $table index_2"]
        set times [lindex [dict get $waveforms values] $row $column]
        if {[llength $times] != [llength $voltages]} {
            error "$path: $label $table waveform ($row, $column) holds [llength $times] times for [llength $voltages] voltages"
        }
        dict set written $direction [lmap position $positions {lindex $times $position}]
    }
    return $written
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dict keyed by time
# and NAMES
proc ecsm_samples {path names} {
    set lines [split [string trimright [::yowl::util::read_file $path] \n] \n]
    set keys [list time {*}$names]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $header] ne [string tolower $keys]} {
        error "$path line 1: header '$header', expected '$keys'"
    }

    set columns {}
    set previous -1
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $keys]} {
            error "$path line $number: cannot parse '$line'"
        }
        foreach word $words {
            if {![::yowl::util::finite $word]} {
                error "$path line $number: cannot parse '$line'"
            }
        }
        if {[lindex $words 0] < $previous} {
            error "$path line $number: time [lindex $words 0] goes back from $previous"
        }
        set previous [lindex $words 0]
        foreach key $keys word $words {
            dict lappend columns $key $word
        }
    }
    if {$number < 3} {
        error "$path holds fewer than two samples"
    }
    return $columns
}

# First crossing of LEVEL in DIRECTION after FROM and not past TO, interpolated linearly between
# the two samples on either side
proc ecsm_crossing {label times values level direction from to} {
    if {$direction ni {rise fall}} {
        error "direction '$direction' is not rise or fall"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time > $from && (($direction eq "rise" && $previous < $level && $value >= $level)
                || ($direction eq "fall" && $previous > $level && $value <= $level))} {
            set crossing [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
            if {$crossing > $to} {
                break
            }
            if {$crossing > $from} {
                return $crossing
            }
        }
        set previous_time $time
        set previous $value
    }
    error "$label has no $direction crossing of $level V after $from s up to $to s"
}

# One ngspice run of the template at POINT. The result holds the Q rise and fall crossing times
# at LEVELS in ns from their clock's 50 % crossing, the run's seconds and its time points.
proc ecsm_second {template point levels} {
    ::yowl::spice::version
    set header [::yowl::kit::load_header]
    set vdd [dict get $header nom_voltage]
    lassign [::yowl::verify::kit_netlist] models netlist
    set ramp [::yowl::edge::ramp [expr {[dict get $point slew] * 1e-9}] $header]

    set folder [::fileutil::maketempdir -prefix yowl_ecsm_]
    try {
        set deck [file join $folder [file tail $template]]
        set output [file join $folder clk_q.txt]
        set mapping [dict create MODELS [dict get $models file] SECTION [dict get $models section] \
            NETLIST $netlist VDD $vdd RAMP [::yowl::deck::spice_value $ramp] \
            LOAD [::yowl::deck::spice_value [expr {[dict get $point load] * 1e-12}]] OUTPUT $output]
        ::yowl::util::write_file $deck [::yowl::deck::render [::yowl::util::read_file $template] $mapping]

        set started [clock milliseconds]
        if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} log]} {
            set line [::yowl::spice::first_error $log]
            if {$line eq ""} {
                set line [lindex [split [string trim $log] \n] end]
            }
            error "ngspice failed on $template: $line"
        }
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set problem [::yowl::spice::first_error $log]
        if {$problem ne ""} {
            error "ngspice logged '$problem' on $template"
        }
        set rows [::yowl::spice::data_rows $log]
        set samples [ecsm_samples $output {v(CLK) v(Q)}]
    } finally {
        file delete -force $folder
    }

    set times [dict get $samples time]
    if {[llength $times] != $rows} {
        error "wrdata wrote [llength $times] of the $rows time points of $template"
    }
    set end [lindex $times end]

    # clock edges: the first writes Q low, the second raises it and the third lowers it
    set edges {}
    set from -1
    while {![catch {ecsm_crossing CLK $times [dict get $samples v(CLK)] [expr {0.5 * $vdd}] rise $from $end} edge]} {
        lappend edges $edge
        set from $edge
    }
    if {[llength $edges] != 3} {
        error "CLK of $template rises [llength $edges] times, not 3"
    }

    set result [dict create seconds $seconds rows $rows]
    foreach direction {rise fall} edge [lrange $edges 1 2] to [list [lindex $edges 2] $end] {
        set crossings {}
        foreach level $levels {
            set time [ecsm_crossing Q $times [dict get $samples v(Q)] [expr {$level * $vdd}] $direction $edge $to]
            lappend crossings [expr {($time - $edge) * 1e9}]
        }
        dict set result $direction $crossings
    }
    return $result
}

# the second run, shared by the tests that need it
proc ecsm_fresh {} {
    if {![info exists ::ecsm_fresh]} {
        set ::ecsm_fresh [ecsm_second $::ecsm_template $::ecsm_point $::ecsm_levels]
    }
    return $::ecsm_fresh
}

# every crossing of WRITTEN further than BOUND ns from FRESH, each as a line
proc ecsm_misses {written fresh levels bound} {
    set misses {}
    foreach direction {rise fall} {
        foreach times [list [dict get $written $direction] [dict get $fresh $direction]] {
            if {[llength $times] != [llength $levels]} {
                error "$direction holds [llength $times] crossing times for the levels $levels"
            }
        }
        foreach level $levels old [dict get $written $direction] new [dict get $fresh $direction] {
            if {![::yowl::util::finite $old] || ![::yowl::util::finite $new]} {
                error "$direction $level: crossing times '$old' and '$new' are not both numbers"
            }
            if {abs($old - $new) > $bound} {
                lappend misses [format "%s %s: written %.5f ns, second run %.5f ns, %+.3f ps" \
                    $direction $level $old $new [expr {1e3 * ($old - $new)}]]
            }
        }
    }
    return $misses
}

# whether the rise and fall 0.5 crossings of CROSSINGS lie more than APART ns from each other
proc ecsm_apart {crossings levels apart} {
    set position [lsearch -real $levels 0.5]
    if {$position < 0} {
        error "the levels $levels hold no 0.5"
    }
    set rise [lindex [dict get $crossings rise] $position]
    set fall [lindex [dict get $crossings fall] $position]
    return [expr {abs($rise - $fall) > $apart}]
}

proc ecsm_report {point written fresh levels} {
    set parts {}
    foreach direction {rise fall} {
        foreach level $levels old [dict get $written $direction] new [dict get $fresh $direction] {
            lappend parts [format "%s %s %+.3f ps" $direction $level [expr {1e3 * ($old - $new)}]]
        }
    }
    return [format "dfrtp_4 CLK to Q at slew %s ns, load %s pF, written less second run: %s; ngspice %.1f s, %d time points" \
        [dict get $point slew] [dict get $point load] [join $parts {, }] \
        [dict get $fresh seconds] [dict get $fresh rows]]
}

test ecsm-second-1 {written dfrtp_4 CLK to Q crossings at all eleven voltages within 0.5 ps of a PULSE-clocked run} -body {
    set written [ecsm_written [::yowl::util::build_dir lib cells $ecsm_cell.lib] $ecsm_cell $ecsm_point $ecsm_levels]
    set fresh [ecsm_fresh]
    puts [ecsm_report $ecsm_point $written $fresh $ecsm_levels]
    ecsm_misses $written $fresh $ecsm_levels $ecsm_bound
} -result {}

# A swapped edge shows only if rise and fall lie far apart, so the written and fresh edges must,
# and the written crossings with rise and fall swapped must miss at every level.
test ecsm-second-2 {rise and fall 0.5 crossings more than 5 ps apart, and a swapped edge misses at 0.2, 0.5 and 0.8} -body {
    set written [ecsm_written [::yowl::util::build_dir lib cells $ecsm_cell.lib] $ecsm_cell $ecsm_point $ecsm_thresholds]
    set fresh {}
    foreach direction {rise fall} {
        dict set fresh $direction [lmap level $ecsm_thresholds {
            lindex [dict get [ecsm_fresh] $direction] [lsearch -real $ecsm_levels $level]
        }]
    }
    set swapped [dict create rise [dict get $written fall] fall [dict get $written rise]]
    list [ecsm_apart $written $ecsm_thresholds $ecsm_apart] [ecsm_apart $fresh $ecsm_thresholds $ecsm_apart] \
        [llength [ecsm_misses $swapped $fresh $ecsm_thresholds $ecsm_bound]]
} -result {1 1 6}

test ecsm-second-3 {a missing Liberty file fails with its name} -body {
    ecsm_written [file join [::fileutil::tempdir] yowl_missing_[pid].lib] $ecsm_cell $ecsm_point $ecsm_levels
} -returnCodes error -match glob -result {*yowl_missing_*.lib is missing, so there are no written waveforms to judge}

# short cases of the check itself

test ecsm-bound-1 {a crossing just past 0.5 ps misses, on either side, and one just inside passes} -body {
    set fresh {rise {0.3 0.4 0.5} fall {0.6 0.5 0.4}}
    set written {rise {0.30051 0.39949 0.5} fall {0.59951 0.50049 0.4}}
    ecsm_misses $written $fresh $ecsm_thresholds $ecsm_bound
} -result {{rise 0.2: written 0.30051 ns, second run 0.30000 ns, +0.510 ps} {rise 0.5: written 0.39949 ns, second run 0.40000 ns, -0.510 ps}}

test ecsm-bound-2 {crossing lists of the wrong length or with a word fail} -body {
    list [catch {ecsm_misses {rise {0.3 0.4} fall {0.6 0.5 0.4}} {rise {0.3 0.4 0.5} fall {0.6 0.5 0.4}} $ecsm_thresholds $ecsm_bound} one] $one \
        [catch {ecsm_misses {rise {0.3 x 0.5} fall {0.6 0.5 0.4}} {rise {0.3 0.4 0.5} fall {0.6 0.5 0.4}} $ecsm_thresholds $ecsm_bound} two] $two
} -result {1 {rise holds 2 crossing times for the levels 0.2 0.5 0.8} 1 {rise 0.5: crossing times 'x' and '0.4' are not both numbers}}

test ecsm-apart-1 {rise and fall 5.1 ps apart pass and 4.9 ps apart fail, in both orders} -body {
    lmap {rise fall} {0.3 0.3051 0.3051 0.3 0.3 0.3049 0.3049 0.3} {
        ecsm_apart [dict create rise [list 0 $rise 0] fall [list 0 $fall 0]] $ecsm_thresholds $ecsm_apart
    }
} -result {1 1 0 0}

test ecsm-crossing-1 {linear interpolation of a rise and a fall between samples, after FROM} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 0 1}
    list [ecsm_crossing Q $times $values 0.25 rise 0 5] [ecsm_crossing Q $times $values 0.25 fall 0 5] \
        [ecsm_crossing Q $times $values 0.25 rise 1.5 5]
} -result {1.25 3.75 4.25}

test ecsm-crossing-2 {no crossing up to TO fails with the signal's name} -body {
    ecsm_crossing Q {0 1 2 3} {0 0 1 1} 0.5 rise 0 1.2
} -returnCodes error -result {Q has no rise crossing of 0.5 V after 0 s up to 1.2 s}

test ecsm-samples-1 {a wrdata file with a garbled line or another header fails with its name and line} -setup {
    set folder [::fileutil::maketempdir -prefix yowl_ecsm_]
    ::yowl::util::write_file [file join $folder garbled.txt] " time v(CLK) v(Q)\n 0 0 0\n 1e-12 0.1 0.0\n 2e-12 0.2\n"
    ::yowl::util::write_file [file join $folder header.txt] " time v(Q) v(CLK)\n 0 0 0\n 1e-12 0.1 0.0\n"
    ::yowl::util::write_file [file join $folder whole.txt] " time v(CLK) v(Q)\n 0 0 0\n 1e-12 0.1 0.05\n"
} -body {
    list [catch {ecsm_samples [file join $folder garbled.txt] {v(CLK) v(Q)}} one] [string map [list $folder FOLDER] $one] \
        [catch {ecsm_samples [file join $folder header.txt] {v(CLK) v(Q)}} two] [string map [list $folder FOLDER] $two] \
        [ecsm_samples [file join $folder whole.txt] {v(CLK) v(Q)}]
} -cleanup {
    file delete -force $folder
} -result {1 {FOLDER/garbled.txt line 4: cannot parse ' 2e-12 0.2'} 1 {FOLDER/header.txt line 1: header 'time v(Q) v(CLK)', expected 'time v(CLK) v(Q)'} {time {0 1e-12} v(CLK) {0 0.1} v(Q) {0 0.05}}}

cleanupTests
