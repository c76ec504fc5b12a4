namespace eval ::yowl::cells {
    variable prefix sky130_fd_sc_hd__
    variable required {cell inputs outputs functions storage arcs}
    variable optional {clocks leakage constraints cell_attributes pin_attributes}
    variable arc_keys {pin related_pin timing_type timing_sense when sdf_cond init phases}
    variable arc_optional {free}
    variable constraint_keys {pin related_pin timing_type when sdf_cond}
    variable case_keys {init phases related constrained outcome}
}

proc ::yowl::cells::short_name {cell} {
    variable prefix
    if {![string match $prefix* $cell]} {
        ::yowl::util::fail "cell $cell is not a $prefix cell"
    }
    return [string range $cell [string length $prefix] end]
}

# a description is plain data: a Tcl dict in cells/SHORT.tcl
proc ::yowl::cells::load {cell} {
    set path [file join $::yowl::root cells [short_name $cell].tcl]
    set description [::yowl::util::read_dict $path]
    check $description $path
    return $description
}

# every key of REQUIRED present, and none outside REQUIRED and OPTIONAL
proc ::yowl::cells::check_keys {where value required optional} {
    foreach key $required {
        if {![dict exists $value $key]} {
            ::yowl::util::fail "$where has no '$key'"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni [concat $required $optional]} {
            ::yowl::util::fail "$where has an unknown key '$key'"
        }
    }
}

# A mistyped key is refused, because a key nothing reads would drop its section unnoticed
proc ::yowl::cells::check {description path} {
    variable required
    variable optional
    variable arc_keys
    variable arc_optional
    check_keys $path $description $required $optional
    set inputs [dict get $description inputs]
    dict for {name arc} [dict get $description arcs] {
        check_keys "$path: arc $name" $arc $arc_keys $arc_optional
        set free [expr {[dict exists $arc free] ? [dict get $arc free] : {}}]
        foreach pin [concat [dict get $arc related_pin] $free [dict keys [dict get $arc init]]] {
            if {$pin ni $inputs} {
                ::yowl::util::fail "$path: arc $name names $pin, which is not an input"
            }
        }
        if {[lsort [dict keys [dict get $arc init]]] ne [lsort $inputs]} {
            ::yowl::util::fail "$path: arc $name does not start every input"
        }
        set measured 0
        foreach phase [dict get $arc phases] {
            if {[dict exists $phase measure]} {
                incr measured
            }
        }
        if {!$measured} {
            ::yowl::util::fail "$path: arc $name measures no output edge"
        }
    }
    if {[dict exists $description constraints]} {
        dict for {name constraint} [dict get $description constraints] {
            check_constraint $description $path $name $constraint
        }
    }
}

proc ::yowl::cells::check_constraint {description path name constraint} {
    variable constraint_keys
    variable case_keys
    set inputs [dict get $description inputs]
    set where "$path: constraint $name"
    check_keys $where $constraint $constraint_keys {rise_constraint fall_constraint}
    if {[dict get $constraint timing_type] ni [dict get $::yowl::tables::timing_types constraint]} {
        ::yowl::util::fail "$where: timing_type [dict get $constraint timing_type] is not a constraint"
    }
    foreach pin [list [dict get $constraint pin] [dict get $constraint related_pin]] {
        if {$pin ni $inputs} {
            ::yowl::util::fail "$where names $pin, which is not an input"
        }
    }
    set kinds 0
    foreach kind {rise_constraint fall_constraint} {
        if {![dict exists $constraint $kind]} {
            continue
        }
        incr kinds
        set number 0
        foreach case [dict get $constraint $kind] {
            set at "$where $kind case $number"
            check_keys $at $case $case_keys {state carrier}
            if {[lsort [dict keys [dict get $case init]]] ne [lsort $inputs]} {
                ::yowl::util::fail "$at does not start every input"
            }
            foreach edge {related constrained} {
                lassign [dict get $case $edge] pin level
                if {$pin ni $inputs || $level ni {0 1}} {
                    ::yowl::util::fail "$at: $edge edge '[dict get $case $edge]' is not an input and a level"
                }
            }
            if {[lindex [dict get $case related] 0] ne [dict get $constraint related_pin]
                || [lindex [dict get $case constrained] 0] ne [dict get $constraint pin]} {
                ::yowl::util::fail "$at does not move [dict get $constraint related_pin] and then [dict get $constraint pin]"
            }
            # the edges must be the ones the table and the timing type name
            set rising [expr {$kind eq "rise_constraint"}]
            set timing_type [dict get $constraint timing_type]
            if {$timing_type eq "min_pulse_width"} {
                set wanted [list $rising [expr {!$rising}]]
            } else {
                set wanted [list [string match *_rising $timing_type] $rising]
            }
            if {[list [lindex [dict get $case related] 1] [lindex [dict get $case constrained] 1]] ne $wanted} {
                ::yowl::util::fail "$at: edges '[dict get $case related]' and '[dict get $case constrained]' do not match $timing_type $kind"
            }
            lassign [dict get $case outcome] output outcome
            if {$output ni [dict get $description outputs] || $outcome ni {rise fall low high}} {
                ::yowl::util::fail "$at: outcome '[dict get $case outcome]' is not an output and rise, fall, low or high"
            }
            if {[dict exists $case carrier] && [dict get $case carrier] ni {related constrained}} {
                ::yowl::util::fail "$at: carrier '[dict get $case carrier]' is neither related nor constrained"
            }
            incr number
        }
        if {!$number} {
            ::yowl::util::fail "$where has no case under $kind"
        }
    }
    if {!$kinds} {
        ::yowl::util::fail "$where has neither rise_constraint nor fall_constraint"
    }
}
