namespace eval ::yowl::deck {
    variable lead 0.2e-9
}

proc ::yowl::deck::template {name} {
    return [::yowl::util::read_file [file join $::yowl::root templates $name.sp]]
}

# fill @NAME@ fields; a field left over means a template and its caller disagree
proc ::yowl::deck::render {text mapping} {
    set pairs {}
    dict for {field value} $mapping {
        lappend pairs @$field@ $value
    }
    set deck [string map $pairs $text]
    if {[regexp {@[A-Z]+@} $deck field]} {
        ::yowl::util::fail "deck field $field has no value"
    }
    return $deck
}

proc ::yowl::deck::number {value} {
    return [format %.6e $value]
}

# fields every deck shares: models, netlist, supplies, ports
# NETLIST is either the build copy's text (characterisation) or the kit file (fresh checks)
proc ::yowl::deck::context {cell header models netlist ports} {
    set vdd [dict get $header nom_voltage]
    set digest {}
    foreach {path sum} [dict get $models digest] {
        lappend digest "* model sha256 $sum $path"
    }

    set supplies {}
    set voltages [dict get $header voltage_map]
    foreach port $ports {
        if {[dict exists $voltages $port]} {
            lappend supplies "V$port $port 0 [dict get $voltages $port]"
        }
    }
    if {[llength $supplies] != 4} {
        ::yowl::util::fail "$cell: expected four supply ports in '$ports'"
    }

    return [dict create \
        CELL $cell \
        SIMULATOR [::yowl::spice::version] \
        MODELDIGEST [join $digest \n] \
        MODELS [dict get $models file] \
        SECTION [dict get $models section] \
        TEMP [dict get $header nom_temperature] \
        NETLIST $netlist \
        SUPPLIES [join $supplies \n] \
        PORTS $ports \
        vdd $vdd \
        supply_ports [dict keys $voltages]]
}

# phase start times and PWL breakpoints of one stimulus sequence
# SEQUENCE holds init (pin -> 0/1) and phases (each pin -> level, plus optional measure {PIN rise|fall})
proc ::yowl::deck::timeline {sequence related ramp settle side_ramp side_settle} {
    variable lead
    set levels [dict get $sequence init]
    set breaks {}
    dict for {pin level} $levels {
        dict set breaks $pin [list 0 $level]
    }

    set time $lead
    set starts {}
    set measures {}
    set index 0
    foreach phase [dict get $sequence phases] {
        set changes [dict remove $phase measure]
        set moves_related [expr {[dict exists $changes $related] && [dict get $changes $related] != [dict get $levels $related]}]
        lappend starts $time
        dict for {pin level} $changes {
            if {![dict exists $levels $pin]} {
                ::yowl::util::fail "phase $index sets pin $pin that has no initial level"
            }
            if {$level == [dict get $levels $pin]} {
                continue
            }
            set pin_ramp [expr {$pin eq $related ? $ramp : $side_ramp}]
            dict lappend breaks $pin $time [dict get $levels $pin] [expr {$time + $pin_ramp}] $level
            dict set levels $pin $level
        }
        if {[dict exists $phase measure]} {
            if {!$moves_related} {
                ::yowl::util::fail "phase $index measures [dict get $phase measure] but does not move $related"
            }
            lappend measures [list $index {*}[dict get $phase measure]]
        }
        set length [expr {$moves_related ? $ramp + $settle : $side_ramp + $side_settle}]
        set time [expr {$time + $length}]
        incr index
    }
    lappend starts $time
    return [dict create starts $starts stop $time breaks $breaks measures $measures]
}

# sources whose breakpoint times are parameters, so one deck serves every point
proc ::yowl::deck::sources {timeline vdd} {
    set lines {}
    set params {}
    dict for {pin points} [dict get $timeline breaks] {
        set pwl {}
        set count 0
        foreach {time level} $points {
            set name t_[string tolower $pin]_$count
            dict set params $name $time
            lappend pwl "\{$name\}" [expr {$level ? $vdd : 0}]
            incr count
        }
        # a pin that never moves still gets a time parameter at zero
        lappend lines "V$pin $pin 0 PWL([join $pwl { }])"
    }
    return [list [join $lines \n] $params]
}

proc ::yowl::deck::param_lines {params} {
    set lines {}
    dict for {name value} $params {
        lappend lines ".param $name=[number $value]"
    }
    return [join $lines \n]
}

proc ::yowl::deck::alter_lines {params} {
    set lines {}
    dict for {name value} $params {
        lappend lines "alterparam $name=[number $value]"
    }
    return $lines
}

# one transient of an edge deck, with its crossings and sentinel
# returns {control-lines expected-names}
proc ::yowl::deck::edge_point {name timeline params step voltages vdd} {
    set lines [alter_lines $params]
    lappend lines reset
    set stop [dict get $timeline stop]
    lappend lines "tran [number $step] [number $stop] 0 [number $step]"

    set names {}
    set starts [dict get $timeline starts]
    set edge 0
    foreach measure [dict get $timeline measures] {
        lassign $measure phase pin direction
        set from [lindex $starts $phase]
        set to [lindex $starts [expr {$phase + 1}]]
        set sense [expr {$direction eq "rise" ? "RISE" : "FALL"}]
        set level 0
        foreach voltage $voltages {
            set measure_name ${name}_e${edge}_v$level
            lappend lines "meas tran $measure_name WHEN v($pin)=[number [expr {$voltage * $vdd}]] $sense=1 FROM=[number $from] TO=[number $to]"
            lappend names $measure_name
            incr level
        }
        set measure_name ${name}_e${edge}_end
        # one step short of the phase end, because the last phase ends at tstop, just past the last time point
        lappend lines "meas tran $measure_name FIND v($pin) AT=[number [expr {$to - $step}]]"
        lappend names $measure_name
        incr edge
    }
    lappend lines "let ${name}_tend = time\[length(time)-1\]" "print ${name}_tend" "echo yowl_done $name"
    return [list $lines $names]
}
