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

# one transient of an edge deck, with its crossings and sentinel
# returns {control-lines expected-names}
proc ::yowl::deck::edge_point {name timeline params step normalized_voltage vdd supplies} {
    set lines [alter_lines $params]
    lappend lines reset
    set stop [dict get $timeline stop]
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
    lappend lines "tran 1e-12 [spice_value $stop] 0 1e-12"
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

# Bisection decks

# Sources of a probe. Every pin's precondition breakpoints are numbers; a pin that moves in the
# pair gets after them the reference edge centred on tref (ramp rr) or the probed edge centred on
# tprobe (ramp rc). Such a pin's PWL is also held in a control vector, pwl_PIN, whose edge entries
# each probe sets before it alters the source with it, so that no probe needs a reset and each
# probe has its own window. The netlist's numbers are those of WINDOW (bisect::window) on
# LAYOUT. Returns the source lines, the control lines that create the vectors, and the control
# lines that set the edges and alter the sources before each probe.
proc ::yowl::deck::probe_sources {timeline pair vdd window layout} {
    set breaks [dict get $timeline breaks]
    set levels {}
    dict for {pin points} $breaks {
        dict set levels $pin [lindex $points end]
    }
    lassign [dict get $pair reference] reference_pin reference_level
    lassign [dict get $pair probed] probed_pin probed_level
    set edges [list $reference_pin $reference_level tref rr $probed_pin $probed_level tprobe rc]
    set values [dict create tref [dict get $window tref] tprobe [dict get $window tprobe] \
        rr [dict get $layout rr] rc [dict get $layout rc]]

    set lines {}
    set create {}
    set update {}
    dict for {pin points} $breaks {
        set pwl {}
        foreach {time level} $points {
            lappend pwl [spice_value $time] [expr {$level ? $vdd : 0}]
        }
        set level [dict get $levels $pin]
        set entries {}
        foreach {edge_pin edge_level centre ramp} $edges {
            if {$edge_pin ne $pin} {
                continue
            }
            if {$edge_level == $level} {
                ::yowl::util::fail "the probe moves $pin to $edge_level, where it already is"
            }
            foreach side {- +} new_level [list $level $edge_level] {
                lappend entries [llength $pwl] "$centre $side $ramp / 2"
                lappend pwl [spice_value [expr "[dict get $values $centre] $side [dict get $values $ramp] / 2"]] \
                    [expr {$new_level ? $vdd : 0}]
            }
            set level $edge_level
        }
        lappend lines "V$pin $pin 0 PWL([join $pwl { }])"
        if {[llength $entries]} {
            set vector pwl_[string tolower $pin]
            lappend create "compose $vector values [join $pwl { }]"
            foreach {index expression} $entries {
                lappend update "let $vector\[$index\] = $expression"
            }
            lappend update "alter @v[string tolower $pin]\[pwl\] = $vector"
        }
    }
    return [list [join $lines \n] $create $update]
}

# Control lines that work out one probe's window from off, as bisect::window does: tref, tprobe,
# and tstop
proc ::yowl::deck::probe_window {point} {
    set settle [spice_value $::yowl::bisect::settle]
    set pair_start [spice_value [dict get $point pair_start]]
    if {[dict get $point sign] eq "pulse"} {
        set lines [list "let tref = $pair_start + rr / 2" "let tprobe = tref + off"]
    } else {
        # the probed edge before tref (setup, recovery) or after it (hold, removal)
        set before [expr {[dict get $point sign] < 0}]
        set sign [expr {$before ? "-" : "+"}]
        # max(a, b) as (a + b + abs(a - b)) / 2
        set lines [list "let reach = [expr {$before ? "off + rc / 2" : "rc / 2 - off"}]" \
            "let tref = $pair_start + (reach + rr / 2 + abs(reach - rr / 2)) / 2" \
            "let tprobe = tref ${sign} off"]
    }
    lappend lines "let tstop = (tref + rr / 2 + tprobe + rc / 2 + abs(tref + rr / 2 - tprobe - rc / 2)) / 2 + $settle" \
        "let tlast = tstop - [spice_value [dict get $point step]]"
    return $lines
}

# Control lines of one bisected point. The loop runs inside ngspice: a relaxed probe first where
# the outcome is a new value, then both ends of the starting bracket, widened until one end
# passes and the other fails, then halving to under the tolerance. Every probe echoes its
# record and sentinel; the records are audited in Tcl (lib/yowl/bisect.tcl).
proc ::yowl::deck::bisect_point {point case edges} {
    set name [dict get $point name]
    set vdd [dict get $case vdd]
    set output [dict get $case output]
    set outcome [dict get $case outcome]
    set change [::yowl::bisect::changes $outcome]
    set pair_start [spice_value [dict get $point pair_start]]
    set limit_lo [spice_value [dict get $point limit_lo]]
    set limit_hi [spice_value [dict get $point limit_hi]]
    set relaxed [spice_value [dict get $point relaxed_offset]]
    set open [dict get $point open_ends]

    lassign [dict get $point start] how centre
    set window [dict get $point [expr {$how eq "near" ? "near_window" : "window"}]]
    if {$how eq "wide"} {
        set lo $limit_lo
        set hi $limit_hi
        set wide 1
    } elseif {$how in {around near}} {
        # a neighbour's value can lie outside this point's limits (a pulse below its floor)
        set centre "max(min($centre, $limit_hi), $limit_lo)"
        set lo "max($centre - $window, $limit_lo)"
        set hi "min($centre + $window, $limit_hi)"
        set wide 0
    } else {
        ::yowl::util::fail "point $name: unknown start '[dict get $point start]'"
    }
    # the edge whose delay to the output is held to the relaxed value
    set carrier [expr {[dict get $case carrier] eq "related" ? "tref" : "tprobe"}]
    set carrier_half [expr {[dict get $case carrier] eq "related" ? "rr / 2" : "rc / 2"}]

    set lines [list "* point $name: related slew [dict get $point related_slew] ns, constrained slew [dict get $point constrained_slew] ns" \
        "let rr = [spice_value [dict get $point rr]]" \
        "let rc = [spice_value [dict get $point rc]]" \
        "let lo = $lo" "let hi = $hi" "let width = [spice_value $window]" \
        "let lo_known = 0" "let floor_hit = 0" "let rel = 0" "let k = 0" "let passed = 0" \
        "let off = 0" "let vstart = 0" "let vend = 0" "let vpeak = 0" "let tend = 0" "let delay = -1" \
        "let tcarrier = 0" "let tfrom = 0" \
        "let phase = [expr {$change ? 0 : 1}]"]

    # choose the offset of this probe
    lappend lines "while phase lt 4" "let k = k + 1" \
        "if phase eq 0" "let off = $relaxed" "end" \
        "if phase eq 1" "let off = hi" "end" \
        "if phase eq 2" "let off = lo" "end" \
        "if phase eq 3" "let off = (lo + hi) / 2" "end" \
        {*}[probe_window $point] \
        "let tcarrier = $carrier" "let tfrom = tcarrier - $carrier_half" \
        {*}$edges \
        "tran [spice_value [dict get $point step]] \$&tstop 0 [spice_value [dict get $point step]]"

    # read the output
    lappend lines "meas tran yowl_start FIND v($output) AT=$pair_start" \
        "meas tran yowl_end FIND v($output) AT=\$&tlast" \
        "let const.vstart = yowl_start" "let const.vend = yowl_end" "let const.tend = time\[length(time)-1\]"
    set high [spice_value [expr {0.9 * $vdd}]]
    set low [spice_value [expr {0.1 * $vdd}]]
    switch -- $outcome {
        rise {
            lappend lines "let const.delay = -1" "if yowl_end ge $high" \
                "meas tran yowl_cross WHEN v($output)=[spice_value [expr {0.5 * $vdd}]] RISE=LAST FROM=\$&tfrom TO=\$&tlast" \
                "let const.delay = yowl_cross - const.tcarrier" "end" "destroy all" \
                "let reached = vend ge $high"
        }
        fall {
            lappend lines "let const.delay = -1" "if yowl_end le $low" \
                "meas tran yowl_cross WHEN v($output)=[spice_value [expr {0.5 * $vdd}]] FALL=LAST FROM=\$&tfrom TO=\$&tlast" \
                "let const.delay = yowl_cross - const.tcarrier" "end" "destroy all" \
                "let reached = vend le $low"
        }
        low {
            lappend lines "meas tran yowl_peak MAX v($output) FROM=$pair_start TO=\$&tlast" \
                "let const.vpeak = yowl_peak" "destroy all" "let passed = vpeak lt $low"
        }
        high {
            lappend lines "meas tran yowl_peak MIN v($output) FROM=$pair_start TO=\$&tlast" \
                "let const.vpeak = yowl_peak" "destroy all" "let passed = vpeak gt $high"
        }
        default {
            ::yowl::util::fail "unknown probe outcome $outcome"
        }
    }
    if {$change} {
        set limit [expr {1.0 + [dict get $case degrade]}]
        lappend lines "if phase eq 0" "if reached" "let rel = delay" "else" \
            "echo $name error: the relaxed probe at \$&off does not reach the new value" "let phase = 5" "end" "end" \
            "let passed = reached and (delay le $limit * rel)"
    }

    # the probe's record and sentinel
    foreach {field vector} [list offset off pass passed start vstart end vend stop tstop] {
        lappend lines "echo ${name}_k{\$&k}_$field = \$&$vector"
    }
    lappend lines [expr {$change ? "echo ${name}_k{\$&k}_delay = \$&delay" : "echo ${name}_k{\$&k}_peak = \$&vpeak"}] \
        "echo ${name}_k{\$&k}_tend = \$&tend" "echo yowl_done ${name}_k{\$&k}"

    # next probe
    set floor [dict get $point floor]
    # with open ends, an end that does not bracket is reported as above or below, not as an error
    set above [expr {$open ? "echo ${name}_above = 1" : "echo $name error: the upper end \$&hi of the bracket fails"}]
    set below [expr {$open ? "echo ${name}_below = 1" : "echo $name error: the lower end \$&lo of the bracket passes"}]
    set stop_open [expr {$open ? 6 : 5}]
    lappend lines "if phase eq 0" "let phase = 1" "if hi ge $relaxed" "let phase = 2" "end" "else" \
        "if phase eq 1" \
        "if passed" "let phase = 2" "if lo_known" "let phase = 3" "end" \
        "else" \
        "if $wide or (hi ge $limit_hi)" $above "let phase = $stop_open" \
        "else" "let lo = hi" "let lo_known = 1" "let hi = hi + width" "let width = 2 * width" \
        "if hi gt $limit_hi" "let hi = $limit_hi" "end" "end" \
        "end" \
        "else" \
        "if phase eq 2" \
        "if passed" \
        "if lo le $limit_lo" \
        [expr {$floor ? "let floor_hit = 1" : $below}] \
        [expr {$floor ? "let hi = lo" : "let phase = $stop_open"}] \
        [expr {$floor ? "let phase = 4" : "let phase = $stop_open"}] \
        "else" \
        "if $wide" $below "let phase = $stop_open" \
        "else" "let hi = lo" "let lo = lo - width" "let width = 2 * width" \
        "if lo lt $limit_lo" "let lo = $limit_lo" "end" "end" \
        "end" \
        "else" "let phase = 3" "end" \
        "else" \
        "if passed" "let hi = off" "else" "let lo = off" "end" \
        "end" "end" "end"
    lappend lines "if (phase eq 3) and (hi - lo lt [spice_value [dict get $point tolerance]])" "let phase = 4" "end" \
        "if (phase lt 4) and (k ge [dict get $point max_probes])" \
        "echo $name error: no bracket under [spice_value [dict get $point tolerance]] after \$&k probes" "let phase = 5" "end" \
        "end"

    # the result, and the neighbour's starting value
    lappend lines "if phase eq 4" "echo ${name}_result = \$&hi" "echo ${name}_low = \$&lo" \
        "echo ${name}_floor = \$&floor_hit" "let [dict get $point result_vector] = hi"
    if {$change} {
        lappend lines "echo ${name}_relaxed = \$&rel"
    }
    lappend lines "end" "echo ${name}_probes = \$&k"
    set expected [list ${name}_probes]
    if {!$open} {
        lappend expected ${name}_result ${name}_low ${name}_floor
        if {$change} {
            lappend expected ${name}_relaxed
        }
    }
    return [list $lines $expected]
}

proc ::yowl::deck::bisect_deck {context group state output load sources points} {
    set mapping [dict merge [fields $context] [dict create \
        GROUP $group \
        STATE $state \
        SOURCES $sources \
        LOADS "C$output $output 0 [spice_value $load]" \
        POINTS [join $points \n]]]
    return [render [template bisect] $mapping]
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
