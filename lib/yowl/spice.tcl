namespace eval ::yowl::spice {
    variable version ""
    variable workers 0
    variable running {}
    variable finished {}
    variable seconds 0.0
    variable processes 0

    # netlist and model loading time that each process reports, summed
    variable load_seconds 0.0

    # cache entries that did not hold every value and ran again
    variable reruns {}

    # cost of every job of the last run_all, in job order: {rows N seconds S cached 0|1}
    variable costs {}
}

# The version is read once and goes into every deck title. ngspice -v must print exactly one
# header line, and that line must name version 45.
proc ::yowl::spice::version {} {
    variable version
    if {$version eq ""} {
        if {[auto_execok ngspice] eq ""} {
            ::yowl::util::fail "ngspice is not on PATH"
        }
        if {[catch {exec ngspice -v 2>@1} text]} {
            ::yowl::util::fail "ngspice -v failed: $text"
        }
        set found [parse_version $text]
        if {![regexp {^ngspice-45(?:\.\d+)*\+?$} $found]} {
            ::yowl::util::fail "ngspice on PATH is $found, and YOWL needs ngspice 45"
        }
        set version $found
    }
    return $version
}

proc ::yowl::spice::parse_version {text} {
    set headers [regexp -all -inline -line {^\*\* ngspice-(\S+) : Circuit level simulation program\s*$} $text]
    if {[llength $headers] != 2 || ![regexp {^\d+(?:\.\d+)*\+?$} [lindex $headers 1]]} {
        ::yowl::util::fail "cannot read the ngspice version from ngspice -v: [string trim $text]"
    }
    return ngspice-[lindex $headers 1]
}

# nproc counts OMP_NUM_THREADS, which the runs set to 1, so it is read without it
proc ::yowl::spice::workers {} {
    variable workers
    if {$workers == 0} {
        if {[info exists ::env(YOWL_JOBS)] && [string is integer -strict $::env(YOWL_JOBS)] && $::env(YOWL_JOBS) > 0} {
            set workers $::env(YOWL_JOBS)
        } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count]} {
            ::yowl::util::fail "cannot count the cores with nproc"
        } else {
            set workers $count
        }
    }
    return $workers
}

proc ::yowl::spice::hash {text} {
    return [::sha2::sha256 -hex -- $text]
}

# log checks
# ngspice can abort one transient inside a control loop, print zeros and still exit 0,
# so the log decides, not the exit status
proc ::yowl::spice::parse_log {log expected sentinels {probes {}}} {
    set values {}
    set done {}
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    foreach line [split $log \n] {
        if {[error_line $line]} {
            return -code error -errorcode {YOWL} "ngspice: [string trim $line]"
        }
        if {[regexp {^yowl_done (\S+)\s*$} $line -> point]} {
            lappend done $point
            continue
        }
        if {[regexp "^(\[a-z0-9_\]+)\\s*=\\s*($number)(?:\\s|\$)" [string trim $line] -> name value]} {
            # measures named yowl_ are a loop's scratch values, printed again on every pass
            if {[string match yowl_* $name]} {
                continue
            }
            if {[dict exists $values $name]} {
                return -code error -errorcode {YOWL} "measurement $name printed twice"
            }
            dict set values $name $value
        }
    }

    foreach name $expected {
        if {![dict exists $values [string tolower $name]]} {
            return -code error -errorcode {YOWL} "measurement $name missing"
        }
    }
    dict for {point stop} $sentinels {
        if {$point ni $done} {
            return -code error -errorcode {YOWL} "sentinel of $point missing"
        }
        set name [string tolower ${point}_tend]
        if {![dict exists $values $name]} {
            return -code error -errorcode {YOWL} "end time of $point missing"
        }
        set end [dict get $values $name]
        if {![ended $end $stop]} {
            return -code error -errorcode {YOWL} "$point stopped at $end, not $stop"
        }
    }
    probe_sentinels $values $probes [list $done]
    return $values
}

# "No such file" comes from a missing .include or .lib file, after which ngspice can still exit 0
proc ::yowl::spice::error_line {line} {
    return [regexp -nocase {aborted|timestep too small|error|warning|fatal|singular|cannot|no such file|doAnalyses} $line]
}

