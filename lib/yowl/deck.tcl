# SPICE deck text: every deck is rendered here from its template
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

proc ::yowl::deck::spice_value {value} {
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
    set voltages {}
    set voltage_map [dict get $header voltage_map]
    foreach port $ports {
        if {[dict exists $voltage_map $port]} {
            lappend supplies "V$port $port 0 [dict get $voltage_map $port]"
            dict set voltages $port [dict get $voltage_map $port]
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
        supply_ports [dict keys $voltage_map] \
        supply_voltages $voltages]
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
        lappend lines ".param $name=[spice_value $value]"
    }
    return [join $lines \n]
}

proc ::yowl::deck::alter_lines {params} {
    set lines {}
    dict for {name value} $params {
        lappend lines "alterparam $name=[spice_value $value]"
    }
    return $lines
}

# Stop time of an edge point's transient: a whole number of maximum steps after the last input
# breakpoint. After a breakpoint ngspice steps 0.1, 0.2, 0.4 and 0.8 of the maximum step and then
# whole steps, so its time points sit half a step off that grid. A stop on them aborted with
# "Timestep too small" at the stop itself, left a sliver of a step short (dlxtn_1 at 585.5 steps
# of 5 ps after the last GATE_N edge, dfrtp_4 at 430.5 steps of 10 ps after the last CLK edge).
proc ::yowl::deck::stop_time {timeline step} {
    set stop [dict get $timeline stop]
    set last 0.0
    dict for {pin points} [dict get $timeline breaks] {
        foreach {time level} $points {
            if {$time > $stop} {
                ::yowl::util::fail "$pin has a breakpoint at $time, after the stop at $stop"
            }
            set last [expr {max($last, $time)}]
        }
    }
    return [expr {$last + ceil(($stop - $last) / $step - 1e-6) * $step}]
}

# one transient of an edge deck, with its crossings and sentinel
# returns {control-lines expected-names}
proc ::yowl::deck::edge_point {name timeline params step normalized_voltage vdd supplies} {
    set lines [alter_lines $params]
    lappend lines reset
    set stop [stop_time $timeline $step]
    lappend lines "tran [spice_value $step] [spice_value $stop] 0 [spice_value $step]"

    set names {}
    set starts [dict get $timeline starts]
    set edge 0
    foreach measure [dict get $timeline measures] {
        lassign $measure phase pin direction
        set from [lindex $starts $phase]
        set to [lindex $starts [expr {$phase + 1}]]
        set sense [expr {$direction eq "rise" ? "RISE" : "FALL"}]
        set level 0
        foreach voltage $normalized_voltage {
            set measure_name ${name}_e${edge}_v$level
            lappend lines "meas tran $measure_name WHEN v($pin)=[spice_value [expr {$voltage * $vdd}]] $sense=1 FROM=[spice_value $from] TO=[spice_value $to]"
            lappend names $measure_name
            incr level
        }
        set measure_name ${name}_e${edge}_end
        # one step short of the phase end, because the last phase ends at tstop, just past the last time point
        lappend lines "meas tran $measure_name FIND v($pin) AT=[spice_value [expr {$to - $step}]]"
        lappend names $measure_name
        # charge from each supply over the phase, for the edge's energy
        foreach supply $supplies {
            set measure_name ${name}_e${edge}_q_[string tolower $supply]
            lappend lines "meas tran $measure_name INTEG i(v[string tolower $supply]) FROM=[spice_value $from] TO=[spice_value [expr {$to - $step}]]"
            lappend names $measure_name
        }
        incr edge
    }
    lappend lines {*}[sentinel $name]
    return [list $lines $names]
}

# end time and sentinel of one transient, which the log check requires
proc ::yowl::deck::sentinel {name} {
    return [list "let ${name}_tend = time\[length(time)-1\]" "print ${name}_tend" "echo yowl_done $name"]
}

proc ::yowl::deck::fields {context} {
    return [dict remove $context vdd supply_ports supply_voltages]
}

proc ::yowl::deck::load_param {pin} {
    return cload_[string tolower $pin]
}

# Edge decks

proc ::yowl::deck::edge_deck {context arc state pin params sources points} {
    set mapping [dict merge [fields $context] [dict create \
        ARC $arc \
        STATE $state \
        PARAMS [param_lines $params] \
        SOURCES $sources \
        LOADS "C$pin $pin 0 \{[load_param $pin]\}" \
        POINTS [join $points \n]]]
    return [render [template edge] $mapping]
}

# Pin capacitance decks

# every input rises at RISE_AT and falls at FALL_AT; its levels are parameters, so a probe holds it still
proc ::yowl::deck::pincap_sources {inputs rise_at fall_at ramp} {
    set lines {}
    foreach pin $inputs {
        set name [string tolower $pin]
        lappend lines "V$pin $pin 0 PWL(0 \{l_$name\} [spice_value $rise_at] \{l_$name\} [spice_value [expr {$rise_at + $ramp}]] \{h_$name\} [spice_value $fall_at] \{h_$name\} [spice_value [expr {$fall_at + $ramp}]] \{l_$name\})"
    }
    return [join $lines \n]
}

# levels of one probe: PIN swings, every other input holds its level in STATE
proc ::yowl::deck::pincap_levels {inputs pin state vdd} {
    set params {}
    foreach input $inputs {
        set name [string tolower $input]
        if {$input eq $pin} {
            dict set params l_$name 0
            dict set params h_$name $vdd
        } else {
            set level [expr {[dict get $state $input] ? $vdd : 0}]
            dict set params l_$name $level
            dict set params h_$name $level
        }
    }
    return $params
}

# charge drawn from the source of PIN over each edge
proc ::yowl::deck::pincap_probe {probe pin params rise_at fall_at stop} {
    set lines [alter_lines $params]
    lappend lines reset
    lappend lines "tran [spice_value $::yowl::pincap::step] [spice_value $stop] 0 [spice_value $::yowl::pincap::step]"
    lappend lines "meas tran ${probe}_rise INTEG i(V$pin) FROM=[spice_value $rise_at] TO=[spice_value $fall_at]"
    lappend lines "meas tran ${probe}_fall INTEG i(V$pin) FROM=[spice_value $fall_at] TO=[spice_value $stop]"
    lappend lines {*}[sentinel $probe]
    return $lines
}

proc ::yowl::deck::pincap_deck {context params sources points} {
    set mapping [dict merge [fields $context] [dict create \
        PARAMS [param_lines $params] \
        SOURCES $sources \
        POINTS [join $points \n]]]
    return [render [template pincap] $mapping]
}

# Leakage decks: PASS is write (a transient) or op

proc ::yowl::deck::leakage_deck {context state pass options sources nodesets analysis} {
    set mapping [dict merge [fields $context] [dict create \
        STATE $state \
        PASS $pass \
        OPTIONS $options \
        SOURCES $sources \
        NODESETS $nodesets \
        ANALYSIS [join $analysis \n]]]
    return [render [template leakage] $mapping]
}
