package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set cases [file join [file dirname [file normalize [info script]]] cases]
set ::yowl::build [file join [::tcltest::temporaryDirectory] build-spice-[pid]]

proc good_log {} {
    return "Circuit: * test\np0_a               =  1.500000e-09\np0_tend = 3.000000e-09\nyowl_done p0\n"
}

test spice-log-1 {a clean log gives every value} -body {
    dict get [::yowl::spice::parse_log [good_log] {p0_a} {p0 3e-9}] p0_a
} -result 1.500000e-09

test spice-log-2 {a log with one value missing fails} -body {
    ::yowl::spice::parse_log [good_log] {p0_a p0_b} {p0 3e-9}
} -returnCodes error -result {measurement p0_b missing}

test spice-log-3 {a missing sentinel fails} -body {
    ::yowl::spice::parse_log [string map {"yowl_done p0" ""} [good_log]] {p0_a} {p0 3e-9}
} -returnCodes error -result {sentinel of p0 missing}

test spice-log-4 {a transient that stopped early fails} -body {
    ::yowl::spice::parse_log [good_log] {p0_a} {p0 4e-9}
} -returnCodes error -match glob -result {p0 stopped at 3.000000e-09*}

test spice-log-4b {an end time just inside and just past 0.1 % of the stop time} -body {
    list [catch {::yowl::spice::parse_log [good_log] {p0_a} {p0 3.0029e-9}}] \
        [catch {::yowl::spice::parse_log [good_log] {p0_a} {p0 3.0031e-9}}]
} -result {0 1}

test spice-log-5 {an abort line fails} -body {
    ::yowl::spice::parse_log "tran simulation(s) aborted\n[good_log]" {p0_a} {p0 3e-9}
} -returnCodes error -match glob -result {ngspice: tran simulation(s) aborted}

test spice-log-6 {a failed measure fails} -body {
    ::yowl::spice::parse_log "Error: measure  p0_a  when(WHEN) : out of interval\n[good_log]" {p0_a} {p0 3e-9}
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test spice-log-7 {a value printed twice fails} -body {
    ::yowl::spice::parse_log "[good_log]p0_a = 2e-9\n" {p0_a} {p0 3e-9}
} -returnCodes error -result {measurement p0_a printed twice}

test spice-run-1 {a deck that aborts fails and is not cached} -body {
    set deck [::yowl::util::read_file [file join $cases abort.sp]]
    set job [dict create deck $deck expected {late} sentinels {p0 3e-9} label abort]
    set code [catch {::yowl::spice::run_all [list $job]} message]
    list $code [string match "*Timestep too small*" $message] [file exists [::yowl::spice::cache_path [::yowl::spice::hash $deck]]]
} -result {1 1 0}

test spice-hash-1 {one edited length in the netlist copy changes the deck hash} -body {
    set netlist [::yowl::kit::subckt [dict get [::yowl::kit::paths] spice] sky130_fd_sc_hd__dfrtp_4]
    set edited [regsub {(X26 [^\n]* l=)150000u} $netlist {\1300000u}]
    set header [::yowl::kit::read_header [dict get [::yowl::kit::paths] liberty]]
    set models {file m.lib section tt digest {}}
    set ports [::yowl::kit::subckt_pins $netlist]
    set mapping [dict create ARC CLK-Q VARIANT all PARAMS {} SOURCES {} LOADS {} POINTS {}]
    set decks {}
    foreach text [list $netlist $edited] {
        set context [::yowl::deck::context sky130_fd_sc_hd__dfrtp_4 $header $models $text $ports]
        lappend decks [::yowl::deck::render [::yowl::deck::template edge] [dict merge [dict remove $context vdd supply_ports] $mapping]]
    }
    list [expr {$netlist ne $edited}] [expr {[::yowl::spice::hash [lindex $decks 0]] ne [::yowl::spice::hash [lindex $decks 1]]}]
} -result {1 1}

file delete -force $::yowl::build
cleanupTests
