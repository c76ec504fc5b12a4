# Cell descriptions: cells/SHORT.tcl, checked key by key before anything reads them
namespace eval ::yowl::cells {
    namespace path ::yowl::util

    variable prefix sky130_fd_sc_hd__
    variable required {cell inputs outputs functions storage arcs}
    variable optional {clocks leakage constraints cell_attributes pin_attributes}
    variable arc_keys {pin related_pin timing_type timing_sense when sdf_cond init phases}
    variable arc_optional {free shares_event}
    variable constraint_keys {pin related_pin timing_type when sdf_cond}
    variable case_keys {init phases related constrained outcome}
    variable case_optional {state carrier}
    variable leakage_keys {state write order unreachable nodes}

    # Liberty attributes the writer copies as given
    variable cell_attribute_keys {clock_gating_integrated_cell}
    variable pin_attribute_keys {clock_gate_clock_pin clock_gate_enable_pin clock_gate_out_pin clock_gate_test_pin}
}

proc ::yowl::cells::short_name {cell} {
    variable prefix
    if {![string match $prefix* $cell]} {
        fail "cell $cell is not a $prefix cell"
    }
    return [string range $cell [string length $prefix] end]
}

# a description is plain data: a Tcl dict in cells/SHORT.tcl
proc ::yowl::cells::load {cell} {
    set path [file join $::yowl::root cells [short_name $cell].tcl]
    set description [read_dict $path]
    check $description $path
    return $description
}

# Structure first, then what needs a checked storage group, so each message points at the
# first damaged key. Any other error is turned into one naming the file, because a value of
# an unforeseen shape must not end in a Tcl trace.
proc ::yowl::cells::check {description path} {
    if {[catch {check_description $description $path} message options]} {
        if {[dict get $options -errorcode] eq "YOWL"} {
            return -code error -errorcode YOWL $message
        }
        fail "$path: the description does not read ($message)"
    }
}

proc ::yowl::cells::check_description {description path} {
    variable required
    variable optional
    check_keys $path $description $required $optional
    check_pins $path $description

    dict for {name arc} [dict_of "$path: arcs" [dict get $description arcs]] {
        check_arc $path $description $name $arc
    }
    set preconditions {}
    if {[dict exists $description constraints]} {
        dict for {name constraint} [dict_of "$path: constraints" [dict get $description constraints]] {
            lappend preconditions {*}[check_constraint $description $path $name $constraint]
        }
    }

    check_storage $path $description
    check_functions $path $description
    if {[dict exists $description leakage]} {
        check_leakage $path $description
    }
    check_attributes $path $description

    foreach {where init phases} $preconditions {
        check_writes $where [dict get $description storage] $init $phases {}
    }
}

proc ::yowl::cells::dict_of {where value} {
    if {[catch {dict size $value} size]} {
        fail "$where is not a dict"
    }
    if {[llength $value] != 2 * $size} {
        fail "$where gives a key twice"
    }
    return $value
}

proc ::yowl::cells::list_of {where value} {
    if {[catch {llength $value}]} {
        fail "$where is not a list"
    }
    return $value
}

# every key of REQUIRED present, and none outside REQUIRED and OPTIONAL
proc ::yowl::cells::check_keys {where value required optional} {
    dict_of $where $value
    foreach key $required {
        if {![dict exists $value $key]} {
            fail "$where has no '$key'"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni [concat $required $optional]} {
            fail "$where has an unknown key '$key'"
        }
    }
}

# inputs and outputs apart and never empty, clocks among the inputs
proc ::yowl::cells::check_pins {path description} {
    set inputs [dict get $description inputs]
    set clocks [expr {[dict exists $description clocks] ? [dict get $description clocks] : {}}]
    foreach section {inputs outputs clocks} names [list $inputs [dict get $description outputs] $clocks] {
        if {$section ne "clocks" && ![llength [list_of "$path: $section" $names]]} {
            fail "$path: $section is empty"
        }
        foreach name [list_of "$path: $section" $names] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || [llength [lsearch -all -exact $names $name]] != 1} {
                fail "$path: $section: '$name' is not a pin name given once"
            }
            if {$section ne "inputs" && ($name in $inputs) != ($section eq "clocks")} {
                fail "$path: $section: $name is [expr {$section eq "clocks" ? "not " : ""}]an input"
            }
        }
    }
}

