namespace eval ::yowl::cells {
    variable prefix sky130_fd_sc_hd__
    variable required {cell inputs outputs functions storage arcs}
    variable arc_keys {pin related_pin timing_type timing_sense when sdf_cond init phases}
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

proc ::yowl::cells::check {description path} {
    variable required
    variable arc_keys
    foreach key $required {
        if {![dict exists $description $key]} {
            ::yowl::util::fail "$path: missing '$key'"
        }
    }
    set inputs [dict get $description inputs]
    dict for {name arc} [dict get $description arcs] {
        foreach key $arc_keys {
            if {![dict exists $arc $key]} {
                ::yowl::util::fail "$path: arc $name has no '$key'"
            }
        }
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
}
