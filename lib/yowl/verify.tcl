namespace eval ::yowl::verify {
    # configurations whose delay and slew items are accuracy gates
    variable gated_names {yowl yowl-full}
    variable gated_checks {reference arcs}
    variable own_gates yowl-accuracy
}

proc ::yowl::verify::main {args} {
    if {[llength $args] == 0} {
        ::yowl::util::fail "usage: yowl verify histogram|unseen CELL... ?--arc ARC?|finer CELL...|leakage CELL...|histories CELL ...|compare ?--undigested? OLD NEW...|pending FILE"
    }
    set what [lindex $args 0]
    set rest [lrange $args 1 end]

    switch -- $what {
        pending {
            if {[llength $rest] != 1} {
                ::yowl::util::fail "usage: yowl verify pending FILE"
            }
            return [pending [lindex $rest 0]]
        }
        histogram -
        unseen -
        finer -
        leakage -
        histories -
        compare {
            if {[info commands ::yowl::verify::$what] eq ""} {
                ::yowl::util::fail "verify $what is not available:" \
                    "::yowl::verify::$what is not defined (lib/yowl/verify_$what.tcl not loaded)"
            }
            return [$what {*}$rest]
        }
        default {
            ::yowl::util::fail "unknown verify subcommand '$what'," \
                "expected histogram, unseen, finer, leakage, histories, compare or pending"
        }
    }
}

# The models and the kit's own netlist of every fresh run, as {models netlist}; the checks never
# read the build copy of a netlist
proc ::yowl::verify::kit_netlist {} {
    set paths [::yowl::kit::paths]
    set models [dict create file [dict get $paths models] section [dict get $paths section] \
        digest [::yowl::kit::load_models]]
    return [list $models ".include \"[dict get $paths spice]\""]
}

# The largest difference by size and where it is, from {label difference} pairs. WHAT names
# the differences in the message when there are none.
proc ::yowl::verify::worst {differences what} {
    set worst {}
    foreach entry $differences {
        lassign $entry label difference
        if {![::yowl::util::finite $difference]} {
            ::yowl::util::fail "$label: difference '$difference' is not a number"
        }
        if {$worst eq "" || abs($difference) > abs([lindex $worst 1])} {
            set worst $entry
        }
    }
    if {$worst eq ""} {
        ::yowl::util::fail "no $what to judge"
    }
    return $worst
}

# signoff treats only * as special in NAME and ITEM
proc ::yowl::verify::covers {pattern name} {
    set glob [string map {\\ \\\\ ? \\? [ \\[ ] \\]} $pattern]
    return [string match $glob $name]
}

# True when a row's key can waive a delay, slew or median gate. Every item of
# signoff's reference check is a median of delays and slews. Its arcs items are
# CELL/CORNER/KIND/..., so a row with no item, or one whose pattern can stretch
# over the kind, is taken as covering delay and slew.
proc ::yowl::verify::waives_gate {name check item} {
    variable gated_names
    variable gated_checks
    variable own_gates

    if {[covers $name $own_gates]} {
        return 1
    }
    set configuration 0
    foreach candidate $gated_names {
        if {[covers $name $candidate]} {
            set configuration 1
        }
    }
    if {!$configuration} {
        return 0
    }
    if {[covers $check reference]} {
        return 1
    }
    if {![covers $check arcs]} {
        return 0
    }

    if {$item eq ""} {
        return 1
    }
    set parts [split $item /]
    if {[llength $parts] < 3} {
        return [string match {*\**} [lindex $parts end]]
    }
    set kind [lindex $parts 2]
    return [expr {[covers $kind delay] || [covers $kind slew]}]
}

proc ::yowl::verify::pending {path} {
    if {![file isfile $path]} {
        ::yowl::util::fail "pending list $path does not exist"
    }
    set text [::yowl::util::read_file $path]

    set rows {}
    set problems {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend problems "line $number: no reason after the key: $line"
            continue
        }
        if {![regexp {^([A-Za-z0-9_.*-]+):([A-Za-z0-9_*-]+)(?::(\S+))?$} $key -> name check item]} {
            lappend problems "line $number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
            continue
        }
        if {[waives_gate $name $check $item]} {
            lappend problems "line $number: $key waives an accuracy gate, which the pending list must never hold"
            continue
        }
        lappend rows [list $key $reason]
    }

    foreach row $rows {
        puts [format "%-58s %s" {*}$row]
    }
    puts "[llength $rows] pending rows in $path"

    if {[llength $problems] > 0} {
        ::yowl::util::fail "$path:\n    [join $problems "\n    "]"
    }
    return $rows
}
