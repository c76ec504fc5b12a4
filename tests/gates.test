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

test gate-finer {setup, hold, recovery and removal within 5 ps of a finer bisection} -body {
    verdict finer.txt {^verdict (PASS|FAIL.*)$}
} -result PASS

test gate-leakage {every leakage state within 5 % or 1 pW of a fresh DC run} -body {
    verdict leakage.txt {^verdict (PASS|FAIL.*)$}
} -result PASS

cleanupTests