proc ::yowl::spice::first_error {log} {
    foreach line [split $log \n] {
        if {[error_line $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# a transient that ran to within 0.1 % of its stop time
proc ::yowl::spice::ended {end stop} {
    return [expr {abs($end - $stop) <= 1e-3 * $stop}]
}

# A bisection decides its own number of probes, and each probe its own window. PROBES lists the
# points; each prints its count, and every probe up to it must have printed its stop time, ended
# there and, when a log is read, echoed its sentinel (DONE holds the list of sentinels seen). A
# probe past the count is an error too.
proc ::yowl::spice::probe_sentinels {values probes {done {}}} {
    foreach point $probes {
        set name [string tolower ${point}_probes]
        if {![dict exists $values $name]} {
            return -code error -errorcode {YOWL} "probe count of $point missing"
        }
        set count [dict get $values $name]
        if {![string is double -strict $count] || $count < 1 || $count != int($count)} {
            return -code error -errorcode {YOWL} "probe count of $point is $count"
        }
        set count [expr {int($count)}]
        for {set probe 1} {$probe <= $count} {incr probe} {
            set label ${point}_k$probe
            if {[llength $done] && $label ni [lindex $done 0]} {
                return -code error -errorcode {YOWL} "sentinel of $label missing"
            }
            foreach field {stop tend} {
                set name [string tolower ${label}_$field]
                if {![dict exists $values $name] || ![::yowl::util::finite [dict get $values $name]]} {
                    return -code error -errorcode {YOWL} "$field time of $label missing"
                }
            }
            set end [dict get $values [string tolower ${label}_tend]]
            set stop [dict get $values [string tolower ${label}_stop]]
            if {![ended $end $stop]} {
                return -code error -errorcode {YOWL} "$label stopped at $end, not $stop"
            }
        }
        if {[llength [dict keys $values [string tolower ${point}_k[expr {$count + 1}]_*]]]} {
            return -code error -errorcode {YOWL} "$point printed a probe past its count of $count"
        }
    }
}

# Time points of a log: the sum of every analysis's "No. of Data Rows". Each analysis must
# print one, so a count that is missing or garbled is an error rather than a zero.
proc ::yowl::spice::data_rows {log} {
    set rows 0
    set counted 0
    foreach {line count} [regexp -all -inline -line {^No\. of Data Rows\s*:\s*(\d+)\s*$} $log] {
        incr rows $count
        incr counted
    }
    set analyses [regexp -all -line {^Doing analysis at TEMP} $log]
    if {$counted != $analyses || $counted != [regexp -all -line {^No\. of Data Rows} $log]} {
        return -code error -errorcode {YOWL} "$analyses analyses and $counted data row counts in the log"
    }
    return $rows
}

proc ::yowl::spice::cost_path {key} {
    return [::yowl::util::build_dir cache $key cost.tcl]
}

# every deck template asks for its netlist loading time, so a log without it is not one of ours
proc ::yowl::spice::load_time {log} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -line "^Netlist loading time\\s*=\\s*($number)\\s*\$" $log -> seconds]} {
        ::yowl::util::fail "no netlist loading time in the log"
    }
    return $seconds
}

# a job is a dict: deck (text), expected (names), sentinels (point -> stop time), label
proc ::yowl::spice::cache_path {key} {
    return [::yowl::util::build_dir cache $key results.tcl]
}

# Values of a cache entry, or "" when there is none. An entry cut short (a full disk, a copy
# that was killed) counts as absent, so its deck runs again and the report says so. Every value
# must be a number and every end time must match its stop time, as in a fresh log, so a cut
# inside the last value is caught too.
proc ::yowl::spice::cached {key expected sentinels {probes {}}} {
    set path [cache_path $key]
    if {![file exists $path]} {
        return ""
    }
    set values [::yowl::util::read_file $path]
    if {![complete $values $expected $sentinels $probes]} {
        rerun $key results
        return ""
    }
    return $values
}

proc ::yowl::spice::complete {values expected sentinels probes} {
    if {[catch {dict size $values}]} {
        return 0
    }
    foreach name $expected {
        set name [string tolower $name]
        if {![dict exists $values $name] || ![::yowl::util::finite [dict get $values $name]]} {
            return 0
        }
    }
    dict for {point stop} $sentinels {
        set name [string tolower ${point}_tend]
        if {![dict exists $values $name] || ![::yowl::util::finite [dict get $values $name]]
            || ![ended [dict get $values $name] $stop]} {
            return 0
        }
    }
    return [expr {![catch {probe_sentinels $values $probes}]}]
}

proc ::yowl::spice::rerun {key file} {
    variable reruns
    lappend reruns "$key (incomplete $file)"
    puts stderr "cache entry $key has incomplete $file and runs again"
}

# Cost of an entry whose results are whole, or "" after listing the rerun. A missing cost file
# counts as cut too, because the cost is written ahead of the results.
proc ::yowl::spice::cached_cost {key} {
    set path [cost_path $key]
    if {[file exists $path]} {
        set cost [::yowl::util::read_file $path]
        if {[whole_cost $cost]} {
            return $cost
        }
    }
    rerun $key cost
    return ""
}

proc ::yowl::spice::whole_cost {cost} {
    if {[catch {dict size $cost} size] || $size != 2 || [llength $cost] != 4
        || ![dict exists $cost rows] || ![dict exists $cost seconds]} {
        return 0
    }
    set seconds [dict get $cost seconds]
    return [expr {[regexp {^\d+$} [dict get $cost rows]] && [::yowl::util::finite $seconds] && $seconds >= 0}]
}

proc ::yowl::spice::job_probes {job} {
    return [expr {[dict exists $job probes] ? [dict get $job probes] : {}}]
}

# Jobs whose decks are identical share one lookup and one run in one folder, since a second run
# would delete the folder of the first. The first job of a key carries the run's cost, and every
# later one counts as a cache hit.
proc ::yowl::spice::run_all {jobs} {
    variable running
    variable finished
    variable costs
    global env
    set env(OMP_NUM_THREADS) 1
    version

    # lookups, one per key
    set keyed {}
    set first {}
    set entries {}
    set pending {}
    foreach job $jobs {
        set key [hash [dict get $job deck]]
        dict set job key $key
        set index [llength $keyed]
        lappend keyed $job
        if {[dict exists $first $key]} {
            continue
        }
        dict set first $key $index
        set values [cached $key [dict get $job expected] [dict get $job sentinels] [job_probes $job]]
        set cost [expr {$values eq "" ? "" : [cached_cost $key]}]
        if {$cost ne ""} {
            dict set entries $key [list $values [dict merge $cost {cached 1}]]
        } else {
            lappend pending $index $job
        }
    }

    # runs of the misses
    set failures {}
    set running {}
    set finished {}
    set queue $pending
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < [workers]} {
            set queue [lassign $queue index job]
            start $index $job
        }
        vwait ::yowl::spice::finished
        foreach {index job status entry} $finished {
            if {$status ne "ok"} {
                lappend failures "[dict get $job label] (deck [dict get $job key]): $status"
                continue
            }
            dict set entries [dict get $job key] $entry
        }
        set finished {}
    }
    if {[llength $failures] > 0} {
        ::yowl::util::fail "[llength $failures] ngspice run(s) failed:\n[join $failures \n]"
    }

    # values and costs in job order
    set ordered {}
    set costs {}
    set index 0
    foreach job $keyed {
        set key [dict get $job key]
        lassign [dict get $entries $key] values cost
        if {$index != [dict get $first $key]} {
            if {![complete $values [dict get $job expected] [dict get $job sentinels] [job_probes $job]]} {
                ::yowl::util::fail "[dict get $job label] (deck $key): the results of its identical deck lack its measurements"
            }
            dict set cost cached 1
        }
        lappend ordered $values
        lappend costs $cost
        incr index
    }
    return $ordered
}

