# DC check: every written leakage state against a fresh .op on the kit's own netlist
namespace eval ::yowl::verify {
    # The check keeps its own deck and power sum, apart from the characterisation's, so that a
    # fault in either one cannot pass it. It solves at the same gmin, because the default
    # 1e-12 S on every node carries currents as large as the leakage itself.
    variable dc_gmin 1e-15

    # a storage node within this share of VDD of its rail holds that level
    variable dc_rail 0.1
}

# Written or fresh leakage within 5 % of the fresh value or 1 pW, whichever is larger
proc ::yowl::verify::leakage_agrees {written fresh} {
    set bound [expr {max($::yowl::leakage::dc_fraction * abs($fresh), $::yowl::leakage::dc_floor)}]
    return [expr {abs($written - $fresh) <= $bound}]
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

# DC decks

# outputs are top-level nets, every other node sits inside XDUT
proc ::yowl::verify::dc_node {node outputs} {
    return [expr {$node in $outputs ? "v($node)" : "v(xdut.$node)"}]
}

proc ::yowl::verify::dc_current_name {name source} {
    return ${name}_i_[string tolower $source]
}

proc ::yowl::verify::dc_voltage_name {name node} {
    return ${name}_v_[string tolower [string map {# ""} $node]]
}

# The .op of one state: its input levels held as DC sources and .nodeset on the storage nodes
# at the levels the state gives. Prints the current of every source and every storage node.
proc ::yowl::verify::dc_job {context description state name label} {
    variable dc_gmin
    set vdd [dict get $context vdd]
    set outputs [dict get $description outputs]
    set levels [dict get $state levels]

    set sources {}
    foreach pin [dict get $description inputs] {
        lappend sources "V$pin $pin 0 [expr {[dict get $levels $pin] ? $vdd : 0}]"
    }

    set analysis {op}
    set expected {}
    foreach source [concat [dict keys [dict get $context supply_voltages]] [dict get $description inputs]] {
        set measure [dc_current_name $name $source]
        lappend analysis "let $measure = i(v[string tolower $source])" "print $measure"
        lappend expected $measure
    }

    set nodesets {}
    dict for {node expression} [dict get $description leakage nodes] {
        set volts [expr {[::yowl::leakage::evaluate $expression $levels] ? $vdd : 0.0}]
        lappend nodesets ".nodeset [dc_node $node $outputs]=[::yowl::deck::spice_value $volts]"
        set measure [dc_voltage_name $name $node]
        lappend analysis "let $measure = [dc_node $node $outputs]" "print $measure"
        lappend expected $measure
    }
    lappend analysis "echo yowl_done $name"

    set deck [::yowl::deck::leakage_deck $context [dict get $state when] dc_check \
        "gmin=[::yowl::deck::spice_value $dc_gmin]" [join $sources \n] [join $nodesets \n] $analysis]
    return [dict create deck $deck expected $expected sentinels {} label $label]
}

# Leakage of a state from its .op: the sum of -V I over the supplies and the inputs. ngspice
# gives the current into the + node of a source, so a supply that feeds the cell reads negative.
proc ::yowl::verify::dc_power {values name context description levels} {
    set vdd [dict get $context vdd]
    set voltages [dict get $context supply_voltages]
    foreach pin [dict get $description inputs] {
        dict set voltages $pin [expr {[dict get $levels $pin] ? $vdd : 0.0}]
    }
    set total 0.0
    dict for {source volts} $voltages {
        set key [dc_current_name $name $source]
        if {![dict exists $values $key] || ![::yowl::util::finite [dict get $values $key]]} {
            ::yowl::util::fail "$name: the .op gives no current of V$source"
        }
        set total [expr {$total - $volts * [dict get $values $key]}]
    }
    return $total
}

# every storage node after the .op at the level its expression gives in the state
proc ::yowl::verify::dc_nodes {values name description levels vdd} {
    variable dc_rail
    dict for {node expression} [dict get $description leakage nodes] {
        set key [dc_voltage_name $name $node]
        if {![dict exists $values $key] || ![::yowl::util::finite [dict get $values $key]]} {
            ::yowl::util::fail "$name: the .op gives no voltage of $node"
        }
        set volts [dict get $values $key]
        set high [::yowl::leakage::evaluate $expression $levels]
        if {abs($volts - ($high ? $vdd : 0.0)) > $dc_rail * $vdd} {
            ::yowl::util::fail "$node reads [format %.4g $volts] V after a fresh .op, where the state needs it [expr {$high ? "high" : "low"}]"
        }
    }
}

# The check

proc ::yowl::verify::leakage {args} {
    if {![llength $args]} {
        ::yowl::util::fail "usage: yowl verify leakage CELL..."
    }
    set header [::yowl::kit::load_header]
    set vdd [dict get $header nom_voltage]
    set scale [::yowl::leakage::unit_scale [dict get $header leakage_power_unit]]
    lassign [kit_netlist] models netlist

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
            set name d[llength $jobs]
            lappend jobs [dc_job $context $description $fresh_state $name "DC check $label"]
            lappend checks [list $label $name $description $levels $context [expr {[dict get $state value] * $scale}]]
        }
    }

    set results [::yowl::spice::run_all $jobs]
    set differences {}
    foreach check $checks values $results {
        lassign $check label name description levels context written
        if {[catch {
            dc_nodes $values $name $description $levels $vdd
            dc_power $values $name $context $description $levels
        } fresh options]} {
            if {[dict get $options -errorcode] ne "YOWL"} {
                return -options $options $fresh
            }
            lappend lines "$label: $fresh: MISS"
            incr misses
            continue
        }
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
        lassign [worst $differences "leakage state"] label difference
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
