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

test spice-run-2 {a nonzero exit is reported ahead of the log and quotes its first error line} -body {
    set deck [::yowl::util::read_file [file join $cases abort.sp]]
    set job [dict create deck $deck expected {late} sentinels {p0 3e-9} label abort]
    catch {::yowl::spice::run_all [list $job]} message
    string map [list [::yowl::spice::hash $deck] KEY] [lindex [split $message \n] 1]
} -match glob -result {abort (deck KEY): ngspice exited with status 1 after logging "doAnalyses: TRAN:  Timestep too small;*"}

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

test spice-log-8 {a missing include or library file fails} -body {
    ::yowl::spice::parse_log "/no/such/models.lib: No such file or directory\n[good_log]" {p0_a} {p0 3e-9}
} -returnCodes error -result {ngspice: /no/such/models.lib: No such file or directory}

# the RC step with a tag after its title, so each test has its own cache key
proc rc_deck {tag {resistor 1k}} {
    set deck [::yowl::util::read_file [file join $::cases rc_step.sp]]
    set deck [regsub {\n} $deck "\n* $tag\n"]
    return [string map [list "R1 a b 1k" "R1 a b $resistor"] $deck]
}

proc rc_job {deck {label rc}} {
    return [dict create deck $deck expected {p0_half} sentinels {p0 4e-9} label $label]
}

proc delay {values} {
    return [format %.2f [expr {([dict get $values p0_half] - 1e-9) * 1e9}]]
}

proc rerun_once {deck} {
    set ::yowl::spice::reruns {}
    set before $::yowl::spice::processes
    set values [lindex [::yowl::spice::run_all [list [rc_job $deck]]] 0]
    set key [::yowl::spice::hash $deck]
    return [list [delay $values] [string map [list $key KEY] $::yowl::spice::reruns] [expr {$::yowl::spice::processes - $before}] \
        [::yowl::spice::whole_cost [::yowl::util::read_file [::yowl::spice::cost_path $key]]] \
        [dict get [lindex $::yowl::spice::costs 0] cached]]
}

test spice-cost-1 {a cost file cut inside its seconds runs again} -body {
    set deck [rc_deck cost-cut]
    set key [::yowl::spice::hash $deck]
    ::yowl::spice::run_all [list [rc_job $deck]]
    ::yowl::util::write_file [::yowl::spice::cost_path $key] "rows 42 seco"
    rerun_once $deck
} -match glob -errorOutput "cache entry * has incomplete cost and runs again\n" -result {0.69 {{KEY (incomplete cost)}} 1 1 0}

test spice-cost-2 {an empty cost file runs again} -body {
    set deck [rc_deck cost-empty]
    set key [::yowl::spice::hash $deck]
    ::yowl::spice::run_all [list [rc_job $deck]]
    ::yowl::util::write_file [::yowl::spice::cost_path $key] ""
    rerun_once $deck
} -match glob -errorOutput "cache entry * has incomplete cost and runs again\n" -result {0.69 {{KEY (incomplete cost)}} 1 1 0}

test spice-cost-3 {a results file cut beside a whole cost file runs again} -body {
    set deck [rc_deck results-cut]
    set key [::yowl::spice::hash $deck]
    ::yowl::spice::run_all [list [rc_job $deck]]
    ::yowl::util::write_file [::yowl::spice::cache_path $key] "p0_half 1.693e-09 p0_te"
    rerun_once $deck
} -match glob -errorOutput "cache entry * has incomplete results and runs again\n" -result {0.69 {{KEY (incomplete results)}} 1 1 0}

test spice-cost-4 {a whole cost file and one just past each limit} -body {
    lmap cost {
        {rows 0 seconds 0}
        {rows 42 seconds 1.5}
        {rows -1 seconds 1.5}
        {rows 4.5 seconds 1.5}
        {rows 0x10 seconds 1.5}
        {rows 42 seconds -0.001}
        {rows 42 seconds nan}
        {rows 42 seconds inf}
        {rows 42 seconds 1.5e}
        {rows 42}
        {rows 42 seconds}
        {rows 42 seconds 1.5 cached 1}
        {rows 42 rows 42 seconds 1.5}
        {rows 42 time 1.5}
        "rows 42 seconds \{1.5"
    } {
        ::yowl::spice::whole_cost $cost
    }
} -result {1 1 0 0 0 0 0 0 0 0 0 0 0 0 0}

