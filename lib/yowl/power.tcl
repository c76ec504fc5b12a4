# Internal power: the energy of each measured edge, from the delay runs
namespace eval ::yowl::power {
    namespace path ::yowl::util

    # an input edge's phase lasts its ramp and this long
    variable settle 1e-9
    variable step 10e-12
}

# The internal_power group of one timing group: rise_power and fall_power on its index, in pJ
# (capacitive_load_unit times voltage_unit squared), each the edge's energy less LEAKAGE (W)
# over its window
proc ::yowl::power::group {timing leakage} {
    if {![dict exists $timing power]} {
        fail "[::yowl::tables::arc_label $timing]: no edge energy measured"
    }
    set power [dict get $timing power]
    set tables {}
    foreach direction {rise fall} {
        if {![dict exists $power ${direction}_power]} {
            continue
        }
        set rows {}
        foreach energies [dict get $power ${direction}_power] windows [dict get $power ${direction}_window] {
            # pJ per ns of 1 W is 1000
            lappend rows [lmap energy $energies window $windows {expr {$energy - 1e3 * $leakage * $window}}]
        }
        dict set tables ${direction}_power $rows
    }
    if {![dict size $tables]} {
        fail "[::yowl::tables::arc_label $timing]: no edge energy measured"
    }
    return [dict create pin [dict get $timing pin] related_pin [dict get $timing related_pin] when [dict get $timing when] \
        index_1 [dict get $timing index_1] index_2 [dict get $timing index_2] tables $tables]
}

# An output whose edge comes with another output's on the same clock event, as Q_N with Q,
# keeps only its energy above its lightest load, since a reader adds both outputs' groups and
# the other one carries the event itself
proc ::yowl::power::above_lightest {group} {
    set tables {}
    dict for {kind rows} [dict get $group tables] {
        dict set tables $kind [lmap row $rows {
            set lightest [lindex $row 0]
            lmap energy $row {expr {$energy - $lightest}}
        }]
    }
    return [dict replace $group tables $tables]
}

# Input pins: each pin toggles (to the other level and back) in the reachable states of the cell
# that count for it, at every slew of the output's index. A state is kept when no output leaves
# its rail over either edge; the pin's rise_power and fall_power are the mean over those states.
proc ::yowl::power::input_points {setup pin} {
    set description [dict get $setup description]
    set leakage [dict get $description leakage]
    lassign [::yowl::leakage::states $description] states
    set sequences {}
    foreach state $states {
        set levels [dict get $state levels]
        set sequence [::yowl::leakage::sequence $leakage $levels]
        set level [dict get $levels $pin]
        dict lappend sequence phases [list $pin [expr {!$level}]] [list $pin $level]
        lappend sequences [list $state $sequence [expr {$level ? "fall" : "rise"}]]
    }
    return $sequences
}

# one deck per state: every slew of INDEX in turn
proc ::yowl::power::input_job {setup pin state sequence slews label} {
    variable settle
    variable step
    set context [dict get $setup context]
    set header [dict get $setup header]
    set description [dict get $setup description]
    set vdd [dict get $context vdd]
    set supplies [::yowl::edge::supplies $context]
    set output [lindex [dict get $description outputs] 0]

    set control {}
    set expected {}
    set sentinels {}
    set windows {}
    set number 0
    foreach slew $slews {
        set ramp [::yowl::edge::ramp [expr {$slew * 1e-9}] $header]
        set timeline [::yowl::deck::timeline $sequence $pin $ramp $settle \
            [::yowl::edge::ramp $::yowl::edge::side_slew $header] $::yowl::bisect::side_settle]
        lassign [::yowl::deck::sources $timeline $vdd] sources params
        dict set params [::yowl::deck::load_param $output] [expr {[lindex [dict get $setup facts indices $output index_2] 0] * 1e-12}]
        set name p$number
        set stop [dict get $timeline stop]
        set starts [dict get $timeline starts]
        lappend control {*}[::yowl::deck::alter_lines $params] reset \
            "tran [::yowl::deck::spice_value $step] [::yowl::deck::spice_value $stop] 0 [::yowl::deck::spice_value $step]"
        set edges {}
        foreach edge {0 1} phase [list [expr {[llength $starts] - 3}] [expr {[llength $starts] - 2}]] {
            set from [lindex $starts $phase]
            set to [expr {[lindex $starts [expr {$phase + 1}]] - $step}]
            foreach supply [dict keys $supplies] {
                set measure ${name}_e${edge}_q_[string tolower $supply]
                lappend control "meas tran $measure INTEG i(v[string tolower $supply]) FROM=[::yowl::deck::spice_value $from] TO=[::yowl::deck::spice_value $to]"
                lappend expected $measure
            }
            lappend edges [expr {($to - $from) * 1e9}]
        }
        set from [::yowl::deck::spice_value [lindex $starts end-2]]
        set to [::yowl::deck::spice_value [expr {$stop - $step}]]
        foreach output_pin [dict get $description outputs] {
            foreach extreme {max min} {
                set measure ${name}_[string tolower $output_pin]_$extreme
                lappend control "meas tran $measure [string toupper $extreme] v($output_pin) FROM=$from TO=$to"
                lappend expected $measure
            }
        }
        lappend control {*}[::yowl::deck::sentinel $name]
        dict set sentinels $name $stop
        lappend windows $edges
        incr number
    }
    set deck [::yowl::deck::edge_deck $context $pin-power [dict get $state when] $output $params $sources $control]
    return [dict create deck $deck expected $expected sentinels $sentinels windows $windows supplies $supplies \
        label "$label $pin power [dict get $state when]"]
}