# Expressions go through the evaluator of the leakage states with every name at 0, which
# parses them exactly as measuring will.
proc ::yowl::cells::check_expression {where expression names what} {
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
        if {$name ni $names} {
            fail "$where '$expression' names $name, which is not $what"
        }
    }
    set levels [concat {*}[lmap name $names {list $name 0}]]
    if {[catch {::yowl::leakage::evaluate $expression $levels}]} {
        fail "$where '$expression' does not parse"
    }
}

# an SDF condition is empty or the when's expression with && and ||
proc ::yowl::cells::check_sdf {where condition pins} {
    if {$condition ne ""} {
        check_expression $where [string map {&& & || |} $condition] $pins "a pin of the cell"
    }
}

# A level is 0, 1 or @NAME with NAME one of BOUND. With BOUND empty, WHY says why @NAME
# cannot be used there; otherwise WHY names what BOUND holds.
proc ::yowl::cells::check_level {where pin level bound why} {
    if {$level in {0 1}} {
        return
    }
    if {![regexp {^@([A-Za-z_][A-Za-z0-9_]*)$} $level -> name]} {
        fail "$where: level '$level' of $pin is not 0, 1 or @PIN"
    }
    if {$name ni $bound} {
        fail "$where: level '$level' of $pin [expr {[llength $bound] ? "names $name, which is not $why" : "is not 0 or 1 ($why)"}]"
    }
}

proc ::yowl::cells::check_init {where init inputs bound why} {
    dict for {pin level} [dict_of "$where: init" $init] {
        if {$pin ni $inputs} {
            fail "$where: init has an unknown key '$pin'"
        }
        check_level "$where: init" $pin $level $bound $why
    }
    foreach pin $inputs {
        if {![dict exists $init $pin]} {
            fail "$where: init does not start input $pin"
        }
    }
}

# each phase a dict of input levels, and measure {OUTPUT rise|fall} where MEASURED allows it
proc ::yowl::cells::check_phases {where phases description bound why measured} {
    set index 0
    foreach phase [list_of "$where: phases" $phases] {
        set at "$where: phase $index"
        dict for {key value} [dict_of $at $phase] {
            if {$key eq "measure" && $measured} {
                check_measure $at $value [dict get $description outputs]
            } elseif {$key in [dict get $description inputs]} {
                check_level $at $key $value $bound $why
            } else {
                fail "$at has an unknown key '$key'"
            }
        }
        incr index
    }
}

proc ::yowl::cells::check_measure {where measure outputs} {
    if {[catch {llength $measure} count] || $count != 2 || [lindex $measure 0] ni $outputs} {
        fail "$where: measure '$measure' is not an output and a direction"
    }
    if {[lindex $measure 1] ni {rise fall}} {
        fail "$where: measure direction '[lindex $measure 1]' is not rise or fall"
    }
}

# levels after init and after each phase, every @NAME taken from VALUES
proc ::yowl::cells::walk {init phases values} {
    set resolve {{levels values} {
        dict map {pin level} $levels {
            expr {[string index $level 0] eq "@" ? [dict get $values [string range $level 1 end]] : $level}
        }
    }}
    set current [apply $resolve $init $values]
    set steps [list $current]
    foreach phase $phases {
        set current [dict merge $current [apply $resolve [dict remove $phase measure] $values]]
        lappend steps $current
    }
    return $steps
}