proc ::yowl::spice::start {index job} {
    variable running
    set key [dict get $job key]
    set folder [::yowl::util::build_dir runs $key]
    file delete -force $folder
    file mkdir $folder
    ::yowl::util::write_file [file join $folder deck.sp] [dict get $job deck]

    set here [pwd]
    cd $folder
    try {
        set channel [open [list | ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set running $channel [list $index $job $folder [clock milliseconds]]
    set ::yowl::spice::output($channel) ""
    fileevent $channel readable [list ::yowl::spice::reap $channel]
}

proc ::yowl::spice::reap {channel} {
    variable running
    variable finished
    append ::yowl::spice::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set log $::yowl::spice::output($channel)
    unset ::yowl::spice::output($channel)
    set ending [exit_status $channel $log]
    lassign [dict get $running $channel] index job folder started
    dict unset running $channel
    ::yowl::util::write_file [file join $folder ngspice.log] $log
    variable seconds
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    set seconds [expr {$seconds + $elapsed}]
    variable processes
    incr processes

    # the exit status first, because a killed run can leave a log that reads whole
    set status ok
    set entry {}
    if {[catch {
        if {$ending ne ""} {
            ::yowl::util::fail $ending
        }
        set values [parse_log $log [dict get $job expected] [dict get $job sentinels] [job_probes $job]]
        variable load_seconds
        set load_seconds [expr {$load_seconds + [load_time $log]}]
        set cost [dict create rows [data_rows $log] seconds $elapsed]
        set cache [file dirname [cache_path [dict get $job key]]]
        file mkdir $cache
        ::yowl::util::write_file [file join $cache deck.sp] [dict get $job deck]
        ::yowl::util::write_file [cost_path [dict get $job key]] $cost
        ::yowl::util::write_file [cache_path [dict get $job key]] $values
        set entry [list $values [dict merge $cost {cached 0}]]
    } message]} {
        set status $message
    }
    lappend finished $index $job $status $entry
}

# How the process ended, or "" for an exit status of 0. A nonzero exit quotes the first error
# line of the log, which names the cause, while a killed run's log is cut and is not quoted.
proc ::yowl::spice::exit_status {channel log} {
    if {![catch {close $channel} message options]} {
        return ""
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDKILLED {
            return "ngspice was killed by [lindex $code 2]"
        }
        CHILDSTATUS {
            set line [first_error $log]
            if {$line ne ""} {
                return "ngspice exited with status [lindex $code 2] after logging \"$line\""
            }
            return "ngspice exited with status [lindex $code 2]"
        }
        default {
            return "ngspice ended with an error: $message"
        }
    }
}