# An output stayed at its rail when its max and min over both edges lie within 10 % of one rail
proc ::yowl::power::quiet {values name outputs vdd} {
    foreach output $outputs {
        set key [string tolower ${name}_${output}]
        foreach extreme {max min} {
            if {![dict exists $values ${key}_$extreme] || ![finite [dict get $values ${key}_$extreme]]} {
                fail "$name: no $extreme of $output"
            }
        }
        set high [dict get $values ${key}_max]
        set low [dict get $values ${key}_min]
        if {!($high < 0.1 * $vdd || $low > 0.9 * $vdd)} {
            return 0
        }
    }
    return 1
}

# mean over states, slew by slew, of each state's DIRECTION row
proc ::yowl::power::state_mean {states direction} {
    if {![llength $states]} {
        fail "no state to average"
    }
    set sums {}
    foreach rows $states {
        set row [dict get $rows $direction]
        if {![llength $sums]} {
            set sums [lrepeat [llength $row] 0.0]
        }
        if {[llength $row] != [llength $sums]} {
            fail "states hold rows of [llength $sums] and [llength $row] slews"
        }
        set sums [lmap sum $sums value $row {expr {$sum + $value}}]
    }
    return [lmap sum $sums {expr {$sum / [llength $states]}}]
}

# Whether a state gives PIN its power. A clock or an asynchronous control counts in every state,
# and other pins skip the states where clear or preset is asserted, which fight the storage on
# every edge and are no normal operation. A data pin counts only where its edge moves a storage
# node: while the storage is closed the edge costs little, and its real cost comes at the next
# clock edge, where no table would hold it.
proc ::yowl::power::counts {description pin levels} {
    set storage [dict get $description storage]
    set controls {}
    foreach key {clear preset} {
        if {[dict exists $storage $key]} {
            lappend controls [dict get $storage $key]
        }
    }
    set control_pins [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [join $controls " "]]
    if {$pin in $control_pins} {
        return 1
    }
    foreach expression $controls {
        if {[::yowl::leakage::evaluate $expression $levels]} {
            return 0
        }
    }
    if {$pin in [dict get $description clocks]} {
        return 1
    }
    set flipped [dict replace $levels $pin [expr {![dict get $levels $pin]}]]
    dict for {node expression} [dict get $description leakage nodes] {
        if {[::yowl::leakage::evaluate $expression $levels] != [::yowl::leakage::evaluate $expression $flipped]} {
            return 1
        }
    }
    return 0
}

# internal_power groups of every input: {pin related_pin {} when 1 index_1 slews index_2 {} tables}
proc ::yowl::power::inputs {setup leakage} {
    set description [dict get $setup description]
    set vdd [dict get $setup context vdd]
    set jobs {}
    set owners {}
    foreach pin [dict get $description inputs] {
        set slews [dict get $setup facts indices [lindex [dict get $description outputs] 0] index_1]
        foreach entry [input_points $setup $pin] {
            lassign $entry state sequence first
            if {![counts $description $pin [dict get $state levels]]} {
                continue
            }
            lappend jobs [input_job $setup $pin $state $sequence $slews [dict get $setup label]]
            lappend owners [list $pin $first $slews]
        }
    }
    set results [::yowl::spice::run_all $jobs]

    set energies {}
    foreach job $jobs owner $owners values $results {
        lassign $owner pin first slews
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        set quiet 1
        set rows {rise {} fall {}}
        foreach windows [dict get $job windows] number [lsearch -all $slews *] {
            if {![quiet $values p$number [dict get $description outputs] $vdd]} {
                set quiet 0
                break
            }
            foreach direction [list $first $second] edge {0 1} window $windows {
                set energy [dict get [::yowl::edge::energy $values p${number}_e$edge [dict get $job supplies] $direction 0 $vdd $window] energy]
                dict lappend rows $direction [expr {$energy - 1e3 * $leakage * $window}]
            }
        }
        if {$quiet} {
            dict lappend energies $pin $rows
        }
    }

    set groups {}
    set report {}
    foreach pin [dict get $description inputs] {
        if {![dict exists $energies $pin]} {
            fail "[dict get $description cell] $pin: no state where its edges leave every output still"
        }
        set slews [dict get $setup facts indices [lindex [dict get $description outputs] 0] index_1]
        set tables {}
        foreach direction {rise fall} {
            dict set tables ${direction}_power [state_mean [dict get $energies $pin] $direction]
        }
        lappend groups [dict create pin $pin related_pin {} when 1 index_1 $slews index_2 {} tables $tables]
        lappend report "$pin: mean of the [llength [dict get $energies $pin]] states where its edges leave every output still"
    }
    return [list $groups $report]
}