# Whether the step from BEFORE to AFTER writes the stored state: a clear or preset asserted,
# an ff's storing clock edge, or a latch's enable edge or data move while open. A clock or
# enable edge while clear or preset is held stores nothing, because the control wins.
proc ::yowl::cells::writes {storage before after} {
    set held 0
    foreach key {clear preset} {
        if {[dict exists $storage $key]} {
            set was [::yowl::leakage::evaluate [dict get $storage $key] $before]
            set is [::yowl::leakage::evaluate [dict get $storage $key] $after]
            if {$is && !$was} {
                return 1
            }
            set held [expr {$held || $is}]
        }
    }
    if {$held} {
        return 0
    }
    if {[dict get $storage kind] eq "ff"} {
        set clock [dict get $storage clocked_on]
        return [expr {![::yowl::leakage::evaluate $clock $before] && [::yowl::leakage::evaluate $clock $after]}]
    }
    set open [::yowl::leakage::evaluate [dict get $storage enable] $after]
    if {$open != [::yowl::leakage::evaluate [dict get $storage enable] $before]} {
        return 1
    }
    set data [dict get $storage data_in]
    return [expr {$open && [::yowl::leakage::evaluate $data $before] != [::yowl::leakage::evaluate $data $after]}]
}

# Every stored state is written through the inputs, because one left to the DC solution can
# leave floating stack nodes at a level no running design shows.
proc ::yowl::cells::check_writes {where storage init phases values} {
    set steps [walk $init $phases $values]
    for {set index 1} {$index < [llength $steps]} {incr index} {
        if {[writes $storage [lindex $steps $index-1] [lindex $steps $index]]} {
            return
        }
    }
    set edges [expr {[dict get $storage kind] eq "ff" ? "storing clock edge" : "enable edge, data move through the open latch"}]
    fail "$where writes no stored state (no $edges, clear or preset in its phases)"
}

proc ::yowl::cells::check_arc {path description name arc} {
    variable arc_keys
    variable arc_optional
    set where "$path: arc $name"
    check_keys $where $arc $arc_keys $arc_optional
    set inputs [dict get $description inputs]
    set pins [concat $inputs [set outputs [dict get $description outputs]]]
    if {[dict get $arc pin] ni $outputs} {
        fail "$where: pin '[dict get $arc pin]' is not an output"
    }
    set related [dict get $arc related_pin]
    if {$related ni $inputs} {
        fail "$where: related_pin '$related' is not an input"
    }
    if {[dict get $arc timing_type] ni [dict get $::yowl::tables::timing_types delay]
        || [dict get $arc timing_sense] ni {positive_unate negative_unate non_unate}} {
        fail "$where: '[dict get $arc timing_type] [dict get $arc timing_sense]' is not a delay timing type and a unateness"
    }
    set free {}
    if {[dict exists $arc free]} {
        foreach pin [list_of "$where: free" [dict get $arc free]] {
            if {$pin ni $inputs || $pin eq $related || $pin in $free} {
                fail "$where: free input '$pin' is not an input other than $related, given once"
            }
            lappend free $pin
        }
    }
    check_expression "$where: when" [dict get $arc when] $pins "a pin of the cell"
    check_sdf "$where: sdf_cond" [dict get $arc sdf_cond] $pins
    check_init $where [dict get $arc init] $inputs {} "an arc starts from fixed levels"
    check_phases $where [dict get $arc phases] $description $free "a free input of the arc" 1

    if {[dict exists $arc shares_event]} {
        set other [dict get $arc shares_event]
        if {$other eq $name || ![dict exists $description arcs $other] || [dict exists $description arcs $other shares_event]
            || [lmap key {related_pin timing_type} {dict get $description arcs $other $key}] ne [list $related [dict get $arc timing_type]]} {
            fail "$where: shares_event '$other' is not another arc of the same related pin and timing type that carries its own event"
        }
    }
    set measured [lsearch -all [lmap phase [dict get $arc phases] {dict exists $phase measure}] 1]
    if {![llength $measured]} {
        fail "$where measures no output edge"
    }
    foreach levels [::yowl::side::combinations $free] {
        set steps [walk [dict get $arc init] [dict get $arc phases] $levels]
        foreach index $measured {
            if {[dict get [lindex $steps $index] $related] == [dict get [lindex $steps $index+1] $related]} {
                fail "$where: phase $index measures '[dict get [lindex [dict get $arc phases] $index] measure]' but does not move $related"
            }
        }
    }
}

