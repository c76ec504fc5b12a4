# Pin capacitance: charge drawn from the input source over each edge, divided by the swing
namespace eval ::yowl::pincap {
    namespace path ::yowl::util
    variable slew 0.1e-9
    variable tail 0.5e-9
    variable step 1e-12
}

# every input swings in every state of the other inputs, one probe each, in one deck
proc ::yowl::pincap::measure {context header inputs label} {
    variable slew
    variable tail
    set vdd [dict get $context vdd]
    set ramp [::yowl::edge::ramp $slew $header]
    set rise_at $::yowl::deck::lead
    set fall_at [expr {$rise_at + $ramp + $tail}]
    set stop [expr {$fall_at + $ramp + $tail}]

    set control {}
    set expected {}
    set sentinels {}
    set probes {}
    set number 0
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach state [::yowl::side::combinations $others] {
            set params [::yowl::deck::pincap_levels $inputs $pin $state $vdd]
            set probe c$number
            lappend control {*}[::yowl::deck::pincap_probe $probe $pin $params $rise_at $fall_at $stop]
            lappend expected ${probe}_rise ${probe}_fall
            dict set sentinels $probe $stop
            lappend probes $probe $pin
            incr number
        }
    }
    # the deck's own .param lines take the last probe's levels, since each probe sets its own
    set sources [::yowl::deck::pincap_sources $inputs $rise_at $fall_at $ramp]
    set deck [::yowl::deck::pincap_deck $context $params $sources $control]
    set job [dict create deck $deck expected $expected sentinels $sentinels label "$label pin capacitance"]
    set values [lindex [::yowl::spice::run_all [list $job]] 0]
    return [values $probes $values $vdd]
}

# Charge leaves the source while it charges the pin, so the rise integral is negative.
# Each edge keeps its largest state, and capacitance is the larger edge.
proc ::yowl::pincap::values {probes values vdd} {
    set pins {}
    foreach {probe pin} $probes {
        set rise [expr {-[dict get $values ${probe}_rise] / $vdd * 1e12}]
        set fall [expr {[dict get $values ${probe}_fall] / $vdd * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            fail "pin $pin: charge of the wrong sign (rise $rise pF, fall $fall pF)"
        }
        foreach {name value} [list rise_capacitance $rise fall_capacitance $fall] {
            if {![dict exists $pins $pin $name] || $value > [dict get $pins $pin $name]} {
                dict set pins $pin $name $value
            }
        }
    }
    dict for {pin caps} $pins {
        dict set pins $pin capacitance [expr {max([dict get $caps rise_capacitance], [dict get $caps fall_capacitance])}]
    }
    return $pins
}