# A stand-in for ngspice first on PATH. Each run prints a log that reads whole, so only the
# way the process ends can fail it.
set fake_bin [file join [::tcltest::temporaryDirectory] fake-ngspice-[pid]]
file mkdir $fake_bin
file copy -force [file join $cases fake_ngspice.sh] [file join $fake_bin ngspice]
file attributes [file join $fake_bin ngspice] -permissions 0755

proc fake_first {} {
    set ::saved_path $::env(PATH)
    set ::saved_version $::yowl::spice::version
    set ::yowl::spice::version ""
    set ::env(PATH) $::fake_bin:$::env(PATH)
    set ::env(YOWL_FAKE_VERSION) "** ngspice-45 : Circuit level simulation program"
}

proc fake_gone {} {
    set ::env(PATH) $::saved_path
    set ::yowl::spice::version $::saved_version
    unset -nocomplain ::env(YOWL_FAKE_END) ::env(YOWL_FAKE_VERSION)
}

test spice-kill-1 {a killed run is reported with its signal, label and deck, and is not cached} -setup {
    fake_first
} -body {
    set deck [rc_deck killed]
    set key [::yowl::spice::hash $deck]
    lmap end {KILL TERM SEGV status3 status1} {
        set ::env(YOWL_FAKE_END) $end
        set code [catch {::yowl::spice::run_all [list [rc_job $deck rc_$end]]} message options]
        list $code [dict get $options -errorcode] [string map [list $key KEY] [lindex [split $message \n] 1]] \
            [file exists [::yowl::spice::cache_path $key]]
    }
} -cleanup {
    fake_gone
} -result {{1 YOWL {rc_KILL (deck KEY): ngspice was killed by SIGKILL} 0} {1 YOWL {rc_TERM (deck KEY): ngspice was killed by SIGTERM} 0} {1 YOWL {rc_SEGV (deck KEY): ngspice was killed by SIGSEGV} 0} {1 YOWL {rc_status3 (deck KEY): ngspice exited with status 3} 0} {1 YOWL {rc_status1 (deck KEY): ngspice exited with status 1} 0}}

proc run_folders {} {
    return [llength [glob -nocomplain -types d -directory [::yowl::util::build_dir runs] *]]
}

test spice-batch-1 {six identical decks in one batch run once in one folder} -body {
    set deck [rc_deck batch-six]
    set jobs [lmap number {1 2 3 4 5 6} {rc_job $deck rc$number}]
    set processes $::yowl::spice::processes
    set folders [run_folders]
    set results [::yowl::spice::run_all $jobs]
    list [lmap values $results {delay $values}] [expr {$::yowl::spice::processes - $processes}] \
        [expr {[run_folders] - $folders}] [lmap cost $::yowl::spice::costs {dict get $cost cached}] \
        [llength [lsort -unique [lmap cost $::yowl::spice::costs {dict get $cost rows}]]]
} -result {{0.69 0.69 0.69 0.69 0.69 0.69} 1 1 {0 1 1 1 1 1} 1}

test spice-batch-2 {a deck repeated around another keeps job order, run and then cached} -body {
    set one [rc_deck batch-order]
    set two [rc_deck batch-order 2k]
    set outcome {}
    foreach order [list [list $one $two $one] [list $two $one $two]] {
        set processes $::yowl::spice::processes
        set results [::yowl::spice::run_all [lmap deck $order {rc_job $deck}]]
        lappend outcome [lmap values $results {delay $values}] [expr {$::yowl::spice::processes - $processes}] \
            [lmap cost $::yowl::spice::costs {dict get $cost cached}]
    }
    set outcome
} -result {{0.69 1.39 0.69} 2 {0 0 1} {1.39 0.69 1.39} 0 {1 1 1}}

