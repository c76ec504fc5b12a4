# Bisection decks: sources, the snapshot and the search loop in the control block
namespace eval ::yowl::bisect {
    # loop phases of a point, as the deck names them
    variable phases {relaxed 0 upper 1 lower 2 search 3 done 4 error 5 open 6}
}

# Control lines that name the phases once for the whole deck
proc ::yowl::bisect::phase_lines {} {
    variable phases
    set lines {}
    dict for {name number} $phases {
        lappend lines "let ph_$name = $number"
    }
    return $lines
}

# Top-level outputs of the device: ports that are neither supplies nor driven inputs
proc ::yowl::bisect::outputs {context inputs} {
    set outputs {}
    foreach port [dict get $context PORTS] {
        if {$port ni [dict get $context supply_ports] && $port ni $inputs} {
            lappend outputs $port
        }
    }
    return $outputs
}

# Nodes that a snapshot restores, as {node voltage-expression}: every internal node of the cell
# and every output. The inputs are held by their sources.
proc ::yowl::bisect::snapshot_nodes {context inputs} {
    set outputs [outputs $context $inputs]
    set nodes {}
    foreach node [concat $outputs [::yowl::leakage::internal_nodes [dict get $context NETLIST]]] {
        lappend nodes [list $node [::yowl::leakage::node_voltage $node $outputs]]
    }
    return $nodes
}

# PWL points of one pin as text, from {time level ...} with levels 0/1
proc ::yowl::bisect::pwl_text {points vdd} {
    set pwl {}
    foreach {time level} $points {
        lappend pwl [::yowl::deck::spice_value $time] [expr {$level ? $vdd : 0}]
    }
    return [join $pwl { }]
}

# Sources of a deck. Every input is a PWL source. In a replay deck each probe replays the
# precondition and then the pair; in a snapshot deck the netlist's sources hold the
# precondition alone, and after the snapshot every input is altered to hold its last level,
# with the pair after it. A pin of the pair keeps its PWL in a control vector, pwl_PIN, whose
# edge entries each probe sets before it alters the source, so no probe needs a reset and each
# probe has its own window. Returns the source lines, the control lines that set the sources
# up for the probes, and the control lines that place the pair before each probe.
proc ::yowl::bisect::sources {timeline pair vdd window layout mode} {
    set breaks [dict get $timeline breaks]
    lassign [dict get $pair reference] reference_pin reference_level
    lassign [dict get $pair probed] probed_pin probed_level
    set edges [list $reference_pin $reference_level tref rr $probed_pin $probed_level tprobe rc]
    set values [dict create tref [dict get $window tref] tprobe [dict get $window tprobe] \
        rr [dict get $layout rr] rc [dict get $layout rc]]

    set lines {}
    set create {}
    set update {}
    dict for {pin points} $breaks {
        set level [lindex $points end]
        if {$mode eq "snapshot"} {
            lappend lines "V$pin $pin 0 PWL([pwl_text $points $vdd])"
            set points [list 0 $level]
        }
        set entries {}
        foreach {edge_pin edge_level centre ramp} $edges {
            if {$edge_pin ne $pin} {
                continue
            }
            if {$edge_level == $level} {
                ::yowl::util::fail "the probe moves $pin to $edge_level, where it already is"
            }
            foreach side {- +} new_level [list $level $edge_level] {
                lappend entries [llength $points] "$centre $side $ramp / 2"
                lappend points [expr "[dict get $values $centre] $side [dict get $values $ramp] / 2"] $new_level
            }
            set level $edge_level
        }
        if {$mode eq "replay"} {
            lappend lines "V$pin $pin 0 PWL([pwl_text $points $vdd])"
        } elseif {![llength $entries]} {
            # a held level needs two points
            lappend points 1 $level
        }
        set vector pwl_[string tolower $pin]
        if {[llength $entries] || $mode eq "snapshot"} {
            lappend create "compose $vector values [pwl_text $points $vdd]"
        }
        if {$mode eq "snapshot"} {
            lappend create "alter @v[string tolower $pin]\[pwl\] = $vector"
        }
        if {[llength $entries]} {
            foreach {index expression} $entries {
                lappend update "let $vector\[$index\] = $expression"
            }
            lappend update "alter @v[string tolower $pin]\[pwl\] = $vector"
        }
    }
    return [list [join $lines \n] $create $update]
}

