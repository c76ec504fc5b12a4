# Starting histories of one constraint point, each bisected afresh on the kit netlist
namespace eval ::yowl::verify {
    # half width of the bracket about the centre value
    variable history_span 25e-12
}

# Input levels at the end of a precondition: INIT moved by every phase in turn
proc ::yowl::verify::end_levels {init phases} {
    set levels $init
    foreach phase $phases {
        dict for {pin level} $phase {
            if {$pin ne "measure"} {
                dict set levels $pin $level
            }
        }
    }
    return $levels
}

# The cases of one table as starting histories: a DC start at the levels the first case's
# precondition ends with, then every case as the description writes it. Returns {label case}.
proc ::yowl::verify::history_cases {constraint kind} {
    if {![dict exists $constraint $kind]} {
        ::yowl::util::fail "the constraint has no $kind"
    }
    set written [dict get $constraint $kind]
    set first [lindex $written 0]
    set dc [dict replace $first init [end_levels [dict get $first init] [dict get $first phases]] phases {}]
    set histories [list DC $dc]
    foreach case $written {
        lappend histories [join [dict get $case phases] ", "] $case
    }
    return $histories
}

# Each history of one point bisected with the finer check's settings (precondition replayed in
# every probe, halving, 1 ps step, 0.05 ps bracket) within CENTRE plus or minus SPAN, all in
# seconds. HISTORIES ({label case}) defaults to those of history_cases; a case given here takes
# the constraint's pin, timing_type and when from the description. Returns {label value} per
# history; a boundary outside the bracket fails.
proc ::yowl::verify::history_values {cell name kind related constrained centre {span ""} {histories ""}} {
    variable history_span
    if {$span eq ""} {
        set span $history_span
    }
    if {[llength $histories] % 2} {
        ::yowl::util::fail "$cell $name $kind: the histories are not label and case pairs"
    }
    set header [::yowl::kit::load_header]
    set vdd [dict get $header nom_voltage]
    lassign [kit_netlist] models netlist
    set facts [::yowl::kit::load_cell $cell]
    set description [::yowl::cells::load $cell]
    if {![dict exists $description constraints $name]} {
        ::yowl::util::fail "$cell has no constraint $name"
    }
    set constraint [dict get $description constraints $name]
    set context [::yowl::deck::context $cell $header $models $netlist [dict get $facts pins]]
    set degrade [expr {[dict get $facts violation_delay_degrade_pct] / 100.0}]
    set options [finer_options $header [list [expr {$centre - $span}] [expr {$centre + $span}]]]

    if {$histories eq ""} {
        set histories [history_cases $constraint $kind]
    }

    set labels {}
    set jobs {}
    set cases {}
    foreach {label history} $histories {
        set single [dict create {*}[dict filter $constraint key pin related_pin timing_type when sdf_cond] $kind [list $history]]
        set case [lindex [::yowl::constraint::cases $name $single $header $vdd $degrade] 0 2]
        set load [expr {[lindex [dict get $facts indices [dict get $case output] index_2] 0] * 1e-12}]
        lappend labels $label
        lappend jobs [::yowl::bisect::job $context $case [list [list $related $constrained wide]] $load "histories $cell" $options]
        lappend cases $case
    }

    set values {}
    foreach label $labels result [::yowl::bisect::run $jobs $cases] {
        set result [lindex $result 0]
        if {[dict get $result side] ne "within"} {
            ::yowl::util::fail [format "%s %s %s from %s: the boundary lies %s %.3f ps plus or minus %.0f ps" \
                $cell $name $kind $label [dict get $result side] [expr {1e12 * $centre}] [expr {1e12 * $span}]]
        }
        lappend values $label [dict get $result value]
    }
    return $values
}

# yowl verify histories CELL NAME KIND RELATED CONSTRAINED: every history of one point against
# the written table, which is looked up as the finer check does
proc ::yowl::verify::histories {args} {
    if {[llength $args] != 5} {
        ::yowl::util::fail "usage: yowl verify histories CELL CONSTRAINT rise_constraint|fall_constraint RELATED CONSTRAINED (ns)"
    }
    lassign $args cell name kind related constrained
    foreach value [list $related $constrained] {
        if {![::yowl::util::finite $value] || $value <= 0} {
            ::yowl::util::fail "slew '$value' is not a positive number of ns"
        }
    }
    set tables [::yowl::tables::read [::yowl::tables::path $cell]]
    if {![dict exists $tables timing $name]} {
        ::yowl::util::fail "$cell: no constraint $name written"
    }
    set library [::yowl::reader::read_library [::yowl::util::build_dir lib cells $cell.lib]]
    set label "$cell $name $kind at $related ns, $constrained ns"
    set lines {}
    foreach group [dict get $tables timing $name] {
        set written [written_group $library $cell $group]
        if {![dict exists $written tables $kind]} {
            ::yowl::util::fail "$label: the written group has no $kind"
        }
        set value [expr {[written_value $written $kind $related $constrained $label] * 1e-9}]
        lappend lines [format "%s when %s: written %.3f ps" $label [dict get $group when] [expr {1e12 * $value}]]
        foreach {history fresh} [history_values $cell $name $kind $related $constrained $value] {
            lappend lines [format "  from %s: %.3f ps (%+.3f ps against the written value)" $history \
                [expr {1e12 * $fresh}] [expr {1e12 * ($fresh - $value)}]]
        }
    }
    puts [join $lines \n]
}
