# DC check: every written leakage state against a fresh .op on the kit's own netlist
namespace eval ::yowl::verify {}

# Written or fresh leakage within 5 % of the fresh value or 1 pW, whichever is larger
proc ::yowl::verify::leakage_agrees {written fresh} {
    set bound [expr {max($::yowl::leakage::dc_fraction * abs($fresh), $::yowl::leakage::dc_floor)}]
    return [expr {abs($written - $fresh) <= $bound}]
}

# the largest difference by size and where it is, from {label difference} pairs
proc ::yowl::verify::leakage_worst {differences} {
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
        ::yowl::util::fail "no leakage state to judge"
    }
    return $worst
}

# levels of a written when: every input and the stored value, each exactly once
proc ::yowl::verify::when_levels {when pins label} {
    set levels {}
    foreach term [split $when &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> bar pin] || $pin ni $pins || [dict exists $levels $pin]} {
            ::yowl::util::fail "$label: when '$when' is not one level of each of $pins"
        }
        dict set levels $pin [expr {$bar eq "" ? 1 : 0}]
    }
    if {[dict size $levels] != [llength $pins]} {
        ::yowl::util::fail "$label: when '$when' does not name every one of $pins"
    }
    # in the order of PINS, as the characteriser writes it
    return [dict create {*}[concat {*}[lmap pin $pins {list $pin [dict get $levels $pin]}]]]
}

# cell_leakage_power and the leakage_power groups of CELL in a read library
proc ::yowl::verify::written_leakage {library cell} {
    foreach group [dict get $library groups] {
        if {[dict get $group name] ne "cell" || [string trim [dict get $group arguments] \"] ne $cell} {
            continue
        }
        set mean ""
        foreach attribute [dict get $group attributes] {
            if {[lindex $attribute 0] eq "cell_leakage_power"} {
                set mean [lindex $attribute 1]
            }
        }
        set states {}
        foreach state [dict get $group groups] {
            if {[dict get $state name] ne "leakage_power"} {
                continue
            }
            set entry {}
            foreach attribute [dict get $state attributes] {
                dict set entry [lindex $attribute 0] [string trim [lindex $attribute 1] \"]
            }
            if {![dict exists $entry value] || ![dict exists $entry when] || ![::yowl::util::finite [dict get $entry value]]} {
                ::yowl::util::fail "$cell: a leakage_power group without a value and a when"
            }
            lappend states $entry
        }
        if {$mean eq "" || ![::yowl::util::finite $mean] || ![llength $states]} {
            ::yowl::util::fail "$cell: no cell_leakage_power or leakage_power in the written Liberty file"
        }
        return [list $mean $states]
    }
    ::yowl::util::fail "$cell: no cell group in the written Liberty file"
}

proc ::yowl::verify::leakage {args} {
    if {![llength $args]} {
        ::yowl::util::fail "usage: yowl verify leakage CELL..."
    }
    set header [::yowl::kit::load_header]
    set vdd [dict get $header nom_voltage]
    set scale [::yowl::leakage::unit_scale [dict get $header leakage_power_unit]]
    set paths [::yowl::kit::paths]
    set models [dict create file [dict get $paths models] section [dict get $paths section] \
        digest [::yowl::kit::load_models]]
    set netlist ".include \"[dict get $paths spice]\""

    set lines {}
    set jobs {}
    set checks {}
    set misses 0
    foreach cell $args {
        set facts [::yowl::kit::load_cell $cell]
        set description [::yowl::cells::load $cell]
        if {![dict exists $description leakage]} {
            ::yowl::util::fail "$cell: the description has no leakage section"
        }
        set library [::yowl::reader::read_library [::yowl::util::build_dir lib cells $cell.lib]]
        lassign [written_leakage $library $cell] mean written
        set context [::yowl::deck::context $cell $header $models $netlist [dict get $facts pins]]
        set pins [concat [dict get $description inputs] [list [dict get $description leakage state]]]

        # the written states are exactly the reachable ones
        lassign [::yowl::leakage::states $description] reachable excluded
        set wanted [lsort [lmap state $reachable {dict get $state when}]]
        set have [lsort [lmap state $written {dict get $state when}]]
        if {$wanted ne $have} {
            lappend lines "$cell: the written states are not the reachable ones: MISS"
            incr misses
        }
        set total 0.0
        foreach state $written {
            set total [expr {$total + [dict get $state value]}]
        }
        if {abs($total / [llength $written] - $mean) > 1e-6 * abs($mean)} {
            lappend lines "$cell: cell_leakage_power $mean is not the mean of its states: MISS"
            incr misses
        }

        foreach state $written {
            set label "$cell [dict get $state when]"
            set levels [when_levels [dict get $state when] $pins $label]
            set fresh_state [dict create levels $levels when [dict get $state when]]
            set nodesets {}
            dict for {node expression} [dict get $description leakage nodes] {
                dict set nodesets $node [expr {[::yowl::leakage::evaluate $expression $levels] ? $vdd : 0.0}]
            }
            set name d[llength $jobs]
            lappend jobs [::yowl::leakage::op_job $context $description $fresh_state $name $nodesets \
                [dict keys [dict get $description leakage nodes]] "DC check $label"]
            lappend checks [list $label $name $description $fresh_state $context [expr {[dict get $state value] * $scale}]]
        }
    }

    set results [::yowl::spice::run_all $jobs]
    set differences {}
    foreach check $checks values $results {
        lassign $check label name description state context written
        if {[catch {::yowl::leakage::read_back $values $name $description $state $vdd "after a fresh .op"} message options]} {
            if {[dict get $options -errorcode] ne "YOWL"} {
                return -options $options $message
            }
            lappend lines "$label: $message: MISS"
            incr misses
            continue
        }
        set fresh [::yowl::leakage::power $values $name $context $description $state]
        set verdict [expr {[leakage_agrees $written $fresh] ? "PASS" : "MISS"}]
        if {$verdict eq "MISS"} {
            incr misses
        }
        set difference [expr {$written - $fresh}]
        lappend differences [list $label [expr {$difference / max(abs($fresh), $::yowl::leakage::dc_floor)}]]
        lappend lines [format "%s: written %.3f pW, DC %.3f pW, difference %+.3f pW %s" $label \
            [expr {1e12 * $written}] [expr {1e12 * $fresh}] [expr {1e12 * $difference}] $verdict]
    }
    if {[llength $differences]} {
        lassign [leakage_worst $differences] label difference
        lappend lines [format "worst difference %+.2f %% of the DC value, %s" [expr {100 * $difference}] $label]
    }

    set verdict [expr {$misses ? "FAIL: $misses state(s) or file(s) miss" : "PASS"}]
    set text "leakage states against a fresh .op on the kit netlist, storage nodes set from the state only (5 % or 1 pW)\n[join $lines \n]\nverdict $verdict\n"
    ::yowl::util::write_file [::yowl::util::build_dir reports leakage.txt] $text
    puts -nonewline $text
    if {$misses} {
        ::yowl::util::fail "DC leakage check missed"
    }
}
