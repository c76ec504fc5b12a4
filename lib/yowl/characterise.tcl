# characterise: measures one cell into its tables file
namespace eval ::yowl::characterise {
    namespace path ::yowl::util
}

proc ::yowl::characterise::main {args} {
    set arc ""
    set cells {}
    while {[llength $args]} {
        set args [lassign $args word]
        switch -glob -- $word {
            --arc {
                if {![llength $args]} {
                    fail "--arc needs an arc name"
                }
                set args [lassign $args arc]
            }
            -* {
                fail "unknown option $word (usage: yowl characterise CELL ?--arc ARC?)"
            }
            default {
                lappend cells $word
            }
        }
    }
    if {[llength $cells] != 1} {
        fail "usage: yowl characterise CELL ?--arc ARC?"
    }
    characterise [lindex $cells 0] $arc
}

# Pin capacitance first, then every arc; with ARC, that arc alone replaces its groups in the
# existing tables file.
proc ::yowl::characterise::characterise {cell arc} {
    set started [clock milliseconds]
    set path [::yowl::tables::path $cell]

    # the file to extend is read first, so a damaged one fails before anything is simulated
    if {$arc ne ""} {
        set tables [::yowl::tables::read $path]
    }
    set setup [setup $cell]
    set description [dict get $setup description]
    set arcs [dict get $description arcs]
    set constraints [expr {[dict exists $description constraints] ? [dict get $description constraints] : {}}]
    if {$arc ne ""} {
        if {![dict exists $arcs $arc] && ![dict exists $constraints $arc]} {
            fail "$cell has no arc $arc (arcs: [concat [dict keys $arcs] [dict keys $constraints]])"
        }
        set arcs [dict filter $arcs key $arc]
        set constraints [dict filter $constraints key $arc]
    } else {
        set tables [skeleton $setup]
        set capacitances [::yowl::pincap::measure [dict get $setup context] [dict get $setup header] \
            [dict get $description inputs] [dict get $setup label]]
        dict set tables pins [input_pins $description $capacitances [dict get $setup header]]
        dict set tables code_digest pins [dict get $setup digest]
    }

    # leakage first, since internal power takes it off each edge's energy
    if {$arc eq "" && [dict exists $description leakage]} {
        set leakage [::yowl::leakage::measure $setup]
        set scale [::yowl::leakage::unit_scale [dict get $setup header leakage_power_unit]]
        dict set tables leakage_power [lmap state [dict get $leakage states] {
            dict create when [dict get $state when] value [expr {[dict get $state value] / $scale}]
        }]
        dict set tables cell_leakage_power [expr {[dict get $leakage cell_leakage_power] / $scale}]
        dict set tables code_digest leakage [dict get $setup digest]
        dict set tables report leakage [dict get $leakage report]
    }
    if {![dict exists $tables cell_leakage_power]} {
        fail "$cell: no cell_leakage_power to take off the edge energies"
    }
    set leakage_watts [expr {[dict get $tables cell_leakage_power] \
        * [::yowl::leakage::unit_scale [dict get $setup header leakage_power_unit]]}]
    if {$arc eq ""} {
        lassign [::yowl::power::inputs $setup $leakage_watts] groups lines
        dict set tables internal_power inputs $groups
        dict set tables report inputs $lines
    }

    dict for {name arc_description} $arcs {
        set indices [dict get $setup facts indices [dict get $arc_description pin]]
        set result [::yowl::refine::arc [dict get $setup context] [dict get $setup header] $arc_description \
            [dict get $indices index_1] [dict get $indices index_2] [dict get $setup label]]
        set groups [::yowl::side::timing_groups $arc_description $result]
        set power [lmap group $groups {::yowl::power::group $group $leakage_watts}]
        if {[dict exists $arc_description shares_event]} {
            set power [lmap group $power {::yowl::power::above_lightest $group}]
        }
        dict set tables internal_power $name $power
        dict set tables timing $name [lmap group $groups {dict remove $group power}]
        dict set tables code_digest $name [dict get $setup digest]
        dict set tables report $name [concat [dict get $result report] [list [expr {[llength $groups] > 1 \
            ? "side states differ by more than the arc bound: one group per state" : "slowest side state kept"}]]]
    }
    if {[dict size $constraints]} {
        dict for {name measured} [::yowl::constraint::measure $setup $constraints] {
            dict set tables timing $name [dict get $measured groups]
            dict set tables code_digest $name [dict get $setup digest]
            dict set tables report $name [dict get $measured report]
        }
    }
    dict set tables pins [output_pins $description $tables]

    ::yowl::tables::write $path $tables "bin/yowl characterise"
    report $cell $tables $started
}

