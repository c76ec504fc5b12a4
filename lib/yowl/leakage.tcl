# Leakage: every reachable state written by a transient, then solved by .op
namespace eval ::yowl::leakage {
    namespace path ::yowl::util

    variable step 10e-12

    # quiet time after the last write edge, before the nodes are read
    variable settle 2e-9

    # The .op runs with this gmin, because the default 1e-12 S from every node adds currents as
    # large as the pA leakage itself.
    variable gmin 1e-15

    # a storage node within this share of VDD of its rail holds that level
    variable rail 0.1

    # a state agrees with a fresh DC run within 5 % or 1 pW, whichever is larger
    variable dc_fraction 0.05
    variable dc_floor 1e-12
}

# watts in one leakage_power_unit of the header (1nW)
proc ::yowl::leakage::unit_scale {unit} {
    if {![regexp {^\s*(1|10|100)\s*([munpf]?)W\s*$} $unit -> count prefix]} {
        fail "leakage_power_unit '$unit' is not a power unit"
    }
    set prefixes {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    return [expr {$count * [dict get $prefixes $prefix]}]
}

# Value of a Liberty boolean expression (! ^ & | and parentheses) under LEVELS (name -> 0/1)
proc ::yowl::leakage::evaluate {expression levels} {
    set text [string map {" " ""} $expression]
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]} $text]
    if {$text eq "" || [join $tokens ""] ne $text} {
        fail "expression '$expression' does not parse"
    }
    # && and || bind looser than ^, as & and | do in Liberty
    set tcl {}
    foreach token $tokens {
        switch -- $token {
            & {append tcl " && "}
            | {append tcl " || "}
            ^ {append tcl " ^ "}
            ! - ( - ) - 0 - 1 {append tcl $token}
            default {
                if {![dict exists $levels $token]} {
                    fail "expression '$expression' names $token, which the state does not set"
                }
                append tcl [dict get $levels $token]
            }
        }
    }
    if {[catch {expr $tcl} value]} {
        fail "expression '$expression' does not parse"
    }
    return [expr {$value ? 1 : 0}]
}

# Liberty when of a state: every input in order, then the stored value
proc ::yowl::leakage::when_of {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Every input and stored-value combination, split into the reachable states and the
# when strings of those the storage group cannot reach
proc ::yowl::leakage::states {description} {
    set leakage [dict get $description leakage]
    set pins [concat [dict get $description inputs] [list [dict get $leakage state]]]
    set states {}
    set excluded {}
    foreach levels [::yowl::side::combinations $pins] {
        set when [when_of $levels]
        if {[evaluate [dict get $leakage unreachable] $levels]} {
            lappend excluded $when
        } else {
            lappend states [dict create levels $levels when $when]
        }
    }
    return [list $states $excluded]
}

# The write sequence of a state: the description's write with @STATE at the stored value,
# then each pin of order to its level, one phase each, then every other input together
proc ::yowl::leakage::sequence {leakage levels} {
    set stored [dict get $levels [dict get $leakage state]]
    set write [string map [list @[dict get $leakage state] $stored] [dict get $leakage write]]
    set phases [dict get $write phases]
    set current [dict get $write init]
    foreach phase $phases {
        set current [dict merge $current $phase]
    }
    foreach pin [dict get $leakage order] {
        if {[dict get $current $pin] != [dict get $levels $pin]} {
            lappend phases [list $pin [dict get $levels $pin]]
            dict set current $pin [dict get $levels $pin]
        }
    }
    set rest {}
    dict for {pin level} $current {
        if {$level != [dict get $levels $pin]} {
            dict set rest $pin [dict get $levels $pin]
        }
    }
    if {[dict size $rest]} {
        lappend phases $rest
    }
    return [dict create init [dict get $write init] phases $phases]
}

# Internal nodes of the cell's subcircuit, from its transistor lines
proc ::yowl::leakage::internal_nodes {netlist} {
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $netlist -> ports]} {
        fail "the netlist has no .subckt line"
    }
    set nodes {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr inside
            continue
        }
        if {$inside != 1} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> drain gate source body]} {
            foreach node [list $drain $gate $source $body] {
                if {$node ni $ports && $node ni $nodes} {
                    lappend nodes $node
                }
            }
        } elseif {[regexp {^\s*[^.*\s]} $line]} {
            # an internal node on any other line would be missed, and a snapshot would not
            # restore it; a two-terminal element between ports is harmless
            if {![regexp {^\S+\s+(\S+)\s+(\S+)} $line -> one two] || $one ni $ports || $two ni $ports} {
                fail "netlist line '[string trim $line]' is not a transistor line and reaches an internal node"
            }
        }
    }
    if {![llength $nodes]} {
        fail "the netlist has no internal node"
    }
    return $nodes
}