# The snapshot of a deck: a DC start as a plain transient would have it, the precondition
# transient, and every node voltage at its end as the initial condition of every probe. The .ic
# of a node also clamps the operating point of the precondition, so the clamps are first set
# to the DC solution of .op, which ignores them. Each alterparam takes effect at the reset.
# Returns the netlist lines and the control lines.
proc ::yowl::bisect::snapshot {nodes stop step} {
    set netlist {}
    set from_op {}
    set from_tran {}
    set number 0
    foreach entry $nodes {
        lassign $entry node voltage
        incr number
        lappend netlist ".param ic_$number=0" ".ic $voltage=\{ic_$number\}"
        lappend from_op "let icv = $voltage" "alterparam ic_$number = \$&icv"
        lappend from_tran "let icv = $voltage\[length(time)-1\]" "alterparam ic_$number = \$&icv"
    }
    set control [list "* snapshot: the DC start, the precondition, then every node at its end" op {*}$from_op \
        "destroy all" reset \
        "tran [::yowl::deck::spice_value $step] [::yowl::deck::spice_value $stop] 0 [::yowl::deck::spice_value $step]" \
        {*}$from_tran {*}[::yowl::deck::sentinel snapshot] "destroy all" reset]
    return [list [join $netlist \n] $control]
}

# Control lines that work out one probe's window from off, as window does: tref, tprobe, tstop
proc ::yowl::bisect::window_lines {point} {
    set settle [::yowl::deck::spice_value $::yowl::bisect::settle]
    set pair_start [::yowl::deck::spice_value [dict get $point pair_start]]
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
    set step [::yowl::deck::spice_value [dict get $point step]]
    lappend lines "let tstop = (tref + rr / 2 + tprobe + rc / 2 + abs(tref + rr / 2 - tprobe - rc / 2)) / 2 + $settle + $step / 3" \
        "let tlast = tstop - $step"
    return $lines
}

# Offset of the next search probe. A point whose output must change steps by secant on the
# score of its two ends (Illinois), aimed just either side of the root so that the bracket
# closes from both ends. It halves where an end has no score, where the aim leaves the bracket,
# after two steps that did not halve the bracket, and once the probes left are only enough for
# halving to close it. An output that must stay always halves,
# because its peak score is nearly flat on both sides of the boundary.
proc ::yowl::bisect::search_lines {point change} {
    set lines [list "let off = (lo + hi) / 2" "let stepped = 0"]
    if {!$change || [dict get $point search] ne "secant"} {
        return $lines
    }
    set close [::yowl::deck::spice_value [expr {[dict get $point close] * [dict get $point tolerance]}]]
    set tolerance [::yowl::deck::spice_value [dict get $point tolerance]]
    # the halvings still needed to close the bracket, so that a slow secant never runs out of probes
    lappend lines "let need = ln((hi - lo) / $tolerance) / ln(2)" \
        "if dlo and dhi and (slow lt 2) and (k + need + 1 lt [dict get $point max_probes])" \
        "let root = hi - fhi * (hi - lo) / (fhi - flo)" \
        "let aim = root + $close" "if (hi - root) lt (root - lo)" "let aim = root - $close" "end" \
        "if (aim gt lo) and (aim lt hi)" "let off = aim" "let stepped = 1" "end" \
        "end"
    return $lines
}

# Score of a probe whose output must change: the log of its delay push-out over the allowed
# push-out, so it is at most zero where the delay passes. A probe whose output never gets there,
# or whose delay is not above the relaxed one, has none.
proc ::yowl::bisect::score_lines {degrade} {
    set allowed [::yowl::deck::spice_value $degrade]
    return [list "let scored = 0" "let score = 0" "if reached and (delay gt rel)" \
        "let score = ln((delay - rel) / ($allowed * rel))" "let scored = 1" "end"]
}