# A constraint case takes levels 0 and 1 only, because the bisection hands its init and phases
# to the timeline as they stand and resolves no @PIN. Returns each case's where, init and
# phases, whose writes are checked once the storage group is.
proc ::yowl::cells::check_constraint {description path name constraint} {
    variable constraint_keys
    variable case_keys
    variable case_optional
    set preconditions {}
    set inputs [dict get $description inputs]
    set pins [concat $inputs [dict get $description outputs]]
    set where "$path: constraint $name"
    check_keys $where $constraint $constraint_keys {rise_constraint fall_constraint}
    set timing_type [dict get $constraint timing_type]
    if {$timing_type ni [dict get $::yowl::tables::timing_types constraint]} {
        fail "$where: timing_type $timing_type is not a constraint"
    }
    foreach pin [list [dict get $constraint pin] [dict get $constraint related_pin]] {
        if {$pin ni $inputs} {
            fail "$where names $pin, which is not an input"
        }
    }
    check_expression "$where: when" [dict get $constraint when] $pins "a pin of the cell"
    check_sdf "$where: sdf_cond" [dict get $constraint sdf_cond] $pins

    set kinds 0
    foreach kind {rise_constraint fall_constraint} {
        if {![dict exists $constraint $kind]} {
            continue
        }
        incr kinds
        set number 0
        foreach case [list_of "$where: $kind" [dict get $constraint $kind]] {
            set at "$where $kind case $number"
            check_keys $at $case $case_keys $case_optional
            set fixed "a constraint case names no stored value"
            check_init $at [dict get $case init] $inputs {} $fixed
            check_phases $at [dict get $case phases] $description {} $fixed 0
            foreach edge {related constrained} {
                set value [dict get $case $edge]
                if {[catch {llength $value} count] || $count != 2
                    || [lindex $value 0] ni $inputs || [lindex $value 1] ni {0 1}} {
                    fail "$at: $edge edge '$value' is not an input and a level 0 or 1"
                }
            }
            if {[lindex [dict get $case related] 0] ne [dict get $constraint related_pin]
                || [lindex [dict get $case constrained] 0] ne [dict get $constraint pin]} {
                fail "$at does not move [dict get $constraint related_pin] and then [dict get $constraint pin]"
            }
            # the edges must be the ones the table and the timing type name
            set rising [expr {$kind eq "rise_constraint"}]
            if {$timing_type eq "min_pulse_width"} {
                set wanted [list $rising [expr {!$rising}]]
            } else {
                set wanted [list [string match *_rising $timing_type] $rising]
            }
            if {[list [lindex [dict get $case related] 1] [lindex [dict get $case constrained] 1]] ne $wanted} {
                fail "$at: edges '[dict get $case related]' and '[dict get $case constrained]' do not match $timing_type $kind"
            }
            set outcome [dict get $case outcome]
            if {[catch {llength $outcome} count] || $count != 2
                || [lindex $outcome 0] ni [dict get $description outputs] || [lindex $outcome 1] ni {rise fall low high}} {
                fail "$at: outcome '$outcome' is not an output and rise, fall, low or high"
            }
            if {[dict exists $case state]} {
                check_expression "$at: state" [dict get $case state] $pins "a pin of the cell"
            }
            if {[dict exists $case carrier] && [dict get $case carrier] ni {related constrained}} {
                fail "$at: carrier '[dict get $case carrier]' is neither related nor constrained"
            }
            lappend preconditions "$at: the precondition" [dict get $case init] [dict get $case phases]
            incr number
        }
        if {!$number} {
            fail "$where has no case under $kind"
        }
    }
    if {!$kinds} {
        fail "$where has neither rise_constraint nor fall_constraint"
    }
    return $preconditions
}

