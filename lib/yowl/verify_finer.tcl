# Finer bisection: written setup, hold, recovery and removal against a 0.05 ps bisection
namespace eval ::yowl::verify {
    variable finer_bound 5e-12
    variable finer_step 1e-12
    variable finer_tolerance 0.05e-12
}

# The constraint at one point is the largest over its cases. Each case reports a value inside
# the bracket, or that its boundary lies below or above it. Returns the largest value, or
# fails where a case lies above (the written value is too small) or none lies inside.
proc ::yowl::verify::finer_value {results label} {
    set largest {}
    foreach result $results {
        switch -- [dict get $result side] {
            within {
                if {$largest eq "" || [dict get $result value] > $largest} {
                    set largest [dict get $result value]
                }
            }
            above {
                return -code error -errorcode {YOWL} "$label: a case needs more than the written value plus the bound"
            }
            below {}
            default {
                ::yowl::util::fail "$label: unknown side [dict get $result side]"
            }
        }
    }
    if {$largest eq ""} {
        return -code error -errorcode {YOWL} "$label: every case passes the written value minus the bound"
    }
    return $largest
}

# The written value at a point, by bilinear lookup of the written table as a timing tool reads
# it, so that a point between grid points checks the grid as well; a point outside the index fails
proc ::yowl::verify::written_value {written kind related constrained label} {
    set table [::yowl::constraint::flat_table [dict get $written index_1] [dict get $written index_2] \
        [dict get $written tables $kind]]
    set lookup [::yowl::table::lookup $table $related $constrained]
    if {[llength [dict get $lookup flags]]} {
        ::yowl::util::fail "$label: outside the written index"
    }
    return [dict get $lookup value]
}

# Bisection settings of a finer run within LIMITS ({lo hi}, seconds): every probe replays the
# precondition and the bracket is halved, so the check shares neither the snapshot nor the
# secant search of the characterisation
proc ::yowl::verify::finer_options {header limits} {
    variable finer_step
    variable finer_tolerance
    return [dict create header $header step $finer_step tolerance $finer_tolerance \
        limits [list 0 $limits] open_ends 1 precondition replay search halving]
}

# a finer value within the bound of the written one, either side (seconds)
proc ::yowl::verify::finer_within {difference} {
    variable finer_bound
    if {![::yowl::util::finite $difference]} {
        ::yowl::util::fail "finer-bisection difference '$difference' is not a number"
    }
    return [expr {abs($difference) <= $finer_bound}]
}

proc ::yowl::verify::finer {args} {
    variable finer_bound
    if {![llength $args]} {
        ::yowl::util::fail "usage: yowl verify finer CELL..."
    }
    set samples [::yowl::util::read_dict [file join $::yowl::root tests cases finer_points.tcl]]
    set header [::yowl::kit::load_header]
    set vdd [dict get $header nom_voltage]
    lassign [kit_netlist] models netlist

    set jobs {}
    set owners {}
    set checks {}
    foreach cell $args {
        if {![dict exists $samples $cell]} {
            ::yowl::util::fail "tests/cases/finer_points.tcl lists no point of $cell"
        }
        set facts [::yowl::kit::load_cell $cell]
        set description [::yowl::cells::load $cell]
        set tables [::yowl::tables::read [::yowl::tables::path $cell]]
        set library [::yowl::reader::read_library [::yowl::util::build_dir lib cells $cell.lib]]
        set context [::yowl::deck::context $cell $header $models $netlist [dict get $facts pins]]
        set degrade [expr {[dict get $facts violation_delay_degrade_pct] / 100.0}]

        foreach sample [dict get $samples $cell] {
            lassign $sample name kind related constrained
            set label "$cell $name $kind at $related ns, $constrained ns"
            if {![dict exists $description constraints $name] || ![dict exists $tables timing $name]} {
                ::yowl::util::fail "$label: no such constraint written"
            }
            set groups [dict get $tables timing $name]
            if {[llength $groups] != 1} {
                ::yowl::util::fail "$label: [llength $groups] written groups, the sample needs one"
            }
            set written [written_group $library $cell [lindex $groups 0]]
            if {![dict exists $written tables $kind]} {
                ::yowl::util::fail "$label: the written group has no $kind"
            }
            set value [expr {[written_value $written $kind $related $constrained $label] * 1e-9}]

            set options [finer_options $header [list [expr {$value - $finer_bound}] [expr {$value + $finer_bound}]]]
            set number 0
            foreach entry [::yowl::constraint::cases $name [dict get $description constraints $name] $header $vdd $degrade] {
                lassign $entry case_kind index case
                if {$case_kind ne $kind} {
                    continue
                }
                set load [expr {[lindex [dict get $facts indices [dict get $case output] index_2] 0] * 1e-12}]
                lappend jobs [::yowl::bisect::job $context $case [list [list $related $constrained wide]] $load \
                    "finer $cell" $options]
                lappend owners [list [llength $checks] $case]
                incr number
            }
            if {!$number} {
                ::yowl::util::fail "$label: the description has no $kind case"
            }
            lappend checks [dict create label $label value $value]
        }
    }

    set results [::yowl::bisect::run $jobs [lmap owner $owners {lindex $owner 1}]]
    set per_check {}
    foreach owner $owners result $results {
        dict lappend per_check [lindex $owner 0] [lindex $result 0]
    }

    set lines {}
    set differences {}
    set misses 0
    set index 0
    foreach check $checks {
        set label [dict get $check label]
        set written [dict get $check value]
        if {[catch {finer_value [dict get $per_check $index] $label} finer options]} {
            if {[dict get $options -errorcode] ne "YOWL"} {
                return -options $options $finer
            }
            lappend lines "$finer: MISS"
            incr misses
        } else {
            set difference [expr {$finer - $written}]
            lappend differences [list $label $difference]
            set verdict [expr {[finer_within $difference] ? "PASS" : "MISS"}]
            if {$verdict eq "MISS"} {
                incr misses
            }
            set count [llength [dict get $per_check $index]]
            set replayed [expr {$count == 1 ? "one case" : "largest of $count cases"}]
            lappend lines [format "%s: written %.3f ps, finer %.3f ps (%s), difference %+.3f ps %s" $label \
                [expr {1e12 * $written}] [expr {1e12 * $finer}] $replayed [expr {1e12 * $difference}] $verdict]
        }
        incr index
    }
    if {[llength $differences]} {
        lassign [worst $differences "finer-bisection difference"] label difference
        lappend lines [format "worst difference %+.3f ps, %s" [expr {1e12 * $difference}] $label]
    }

    set verdict [expr {$misses ? "FAIL: $misses point(s) miss the bound" : "PASS"}]
    set text "constraints against a finer bisection on the kit netlist (whole precondition in every probe, halving, 1 ps step, 0.05 ps bracket, bound 5 ps)\n[join $lines \n]\nverdict $verdict\n"
    ::yowl::util::write_file [::yowl::util::build_dir reports finer.txt] $text
    puts -nonewline $text
    if {$misses} {
        ::yowl::util::fail "finer-bisection check missed"
    }
}