test spice-batch-3 {an entry cut short that two jobs share runs once and is listed once} -body {
    set deck [rc_deck batch-cut]
    set key [::yowl::spice::hash $deck]
    ::yowl::util::write_file [::yowl::spice::cache_path $key] "p0_half 1.693e-09 p0_te"
    set ::yowl::spice::reruns {}
    set processes $::yowl::spice::processes
    set results [::yowl::spice::run_all [list [rc_job $deck rc1] [rc_job $deck rc2]]]
    list [lmap values $results {delay $values}] [llength $::yowl::spice::reruns] \
        [expr {$::yowl::spice::processes - $processes}]
} -match glob -errorOutput "cache entry * has incomplete results and runs again\n" -result {{0.69 0.69} 1 1}

test spice-batch-4 {a job whose identical deck was run without one of its measurements fails} -body {
    set deck [rc_deck batch-lacking]
    set job [rc_job $deck rc2]
    dict set job expected {p0_half p0_other}
    set code [catch {::yowl::spice::run_all [list [rc_job $deck rc1] $job]} message options]
    list $code [dict get $options -errorcode] [string map [list [::yowl::spice::hash $deck] KEY] $message]
} -result {1 YOWL {rc2 (deck KEY): the results of its identical deck lack its measurements}}

test spice-version-1 {the ngspice on this machine reads as version 45} -setup {
    set saved_version $::yowl::spice::version
    set ::yowl::spice::version ""
} -body {
    ::yowl::spice::version
} -cleanup {
    set ::yowl::spice::version $saved_version
} -result ngspice-45

test spice-version-2 {an ngspice other than 45 is refused, and a garbled or missing version too} -setup {
    fake_first
} -body {
    lmap text [list \
        "** ngspice-45 : Circuit level simulation program" \
        "** ngspice-44 : Circuit level simulation program" \
        "** ngspice-46 : Circuit level simulation program" \
        "** ngspice-45.2 : Circuit level simulation program" \
        "** ngspice-45.x : Circuit level simulation program" \
        "** ngspice-455 : Circuit level simulation program" \
        "** ngspice-4x : Circuit level simulation program" \
        "** ngspice- : Circuit level simulation program" \
        "** ngspice-45 : Circuit level simulation program\n** ngspice-44 : Circuit level simulation program" \
        "ngspice-45" \
        ""] {
        set ::yowl::spice::version ""
        set ::env(YOWL_FAKE_VERSION) "******\n$text\n******"
        set code [catch {::yowl::spice::version} message]
        list $code [expr {$code ? $::errorCode : ""}] [lindex [split $message :] 0]
    }
} -cleanup {
    fake_gone
} -result {{0 {} ngspice-45} {1 YOWL {ngspice on PATH is ngspice-44, and YOWL needs ngspice 45}} {1 YOWL {ngspice on PATH is ngspice-46, and YOWL needs ngspice 45}} {0 {} ngspice-45.2} {1 YOWL {cannot read the ngspice version from ngspice -v}} {1 YOWL {ngspice on PATH is ngspice-455, and YOWL needs ngspice 45}} {1 YOWL {cannot read the ngspice version from ngspice -v}} {1 YOWL {cannot read the ngspice version from ngspice -v}} {1 YOWL {cannot read the ngspice version from ngspice -v}} {1 YOWL {cannot read the ngspice version from ngspice -v}} {1 YOWL {cannot read the ngspice version from ngspice -v}}}

test spice-version-3 {a batch refuses an ngspice 44 before it starts a process} -setup {
    fake_first
    set ::env(YOWL_FAKE_VERSION) "** ngspice-44 : Circuit level simulation program"
} -body {
    set deck [rc_deck version-44]
    set processes $::yowl::spice::processes
    set code [catch {::yowl::spice::run_all [list [rc_job $deck]]} message]
    list $code $::errorCode $message [expr {$::yowl::spice::processes - $processes}] \
        [file exists [::yowl::util::build_dir runs [::yowl::spice::hash $deck]]]
} -cleanup {
    fake_gone
} -result {1 YOWL {ngspice on PATH is ngspice-44, and YOWL needs ngspice 45} 0 0}

file delete -force $fake_bin
file delete -force $::yowl::build
cleanupTests