# Control lines of one point. The loop runs inside ngspice: the relaxed probe where the point
# owns it, both ends of the starting bracket, widened until one passes and the other fails, then
# the search to under the tolerance. Every probe echoes its record and sentinel, audited in
# Tcl (audit). RELAXED_FROM names the point whose relaxed probe this one uses.
proc ::yowl::bisect::point_lines {point case edges relaxed_from} {
    set name [dict get $point name]
    set vdd [dict get $case vdd]
    set output [dict get $case output]
    set outcome [dict get $case outcome]
    set change [changes $outcome]
    set value [list ::yowl::deck::spice_value]
    set pair_start [{*}$value [dict get $point pair_start]]
    set limit_lo [{*}$value [dict get $point limit_lo]]
    set limit_hi [{*}$value [dict get $point limit_hi]]
    set relaxed [{*}$value [dict get $point relaxed_offset]]
    set open [dict get $point open_ends]
    set owner [expr {$change && $relaxed_from eq $name}]
    lassign [levels $outcome $vdd [dict get $case threshold]] high low cross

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
        "let rr = [{*}$value [dict get $point rr]]" \
        "let rc = [{*}$value [dict get $point rc]]" \
        "let lo = $lo" "let hi = $hi" "let width = [{*}$value $window]" \
        "let lo_known = 0" "let floor_hit = 0" "let k = 0" "let passed = 0" \
        "let off = 0" "let vstart = 0" "let vend = 0" "let vkept = 0" "let vpeak = 0" "let tend = 0" "let delay = -1" \
        "let tcarrier = 0" "let tfrom = 0" "let score = 0" "let scored = 0" \
        "let flo = 0" "let fhi = 0" "let dlo = 0" "let dhi = 0" "let moved = 0" "let stepped = 0" \
        "let wref = 0" "let slow = 0"]
    if {!$change} {
        lappend lines "let rel = 0" "let phase = ph_upper"
    } elseif {$owner} {
        lappend lines "let rel = 0" "let phase = ph_relaxed"
    } else {
        lappend lines "let rel = rel_$relaxed_from" "let phase = ph_upper"
    }

    # offset of this probe
    lappend lines "while phase lt ph_done" "let k = k + 1" \
        "if phase eq ph_relaxed" "let off = $relaxed" "end" \
        "if phase eq ph_upper" "let off = hi" "end" \
        "if phase eq ph_lower" "let off = lo" "end" \
        "if phase eq ph_search" {*}[search_lines $point $change] "end" \
        {*}[window_lines $point] \
        "let tcarrier = $carrier" "let tfrom = tcarrier - $carrier_half" \
        {*}$edges \
        "tran [{*}$value [dict get $point step]] \$&tstop 0 [{*}$value [dict get $point step]]"

    # the output at the start, at the end, and its crossing or extreme
    lappend lines "meas tran yowl_start FIND v($output) AT=$pair_start" \
        "meas tran yowl_end FIND v($output) AT=\$&tlast" \
        "let const.vstart = yowl_start" "let const.vend = yowl_end" "let const.tend = time\[length(time)-1\]"
    set high [{*}$value $high]
    set low [{*}$value $low]
    switch -- $outcome {
        rise - fall {
            set level [expr {$outcome eq "rise" ? $high : $low}]
            set reached [expr {$outcome eq "rise" ? "ge $high" : "le $low"}]
            set edge [string toupper $outcome]
            lappend lines "let const.delay = -1" "let const.vkept = yowl_end" "if yowl_end $reached" \
                "meas tran yowl_cross WHEN v($output)=[{*}$value $cross] $edge=LAST FROM=\$&tfrom TO=\$&tlast" \
                "let const.delay = yowl_cross - const.tcarrier" \
                {*}[kept_lines $outcome $output $level [{*}$value [dict get $point step]]] "end" "destroy all" \
                "let reached = (vend $reached) and (vkept $reached)"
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
        lappend lines "if phase eq ph_relaxed" "if reached" "let rel = delay" "else" \
            "echo $name error: the relaxed probe at \$&off does not reach the new value" "let phase = ph_error" "end" "end" \
            "let passed = reached and (delay le $limit * rel)" {*}[score_lines [dict get $case degrade]]
    }

    # the probe's record and sentinel
    foreach {field vector} [list offset off pass passed start vstart end vend stop tstop] {
        lappend lines "echo ${name}_k{\$&k}_$field = \$&$vector"
    }
    if {$change} {
        lappend lines "echo ${name}_k{\$&k}_kept = \$&vkept"
    }
    lappend lines [expr {$change ? "echo ${name}_k{\$&k}_delay = \$&delay" : "echo ${name}_k{\$&k}_peak = \$&vpeak"}] \
        "echo ${name}_k{\$&k}_tend = \$&tend" "echo yowl_done ${name}_k{\$&k}"
    lappend lines {*}[update_lines $point $wide $open $limit_lo $limit_hi $relaxed]

    # the result, and the values that later points start from
    lappend lines "if phase eq ph_done" "echo ${name}_result = \$&hi" "echo ${name}_low = \$&lo" \
        "echo ${name}_floor = \$&floor_hit" "let [dict get $point result_vector] = hi"
    if {$change} {
        lappend lines "echo ${name}_relaxed = \$&rel"
    }
    lappend lines "end" "echo ${name}_probes = \$&k"
    if {$owner} {
        lappend lines "let rel_$name = rel"
    }
    set expected [list ${name}_probes]
    if {$change} {
        lappend lines "echo ${name}_relaxed_from = [string range $relaxed_from 1 end]"
        lappend expected ${name}_relaxed_from
    }
    if {!$open} {
        lappend expected ${name}_result ${name}_low ${name}_floor
        if {$change} {
            lappend expected ${name}_relaxed
        }
    }
    return [list $lines $expected]
}

