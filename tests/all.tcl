# Test runner: tclsh tests/all.tcl unit|gates|full, or file FILE to run one file with listed misses on
package require Tcl 8.6

set tests_dir [file dirname [file normalize [info script]]]
set usage "usage: tclsh tests/all.tcl unit|gates|full|file FILE"

# One test file in this process. Listed misses are switched on, and every test
# with the listedMiss constraint, as well as every skip, is announced on a
# marker line for the parent to collect.
proc run_one {path} {
    package require tcltest
    set ::argv0 $path
    set ::argv {}
    ::tcltest::configure -constraints listedMiss

    rename ::tcltest::test ::tcltest::plain_test
    proc ::tcltest::test {name description args} {
        if {[string match -* [lindex $args 0]]} {
            set constraints {}
            foreach {option value} $args {
                if {$option eq "-constraints"} {
                    set constraints $value
                }
            }
        } elseif {[llength $args] == 3} {
            set constraints [lindex $args 0]
        } else {
            set constraints {}
        }

        variable numTests
        set failed $numTests(Failed)
        set skipped $numTests(Skipped)
        set code [catch {uplevel 1 [list ::tcltest::plain_test $name $description {*}$args]} result options]

        if {$numTests(Skipped) > $skipped} {
            puts stdout "@@all.tcl skipped [list $name $constraints]"
        } elseif {[regexp {\mlistedMiss\M} $constraints]} {
            set outcome [expr {$numTests(Failed) > $failed ? "fails" : "passes"}]
            puts stdout "@@all.tcl listed [list $name $outcome]"
        }
        return -options $options $result
    }

    if {[catch {uplevel #0 [list source $path]} message]} {
        puts stderr "$path: $message\n$::errorInfo"
        exit 1
    }
    exit 0
}

# Runs one file in a fresh tclsh and returns a dict of its counts and lists.
proc run_file {path} {
    set name [file tail $path]
    set result [dict create passed 0 failed 0 skipped {} listed {} problems {}]
    set counted 0

    set command [list [info nameofexecutable] [file normalize [info script]] file $path]
    set channel [open |[concat $command [list 2>@1]] r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^@@all\.tcl skipped (.*)$} $line -> entry]} {
            dict lappend result skipped [list $name {*}$entry]
            continue
        }
        if {[regexp {^@@all\.tcl listed (.*)$} $line -> entry]} {
            dict lappend result listed [list $name {*}$entry]
            continue
        }
        puts $line
        if {[regexp {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                $line -> file total passed skipped failed] && $file eq $name} {
            dict set result passed $passed
            dict set result failed $failed
            dict set result summary_skipped $skipped
            set counted 1
        }
    }
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS {dict lappend result problems "exited with status [lindex $status 2]"}
            CHILDKILLED {dict lappend result problems "killed by [lindex $status 2]"}
            default {dict lappend result problems "failed to run: $message"}
        }
    }
    if {!$counted} {
        dict lappend result problems "printed no tcltest summary"
    }

    # listed misses that fail are reported, not counted
    set listed_failures 0
    foreach entry [dict get $result listed] {
        if {[lindex $entry 2] eq "fails"} {
            incr listed_failures
        }
    }
    if {$counted} {
        dict set result failed [expr {[dict get $result failed] - $listed_failures}]
        if {[dict get $result summary_skipped] != [llength [dict get $result skipped]]} {
            dict lappend result problems "skipped [dict get $result summary_skipped] tests but named [llength [dict get $result skipped]]"
        }
    }
    return $result
}

proc report {files} {
    set passed 0
    set failed 0
    set skipped {}
    set listed {}
    set broken {}

    foreach path $files {
        if {![file isfile $path]} {
            lappend broken [list [file tail $path] "missing"]
            incr failed
            continue
        }
        set result [run_file $path]
        incr passed [dict get $result passed]
        incr failed [dict get $result failed]
        lappend skipped {*}[dict get $result skipped]
        lappend listed {*}[dict get $result listed]
        if {[llength [dict get $result problems]] > 0} {
            lappend broken [list [file tail $path] [join [dict get $result problems] {, }]]
            incr failed
        }
    }

    puts ""
    if {[llength $broken] > 0} {
        puts "files that failed:"
        foreach entry $broken {
            puts "    [join $entry {: }]"
        }
    }
    if {[llength $listed] > 0} {
        puts "listed misses:"
        foreach entry $listed {
            lassign $entry file name outcome
            puts "    $file $name $outcome"
        }
    }
    if {[llength $skipped] > 0} {
        puts "skipped, not counted as passed ([llength $skipped]):"
        foreach entry $skipped {
            lassign $entry file name constraints
            puts "    $file $name (constraints: $constraints)"
        }
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0 ? 1 : 0}]
}

set mode [lindex $argv 0]
switch -- $mode {
    unit {
        if {[llength $argv] != 1} {
            puts stderr $usage
            exit 2
        }
        set files {}
        foreach path [lsort [glob -nocomplain -directory $tests_dir *.test]] {
            if {[file tail $path] ni {gates.test full.test}} {
                lappend files $path
            }
        }
        if {[llength $files] == 0} {
            puts "no test files in $tests_dir"
            puts "0 passed, 1 failed"
            exit 1
        }
        exit [report $files]
    }
    gates {
        if {[llength $argv] != 1} {
            puts stderr $usage
            exit 2
        }
        exit [report [list [file join $tests_dir gates.test]]]
    }
    full {
        if {[llength $argv] != 1} {
            puts stderr $usage
            exit 2
        }
        exit [report [list [file join $tests_dir full.test]]]
    }
    file {
        if {[llength $argv] != 2} {
            puts stderr $usage
            exit 2
        }
        run_one [file normalize [lindex $argv 1]]
    }
    default {
        puts stderr $usage
        exit 2
    }
}