proc ::yowl::cells::check_storage {path description} {
    set where "$path: storage"
    set storage [dict_of $where [dict get $description storage]]
    set kind [expr {[dict exists $storage kind] ? [dict get $storage kind] : ""}]
    if {![dict exists $::yowl::tables::storage_keys $kind]} {
        fail "$where: kind '$kind' is not ff or latch"
    }
    set keys [dict get $::yowl::tables::storage_keys $kind]
    check_keys $where $storage [concat kind names [dict get $keys required]] [dict get $keys optional]

    set inputs [dict get $description inputs]
    set names [list_of "$where: names" [dict get $storage names]]
    if {[llength $names] != 2 || [lindex $names 0] eq [lindex $names 1]} {
        fail "$where: names '$names' are not two state variables"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || $name in [concat $inputs [dict get $description outputs]]} {
            fail "$where: state variable '$name' is not a name apart from the pins"
        }
    }
    # only next_state follows the stored value; the controls are inputs alone
    foreach key {clocked_on next_state enable data_in clear preset} {
        if {[dict exists $storage $key]} {
            set next [expr {$key eq "next_state"}]
            check_expression "$where: $key" [dict get $storage $key] [concat $inputs [expr {$next ? $names : {}}]] \
                [expr {$next ? "an input or a state variable" : "an input"}]
        }
    }
}

proc ::yowl::cells::check_functions {path description} {
    set where "$path: functions"
    set functions [dict get $description functions]
    check_keys $where $functions [dict get $description outputs] {}
    set names [concat [dict get $description inputs] [dict get $description storage names]]
    dict for {output expression} $functions {
        check_expression "$where: $output" $expression $names "an input or a state variable"
    }
}

# every pin and the state may appear in the leakage expressions, since a state is one level of each
proc ::yowl::cells::check_leakage {path description} {
    variable leakage_keys
    set where "$path: leakage"
    set leakage [dict get $description leakage]
    check_keys $where $leakage $leakage_keys {}
    set inputs [dict get $description inputs]
    set state [dict get $leakage state]
    if {$state ni [dict get $description outputs]} {
        fail "$where: state '$state' is not an output"
    }
    set names [concat $inputs [list $state]]
    set what "an input or the leakage state $state"

    set write [dict get $leakage write]
    check_keys "$where: write" $write {init phases} {}
    check_init "$where: write" [dict get $write init] $inputs [list $state] "the leakage state $state"
    check_phases "$where: write" [dict get $write phases] $description [list $state] "the leakage state $state" 0

    set order {}
    foreach pin [list_of "$where: order" [dict get $leakage order]] {
        if {$pin ni $inputs || $pin in $order} {
            fail "$where: order names '$pin', which is not an input given once"
        }
        lappend order $pin
    }
    check_expression "$where: unreachable" [dict get $leakage unreachable] $names $what
    set nodes [dict_of "$where: nodes" [dict get $leakage nodes]]
    if {![dict size $nodes]} {
        fail "$where: nodes is empty"
    }
    dict for {node expression} $nodes {
        check_expression "$where: nodes: $node" $expression $names $what
    }

    foreach stored {0 1} {
        check_writes "$where: write with $state at $stored" [dict get $description storage] \
            [dict get $write init] [dict get $write phases] [dict create $state $stored]
    }
}

proc ::yowl::cells::check_attributes {path description} {
    variable cell_attribute_keys
    variable pin_attribute_keys
    if {[dict exists $description cell_attributes]} {
        check_keys "$path: cell_attributes" [dict get $description cell_attributes] {} $cell_attribute_keys
    }
    if {[dict exists $description pin_attributes]} {
        set where "$path: pin_attributes"
        set pins [concat [dict get $description inputs] [dict get $description outputs]]
        dict for {pin attributes} [dict_of $where [dict get $description pin_attributes]] {
            if {$pin ni $pins} {
                fail "$where: '$pin' is not a pin of the cell"
            }
            check_keys "$where: $pin" $attributes {} $pin_attribute_keys
            dict for {name value} $attributes {
                if {$value ni {true false}} {
                    fail "$where: $pin: $name '$value' is not true or false"
                }
            }
        }
    }
}