# Control lines that leave in const.vkept the level a new value keeps from its first crossing of
# LEVEL to tlast (second review S2), the end included. ngspice's MIN and MAX read time points only
# and print 0 over a window that holds none, so a crossing inside the last STEP keeps the end alone.
# A substituted time prints to six digits, so a crossing a few fs after a time point printed as
# that point, and its MIN read the sample just short of LEVEL. A rising sdfxtp_1 D setup probe
# failed that way and wrote 16 ps too much. The window opens 1e-5 of the crossing time plus
# 0.1 ps later, past any such rounding.
proc ::yowl::bisect::kept_lines {outcome output level step} {
    set edge [string toupper $outcome]
    set extreme [expr {$outcome eq "rise" ? "MIN" : "MAX"}]
    set beyond [expr {$outcome eq "rise" ? "lt" : "gt"}]
    return [list "let const.vkept = yowl_end" \
        "meas tran yowl_first WHEN v($output)=$level $edge=1 FROM=\$&tfrom TO=\$&tlast" \
        "let tkept = yowl_first * 1.00001 + 1e-13" \
        "if (const.tlast - tkept) ge $step" \
        "meas tran yowl_kept $extreme v($output) FROM=\$&tkept TO=\$&tlast" \
        "if yowl_kept $beyond const.vkept" "let const.vkept = yowl_kept" "end" "end"]
}

# Control lines that move the bracket after a probe and choose the next phase. The score of
# each end rides with it; Illinois halves the score of an end that two secant steps running
# have kept.
proc ::yowl::bisect::update_lines {point wide open limit_lo limit_hi relaxed} {
    # with open ends, an end that does not bracket is reported as above or below, not as an error
    set name [dict get $point name]
    set above [expr {$open ? "echo ${name}_above = 1" : "echo $name error: the upper end \$&hi of the bracket fails"}]
    set below [expr {$open ? "echo ${name}_below = 1" : "echo $name error: the lower end \$&lo of the bracket passes"}]
    set stop [expr {$open ? "ph_open" : "ph_error"}]
    set floor [dict get $point floor]
    set tolerance [::yowl::deck::spice_value [dict get $point tolerance]]
    set keep_hi [list "let fhi = score" "let dhi = scored"]
    set keep_lo [list "let flo = score" "let dlo = scored"]
    set search [list "let phase = ph_search" "let wref = hi - lo" "let slow = 0" "let moved = 0"]

    set lines [list "if phase eq ph_relaxed" "let phase = ph_upper" "if hi ge $relaxed" "let phase = ph_lower" "end" "else"]

    # upper end: a failing one moves out by a doubling step
    lappend lines "if phase eq ph_upper" \
        "if passed" {*}$keep_hi "let phase = ph_lower" "if lo_known" {*}$search "end" \
        "else" \
        "if $wide or (hi ge $limit_hi)" $above "let phase = $stop" \
        "else" "let lo = hi" {*}$keep_lo "let lo_known = 1" "let hi = hi + width" "let width = 2 * width" \
        "if hi gt $limit_hi" "let hi = $limit_hi" "end" "end" \
        "end" \
        "else"

    # lower end: a passing one moves out likewise, or meets the floor of a pulse
    lappend lines "if phase eq ph_lower" \
        "if passed" \
        "if lo le $limit_lo" \
        [expr {$floor ? "let floor_hit = 1" : $below}] \
        [expr {$floor ? "let hi = lo" : "let phase = $stop"}] \
        [expr {$floor ? "let phase = ph_done" : "let phase = $stop"}] \
        "else" \
        "if $wide" $below "let phase = $stop" \
        "else" "let hi = lo" {*}$keep_hi "let lo = lo - width" "let width = 2 * width" \
        "if lo lt $limit_lo" "let lo = $limit_lo" "end" "end" \
        "end" \
        "else" {*}$keep_lo {*}$search "end" \
        "else"

    # search: the probe replaces the end on its side
    lappend lines "let side = -1" "if passed" "let side = 1" "end" \
        "if passed" "let hi = off" {*}$keep_hi "else" "let lo = off" {*}$keep_lo "end" \
        "if stepped and (side eq moved)" "if side gt 0" "let flo = flo / 2" "else" "let fhi = fhi / 2" "end" "end" \
        "let moved = 0" "if stepped" "let moved = side" "end" \
        "if (hi - lo) le (wref / 2)" "let wref = hi - lo" "let slow = 0" "else" "let slow = slow + 1" "end" \
        "end" "end" "end"

    lappend lines "if (phase eq ph_search) and (hi - lo lt $tolerance)" "let phase = ph_done" "end" \
        "if (phase lt ph_done) and (k ge [dict get $point max_probes])" \
        "echo $name error: no bracket under $tolerance after \$&k probes" "let phase = ph_error" "end" \
        "end"
    return $lines
}

proc ::yowl::bisect::deck_text {context group state output load sources initial points} {
    set mapping [dict merge [::yowl::deck::fields $context] [dict create \
        GROUP $group \
        STATE $state \
        SOURCES $sources \
        LOADS "C$output $output 0 [::yowl::deck::spice_value $load]" \
        INITIAL $initial \
        POINTS [join $points \n]]]
    return [::yowl::deck::render [::yowl::deck::template bisect] $mapping]
}