# header, kit facts, description and the deck fields of one cell
proc ::yowl::characterise::setup {cell} {
    set header [::yowl::kit::load_header]
    set facts [::yowl::kit::load_cell $cell]
    set paths [::yowl::kit::paths]
    set models [dict create file [dict get $paths models] section [dict get $paths section] \
        digest [::yowl::kit::load_models]]
    set description [::yowl::cells::load $cell]
    if {[dict get $description cell] ne $cell} {
        fail "cells/[::yowl::cells::short_name $cell].tcl describes [dict get $description cell]"
    }
    set netlist [read_file [build_dir netlists $cell.spice]]
    set context [::yowl::deck::context $cell $header $models $netlist [dict get $facts pins]]
    return [dict create header $header facts $facts description $description context $context \
        label [::yowl::cells::short_name $cell] digest [code_digest $cell]]
}

# SHA-256 of the code, templates and description that measuring depends on. The netlist copy is
# left out, so the X26 fault characterises one arc again from an edited netlist.
proc ::yowl::characterise::code_digest {cell} {
    set paths {}
    foreach path [lsort [glob -directory [file join $::yowl::root lib yowl] *.tcl]] {
        if {![regexp {^(liberty|liberty_ecsm|merge|reader_ecsm|verify.*)\.tcl$} [file tail $path]]} {
            lappend paths $path
        }
    }
    lappend paths {*}[lsort [glob -directory [file join $::yowl::root templates] *.sp]]
    lappend paths [file join $::yowl::root cells [::yowl::cells::short_name $cell].tcl]
    set text {}
    foreach path $paths {
        append text [file tail $path] \n [read_file $path]
    }
    return [::yowl::spice::hash $text]
}

# sections that come from the description and the kit, before anything is measured
proc ::yowl::characterise::skeleton {setup} {
    set description [dict get $setup description]
    set tables [dict create cell [dict get $description cell] area [dict get $setup facts area] \
        normalized_voltage $::yowl::edge::normalized_voltage pins {} timing {} report {} \
        storage [dict get $description storage] code_digest {}]
    foreach optional {cell_attributes pin_attributes} {
        if {[dict exists $description $optional]} {
            dict set tables $optional [dict get $description $optional]
        }
    }
    return $tables
}

proc ::yowl::characterise::input_pins {description capacitances header} {
    set pins {}
    foreach pin [dict get $description inputs] {
        set attributes [dict get $capacitances $pin]
        dict set attributes direction input
        dict set attributes max_transition [dict get $header default_max_transition]
        if {$pin in [dict get $description clocks]} {
            dict set attributes clock true
        }
        dict set pins $pin $attributes
    }
    return $pins
}

# outputs: the largest load index and the largest transition reached
proc ::yowl::characterise::output_pins {description tables} {
    set pins [dict get $tables pins]
    foreach pin [dict get $description outputs] {
        set transition 0
        set load 0
        foreach group [::yowl::tables::groups $tables] {
            if {[dict get $group pin] ne $pin} {
                continue
            }
            set load [expr {max($load, [lindex [dict get $group index_2] end])}]
            dict for {name table} [dict get $group tables] {
                if {[string match *_transition $name]} {
                    foreach row $table {
                        set transition [expr {max($transition, [tcl::mathfunc::max {*}$row])}]
                    }
                }
            }
        }
        if {$load == 0} {
            fail "[dict get $description cell] output $pin has no timing group"
        }
        dict set pins $pin [dict create direction output function [dict get $description functions $pin] \
            max_capacitance $load max_transition $transition]
    }
    return $pins
}

proc ::yowl::characterise::report {cell tables started} {
    set path [::yowl::tables::path $cell]
    set lines [list "$cell: [llength [::yowl::tables::groups $tables]] timing groups written to $path in [expr {([clock milliseconds] - $started) / 1000}] s" \
        [ngspice_line]]
    foreach entry $::yowl::spice::reruns {
        lappend lines "cache entry run again: $entry"
    }
    dict for {name arc_lines} [dict get $tables report] {
        foreach line $arc_lines {
            lappend lines "  $name: $line"
        }
    }
    set text [join $lines \n]\n
    write_file [build_dir reports $cell.characterise.txt] $text
    puts -nonewline $text
}

# process time and the share of it that went to loading the netlist and models
proc ::yowl::characterise::ngspice_line {} {
    set seconds $::yowl::spice::seconds
    set loading $::yowl::spice::load_seconds
    set share [expr {$seconds > 0 ? 100.0 * $loading / $seconds : 0.0}]
    return [format "ngspice: %d processes run, %.1f s of process time, %.1f s (%.1f %%) of it loading the netlist and models (cache hits not counted)" \
        $::yowl::spice::processes $seconds $loading $share]
}
