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

cleanupTests
