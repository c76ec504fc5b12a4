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

test spice-load-1 {the netlist loading time of a log} -body {
    ::yowl::spice::load_time "Circuit: * x\nNetlist loading time= 4.34284\n[good_log]"
} -result 4.34284

test spice-load-2 {a log without a loading time fails} -body {
    ::yowl::spice::load_time [good_log]
} -returnCodes error -result {no netlist loading time in the log}

test spice-load-3 {a garbled loading time fails} -body {
    ::yowl::spice::load_time "Netlist loading time= 4.3.4\n[good_log]"
} -returnCodes error -result {no netlist loading time in the log}

test spice-log-7 {a value printed twice fails} -body {
    ::yowl::spice::parse_log "[good_log]p0_a = 2e-9\n" {p0_a} {p0 3e-9}
} -returnCodes error -result {measurement p0_a printed twice}

test spice-run-1 {a deck that aborts fails and is not cached} -body {
    set deck [::yowl::util::read_file [file join $cases abort.sp]]
    set job [dict create deck $deck expected {late} sentinels {p0 3e-9} label abort]
    set code [catch {::yowl::spice::run_all [list $job]} message]
    list $code [string match "*Timestep too small*" $message] [file exists [::yowl::spice::cache_path [::yowl::spice::hash $deck]]]
} -result {1 1 0}

# the netlist copy in build/netlists reaches the deck text, and so the cache key
proc edge_job {cell} {
    set setup [::yowl::characterise::setup $cell]
    set arc [dict get $setup description arcs CLK-Q]
    set state [lindex [::yowl::side::states $arc] 0]
    set point {slew 0.1 load 0.01 step 5e-12 settle 1e-9}
    set job [lindex [::yowl::edge::jobs [dict get $setup context] [dict get $setup header] $arc $state [list $point] 50 test] 0]
    return [dict set job key [::yowl::spice::hash [dict get $job deck]]]
}

test spice-hash-1 {one edited length in the netlist copy gives another cache key and a miss} -setup {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
} -body {
    set cell sky130_fd_sc_hd__dfrtp_4
    set before [edge_job $cell]
    set copy [::yowl::util::build_dir netlists $cell.spice]
    set netlist [::yowl::util::read_file $copy]
    set edited [regsub {(\nX26 [^\n]* l=)150000u} $netlist {\1300000u}]
    ::yowl::util::write_file $copy $edited
    set after [edge_job $cell]

    # an entry for the first deck is found for it and not for the edited one
    set values {}
    foreach name [dict get $before expected] {
        dict set values $name 1e-9
    }
    dict set values p0_tend [dict get $before sentinels p0]
    ::yowl::util::write_file [::yowl::spice::cache_path [dict get $before key]] $values
    list [expr {$netlist ne $edited}] \
        [string match "*\nX26 * l=300000u*" [dict get $after deck]] \
        [string match "*\nX26 * l=300000u*" [dict get $before deck]] \
        [expr {[dict get $before key] ne [dict get $after key]}] \
        [expr {[::yowl::spice::cached [dict get $before key] [dict get $before expected] [dict get $before sentinels]] ne ""}] \
        [::yowl::spice::cached [dict get $after key] [dict get $after expected] [dict get $after sentinels]]
} -result {1 1 0 1 1 {}}

# a results file cut short counts as no entry: the deck runs again and the rerun is listed
test spice-cache-1 {a cache entry cut short is run again} -body {
    set deck [::yowl::util::read_file [file join $cases rc_step.sp]]
    set key [::yowl::spice::hash $deck]
    ::yowl::util::write_file [::yowl::spice::cache_path $key] "p0_half 1.693e-09 p0_te"
    set ::yowl::spice::reruns {}
    set job [dict create deck $deck expected {p0_half} sentinels {p0 4e-9} label rc]
    set values [lindex [::yowl::spice::run_all [list $job]] 0]
    list [format %.2f [expr {([dict get $values p0_half] - 1e-9) * 1e9}]] [llength $::yowl::spice::reruns] \
        [dict exists [::yowl::util::read_dict [::yowl::spice::cache_path $key]] p0_tend]
} -result {0.69 1 1}

test spice-cache-2 {a complete entry is taken without a run} -body {
    set deck [::yowl::util::read_file [file join $cases rc_step.sp]]
    set key [::yowl::spice::hash $deck]
    ::yowl::util::write_file [::yowl::spice::cache_path $key] "p0_half 2e-09 p0_tend 4e-09"
    set ::yowl::spice::reruns {}
    set job [dict create deck $deck expected {p0_half} sentinels {p0 4e-9} label rc]
    set values [lindex [::yowl::spice::run_all [list $job]] 0]
    list [dict get $values p0_half] [llength $::yowl::spice::reruns]
} -result {2e-09 0}

test spice-cache-3 {a value that is not a number counts as no entry} -body {
    set key [string repeat 0 64]
    ::yowl::util::write_file [::yowl::spice::cache_path $key] "p0_half nan p0_tend 4e-09"
    set ::yowl::spice::reruns {}
    list [::yowl::spice::cached $key {p0_half} {p0 4e-9}] [llength $::yowl::spice::reruns]
} -result {{} 1}

test spice-cache-4 {an entry cut inside its last value counts as no entry} -body {
    set key [string repeat 1 64]
    ::yowl::util::write_file [::yowl::spice::cache_path $key] "p0_half 1.693646e-09 p0_tend 4.0"
    set ::yowl::spice::reruns {}
    list [::yowl::spice::cached $key {p0_half} {p0 4e-9}] [llength $::yowl::spice::reruns]
} -result {{} 1}

test spice-start-1 {a run that cannot start leaves the working folder as it was} -setup {
    set here [pwd]
    set saved $::env(PATH)
    set ::env(PATH) [file join [::tcltest::temporaryDirectory] no-such-folder]
} -body {
    set deck [::yowl::util::read_file [file join $cases rc_step.sp]]
    set job [dict create deck $deck expected {p0_half} sentinels {p0 4e-9} label rc key [::yowl::spice::hash "$deck*"]]
    list [catch {::yowl::spice::start 0 $job}] [expr {[pwd] eq $here}]
} -cleanup {
    set ::env(PATH) $saved
    cd $here
} -result {1 1}

file delete -force $::yowl::build
cleanupTests