# node name in the deck: outputs are top-level nets, the rest inside XDUT
proc ::yowl::leakage::node_voltage {node outputs} {
    return [expr {$node in $outputs ? "v($node)" : "v(xdut.$node)"}]
}

proc ::yowl::leakage::measure_name {prefix node} {
    return ${prefix}_[string tolower [string map {# ""} $node]]
}

# Pass one: the transient that writes STATE; every node is read at its end
proc ::yowl::leakage::write_job {context header description state name nodes} {
    variable step
    variable settle
    set vdd [dict get $context vdd]
    set side_ramp [::yowl::edge::ramp $::yowl::edge::side_slew $header]
    set timeline [::yowl::deck::timeline [sequence [dict get $description leakage] [dict get $state levels]] "" \
        $side_ramp $::yowl::bisect::side_settle $side_ramp $::yowl::bisect::side_settle]
    set stop [expr {[dict get $timeline stop] + $settle}]

    set sources {}
    dict for {pin points} [dict get $timeline breaks] {
        set pwl {}
        foreach {time level} $points {
            lappend pwl [::yowl::deck::spice_value $time] [expr {$level ? $vdd : 0}]
        }
        lappend sources "V$pin $pin 0 PWL([join $pwl { }])"
    }

    set outputs [dict get $description outputs]
    set analysis [list "tran [::yowl::deck::spice_value $step] [::yowl::deck::spice_value $stop] 0 [::yowl::deck::spice_value $step]"]
    set expected {}
    foreach node $nodes {
        set measure [measure_name ${name}_n $node]
        lappend analysis "meas tran $measure FIND [node_voltage $node $outputs] AT=[::yowl::deck::spice_value [expr {$stop - $step}]]"
        lappend expected $measure
    }
    lappend analysis {*}[::yowl::deck::sentinel $name]
    set deck [::yowl::deck::leakage_deck $context [dict get $state when] write "" [join $sources \n] "" $analysis]
    return [dict create deck $deck expected $expected sentinels [dict create $name $stop] \
        label "[dict get $description cell] leakage write [dict get $state when]"]
}

# Pass two: the state's levels held, .op from NODESETS (node -> volts); the current of every
# source and the voltage of every node of READ
proc ::yowl::leakage::op_job {context description state name nodesets read label} {
    variable gmin
    set vdd [dict get $context vdd]
    set outputs [dict get $description outputs]
    set sources {}
    foreach pin [dict get $description inputs] {
        lappend sources "V$pin $pin 0 [expr {[dict get $state levels $pin] ? $vdd : 0}]"
    }
    set lines {}
    dict for {node volts} $nodesets {
        lappend lines ".nodeset [node_voltage $node $outputs]=[::yowl::deck::spice_value $volts]"
    }

    set analysis {op}
    set expected {}
    foreach source [concat [supply_ports $context] [dict get $description inputs]] {
        set measure ${name}_i_[string tolower $source]
        lappend analysis "let $measure = i(v[string tolower $source])" "print $measure"
        lappend expected $measure
    }
    foreach node $read {
        set measure [measure_name ${name}_n $node]
        lappend analysis "let $measure = [node_voltage $node $outputs]" "print $measure"
        lappend expected $measure
    }
    lappend analysis "echo yowl_done $name"
    set deck [::yowl::deck::leakage_deck $context [dict get $state when] op "gmin=[::yowl::deck::spice_value $gmin]" \
        [join $sources \n] [join $lines \n] $analysis]
    return [dict create deck $deck expected $expected sentinels {} label $label]
}

proc ::yowl::leakage::supply_ports {context} {
    return [dict keys [dict get $context supply_voltages]]
}

# Power of every DC source: a source delivers -V I, the current being into its + node
proc ::yowl::leakage::power {values name context description state} {
    set voltages [dict get $context supply_voltages]
    set vdd [dict get $context vdd]
    foreach pin [dict get $description inputs] {
        dict set voltages $pin [expr {[dict get $state levels $pin] ? $vdd : 0.0}]
    }
    set total 0.0
    dict for {source volts} $voltages {
        set key ${name}_i_[string tolower $source]
        if {![dict exists $values $key] || ![finite [dict get $values $key]]} {
            fail "$name: no current of V$source"
        }
        set total [expr {$total - $volts * [dict get $values $key]}]
    }
    return $total
}

# Every storage node of the description at the level its expression gives in STATE
proc ::yowl::leakage::read_back {values name description state vdd when} {
    variable rail
    set outputs [dict get $description outputs]
    dict for {node expression} [dict get $description leakage nodes] {
        set key [measure_name ${name}_n $node]
        if {![dict exists $values $key] || ![finite [dict get $values $key]]} {
            fail "[dict get $state when]: no voltage of $node $when"
        }
        set volts [dict get $values $key]
        set level [evaluate $expression [dict get $state levels]]
        if {($level && $volts < (1.0 - $rail) * $vdd) || (!$level && $volts > $rail * $vdd)} {
            fail "[dict get $state when]: $node reads [format %.4g $volts] V $when, where the state needs it [expr {$level ? "high" : "low"}]"
        }
    }
}

# cell_leakage_power: the mean of the states
proc ::yowl::leakage::mean {states} {
    if {![llength $states]} {
        fail "no leakage state to average"
    }
    set total 0.0
    foreach state $states {
        set total [expr {$total + [dict get $state value]}]
    }
    return [expr {$total / [llength $states]}]
}

# Every reachable state of the cell: write, .op, read back. Returns the tables file's leakage
# section: states {when value (W)}, excluded whens, cell_leakage_power (the mean) and report lines.
proc ::yowl::leakage::measure {setup} {
    set description [dict get $setup description]
    set context [dict get $setup context]
    set header [dict get $setup header]
    set vdd [dict get $context vdd]
    lassign [states $description] states excluded
    set netlist [dict get $context NETLIST]
    set nodes [concat [dict get $description outputs] [internal_nodes $netlist]]
    foreach node [dict keys [dict get $description leakage nodes]] {
        if {$node ni $nodes} {
            fail "[dict get $description cell]: storage node $node is not a node of the netlist"
        }
    }

    set jobs {}
    set number 0
    foreach state $states {
        lappend jobs [write_job $context $header $description $state s$number $nodes]
        incr number
    }
    set written [::yowl::spice::run_all $jobs]

    set jobs {}
    set number 0
    foreach state $states values $written {
        read_back $values s$number $description $state $vdd "after the write"
        set nodesets {}
        foreach node $nodes {
            dict set nodesets $node [dict get $values [measure_name s${number}_n $node]]
        }
        lappend jobs [op_job $context $description $state s$number $nodesets [dict keys [dict get $description leakage nodes]] \
            "[dict get $description cell] leakage op [dict get $state when]"]
        incr number
    }
    set solved [::yowl::spice::run_all $jobs]

    set results {}
    set number 0
    foreach state $states values $solved {
        read_back $values s$number $description $state $vdd "after the .op"
        set value [power $values s$number $context $description $state]
        if {$value <= 0} {
            fail "[dict get $state when]: leakage [format %.4g $value] W is not positive"
        }
        lappend results [dict create when [dict get $state when] value $value]
        incr number
    }
    set mean [mean $results]
    set report [list [format "%d reachable states, mean %.3f pW" [llength $results] [expr {1e12 * $mean}]]]
    foreach when $excluded {
        lappend report "excluded, the storage group cannot reach it: $when"
    }
    return [dict create states $results excluded $excluded cell_leakage_power $mean report $report]
}
