# Tables files: internal power and leakage checks
namespace eval ::yowl::tables {}

# internal_power: per arc, one group a timing group, with rise_power and fall_power in pJ on
# the timing group's index; under inputs, one group an input pin on its slews alone
proc ::yowl::tables::check_power {cell tables} {
    if {![dict exists $tables internal_power]} {
        return
    }
    set power [dict get $tables internal_power]
    if {![is_dict $power]} {
        fail "$cell: internal_power is not a dict of arcs"
    }
    set pins [dict get $tables pins]
    set seen {}
    dict for {arc groups} $power {
        set input [expr {$arc eq "inputs"}]
        if {!$input && ![dict exists $tables timing $arc]} {
            fail "$cell: internal_power of $arc, which has no timing groups"
        }
        foreach group $groups {
            if {![is_dict $group] || [lsort [dict keys $group]] ne {index_1 index_2 pin related_pin tables when}} {
                fail "$cell: an internal_power group of $arc is not {pin related_pin when index_1 index_2 tables}"
            }
            set pin [dict get $group pin]
            set where "$cell pin $pin internal_power of $arc"
            set direction [expr {$input ? "input" : "output"}]
            if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne $direction} {
                fail "$where: $pin is not an $direction"
            }
            set related [dict get $group related_pin]
            if {$input} {
                if {$related ne "" || [dict get $group index_2] ne ""} {
                    fail "$where: an input's internal power has neither related_pin nor index_2"
                }
            } elseif {![dict exists $pins $related] || [dict get $pins $related direction] ne "input"} {
                fail "$where: related_pin $related is not an input"
            }
            check_text $where when [dict get $group when]
            set group_tables [dict get $group tables]
            if {![is_dict $group_tables] || ![dict size $group_tables]} {
                fail "$where: tables are empty or not a dict"
            }
            check_index $where index_1 [dict get $group index_1] 1
            if {!$input} {
                check_index $where index_2 [dict get $group index_2] 0
            }
            dict for {kind values} $group_tables {
                if {$kind ni {rise_power fall_power}} {
                    fail "$where: $kind is not a power table"
                }
                check_values "$where table $kind" $kind $values [dict get $group index_1] [dict get $group index_2] 0

                # the writer merges the tables of one pin, related pin and when into one group
                set key [list $pin $related [dict get $group when] $kind]
                if {[dict exists $seen $key]} {
                    fail "$cell pin $pin: $kind related to '$related' when [dict get $group when] comes from both [dict get $seen $key] and $arc"
                }
                dict set seen $key $arc
            }
        }
    }
}

# leakage_power: one {when W value V} a state, in the library's leakage_power_unit, with their
# mean as cell_leakage_power
proc ::yowl::tables::check_leakage {cell tables} {
    set present [lmap key {leakage_power cell_leakage_power} {dict exists $tables $key}]
    if {$present eq {0 0}} {
        return
    }
    if {$present ne {1 1}} {
        fail "$cell: leakage_power and cell_leakage_power must come together"
    }
    set states [dict get $tables leakage_power]
    if {[catch {llength $states}] || [llength $states] == 0} {
        fail "$cell: leakage_power holds no state"
    }
    set seen {}
    foreach state $states {
        if {![is_dict $state] || [lsort [dict keys $state]] ne {value when}} {
            fail "$cell: a leakage_power state is not {when W value V}"
        }
        set when [dict get $state when]
        check_text "$cell leakage_power" when $when
        if {$when in $seen} {
            fail "$cell: leakage_power when $when is written twice"
        }
        lappend seen $when
        if {![finite [dict get $state value]] || [dict get $state value] <= 0} {
            fail "$cell: leakage_power when $when is '[dict get $state value]', not a positive number"
        }
    }
    set mean [dict get $tables cell_leakage_power]
    if {![finite $mean] || $mean <= 0} {
        fail "$cell: cell_leakage_power '$mean' is not a positive number"
    }
}
