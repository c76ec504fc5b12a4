namespace eval ::yowl::measure {
    # normalized output voltages of the recorded waveforms; the header thresholds must be among them
    variable voltages {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}

    # arc bound: 5 % or 2 ps, whichever is larger; grid centres are held to half of it
    variable bound_pct 5.0
    variable bound_ns 0.002

    variable step_min 1e-12
    variable step_max 10e-12
    # each process loads the models once (about 3.9 s), so a deck carries many points
    variable points_per_deck 16
    variable refine_rounds 3

    # inputs other than the related pin move with a 50 ps ramp
    variable side_slew 0.05e-9
    variable pincap_slew 0.1e-9
    variable pincap_tail 0.5e-9
}

proc ::yowl::measure::main {args} {
    set group ""
    set cells {}
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            --group {
                if {![llength $args]} {
                    ::yowl::util::fail "--group needs an arc name"
                }
                set args [lassign $args group]
            }
            default {
                lappend cells $word
            }
        }
    }
    if {[llength $cells] != 1} {
        ::yowl::util::fail "usage: yowl characterise CELL ?--group ARC?"
    }
    characterise [lindex $cells 0] $group
}

proc ::yowl::measure::ramp {slew header} {
    set share [expr {([dict get $header slew_upper_threshold_pct_rise] - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
    return [expr {$slew / $share}]
}

# thresholds
proc ::yowl::measure::thresholds {header} {
    variable voltages
    set names {
        delay input_threshold_pct_rise output_threshold_pct_rise
        lower slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        upper slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    set levels {}
    foreach {role first second} $names {
        set value [dict get $header $first]
        if {$value != [dict get $header $second]} {
            ::yowl::util::fail "$first and $second differ; rise and fall thresholds must agree"
        }
        set level [lsearch -real $voltages [expr {$value / 100.0}]]
        if {$level < 0} {
            ::yowl::util::fail "threshold $value % is not among the recorded voltages $voltages"
        }
        dict set levels $role $level
    }
    if {[dict get $header input_threshold_pct_fall] != [dict get $header input_threshold_pct_rise]
        || [dict get $header output_threshold_pct_fall] != [dict get $header input_threshold_pct_rise]} {
        ::yowl::util::fail "input and output delay thresholds differ"
    }
    return $levels
}

# delay, slew and waveform of one edge from its crossing times (absolute, seconds)
proc ::yowl::measure::edge_record {crossings start_in direction levels derate} {
    set waveform {}
    foreach time $crossings {
        lappend waveform [expr {($time - $start_in) * 1e9}]
    }
    set delay [lindex $waveform [dict get $levels delay]]
    set lower [lindex $waveform [dict get $levels lower]]
    set upper [lindex $waveform [dict get $levels upper]]
    set span [expr {$direction eq "rise" ? $upper - $lower : $lower - $upper}]
    if {$span <= 0} {
        ::yowl::util::fail "$direction edge crosses its slew thresholds in the wrong order"
    }
    set previous ""
    foreach time $waveform {
        if {$previous ne "" && (($direction eq "rise" && $time < $previous) || ($direction eq "fall" && $time > $previous))} {
            ::yowl::util::fail "$direction waveform is not monotonic: $waveform"
        }
        set previous $time
    }
    return [dict create delay $delay transition [expr {$span / $derate}] waveform $waveform]
}

# a measured output must end past its 95 % crossing before the next phase starts
proc ::yowl::measure::settled {direction final vdd} {
    if {$direction eq "rise"} {
        return [expr {$final > 0.95 * $vdd}]
    }
    return [expr {$final < 0.05 * $vdd}]
}

# pick the slowest side state for each edge; a tie keeps the first
proc ::yowl::measure::slowest {records} {
    set result {}
    foreach record $records {
        dict for {direction edge} $record {
            if {![dict exists $result $direction] || [dict get $edge delay] > [dict get $result $direction delay]} {
                dict set result $direction $edge
            }
        }
    }
    return $result
}

proc ::yowl::measure::within_bound {value reference fraction} {
    variable bound_pct
    variable bound_ns
    set limit [expr {max($fraction * $bound_pct / 100.0 * abs($reference), $fraction * $bound_ns)}]
    return [expr {abs($value - $reference) <= $limit}]
}

proc ::yowl::measure::log_centre {low high} {
    return [expr {sqrt($low * $high)}]
}

proc ::yowl::measure::key {slew load} {
    return [format %.6g,%.6g $slew $load]
}

# simulation of a set of points

# expected output timing from the pilot, by load
proc ::yowl::measure::expect {pilot load} {
    set loads [dict keys $pilot]
    set index [::yowl::table::interval $loads $load]
    set low [lindex $loads $index]
    set high [lindex $loads [expr {$index + 1}]]
    set share [expr {($load - $low) / ($high - $low)}]
    set result {}
    foreach name {delay transition} {
        set a [dict get $pilot $low $name]
        set b [dict get $pilot $high $name]
        dict set result $name [expr {$a + $share * ($b - $a)}]
    }
    return $result
}

proc ::yowl::measure::step_for {transition} {
    variable step_min
    variable step_max
    return [expr {min($step_max, max($step_min, $transition * 1e-9 / 20.0))}]
}

# a point is a dict: slew (ns), load (pF), step (s), settle (s)
proc ::yowl::measure::edge_jobs {context header arc variant points label} {
    variable points_per_deck
    variable side_slew
    variable voltages

    set template [::yowl::deck::template edge]
    set vdd [dict get $context vdd]
    set pin [dict get $arc pin]
    set related [dict get $arc related_pin]
    set sequence [dict get $variant sequence]

    set jobs {}
    for {set first 0} {$first < [llength $points]} {incr first $points_per_deck} {
        set chunk [lrange $points $first [expr {$first + $points_per_deck - 1}]]
        set control {}
        set expected {}
        set sentinels {}
        set timelines {}
        set params {}
        set number 0
        foreach point $chunk {
            set ramp [ramp [expr {[dict get $point slew] * 1e-9}] $header]
            set timeline [::yowl::deck::timeline $sequence $related $ramp [dict get $point settle] \
                [ramp $side_slew $header] [dict get $point settle]]
            lassign [::yowl::deck::sources $timeline $vdd] sources params
            dict set params cload_[string tolower $pin] [expr {[dict get $point load] * 1e-12}]
            set name p$number
            lassign [::yowl::deck::edge_point $name $timeline $params [dict get $point step] $voltages $vdd] lines names
            lappend control {*}$lines
            lappend expected {*}$names
            dict set sentinels $name [dict get $timeline stop]
            lappend timelines [list $name $timeline $ramp]
            incr number
        }
        set mapping [dict merge [dict remove $context vdd supply_ports] [dict create \
            ARC [dict get $arc related_pin]-$pin \
            VARIANT [dict get $variant label] \
            PARAMS [::yowl::deck::param_lines $params] \
            SOURCES $sources \
            LOADS "C$pin $pin 0 \{cload_[string tolower $pin]\}" \
            POINTS [join $control \n]]]
        lappend jobs [dict create deck [::yowl::deck::render $template $mapping] expected $expected \
            sentinels $sentinels label "$label $related-$pin [dict get $variant label]" \
            points $chunk timelines $timelines]
    }
    return $jobs
}

# records of every point of every job, in order
proc ::yowl::measure::edge_results {jobs results header} {
    set levels [thresholds $header]
    set derate [dict get $header slew_derate_from_library]
    set vdd [dict get $header nom_voltage]
    set records {}
    foreach job $jobs values $results {
        foreach point [dict get $job points] entry [dict get $job timelines] {
            lassign $entry name timeline ramp
            set record {}
            set edge 0
            foreach measure [dict get $timeline measures] {
                lassign $measure phase pin direction
                set start [lindex [dict get $timeline starts] $phase]
                set crossings {}
                for {set level 0} {$level < [llength $::yowl::measure::voltages]} {incr level} {
                    lappend crossings [dict get $values ${name}_e${edge}_v$level]
                }
                set final [dict get $values ${name}_e${edge}_end]
                if {![settled $direction $final $vdd]} {
                    ::yowl::util::fail "[dict get $job label] slew [dict get $point slew] load [dict get $point load]: $pin $direction ends at $final V"
                }
                if {[dict exists $record $direction]} {
                    ::yowl::util::fail "[dict get $job label] measures two $direction edges"
                }
                dict set record $direction [edge_record $crossings [expr {$start + $ramp / 2.0}] $direction $levels $derate]
                incr edge
            }
            lappend records $record
        }
    }
    return $records
}

# pilot: every load at the fastest slew, with a long settle and a 5 ps step, for every side state
proc ::yowl::measure::pilots {context header arc variants loads slew label} {
    set points {}
    foreach load $loads {
        lappend points [dict create slew $slew load $load step 5e-12 \
            settle [expr {2e-9 + 15e-9 * $load}]]
    }
    set per_variant [run_variants $context $header $arc $variants [lrepeat [llength $variants] $points] "$label pilot"]

    set pilots {}
    foreach records $per_variant {
        set pilot {}
        foreach load $loads record $records {
            set delay 0
            set transition 0
            dict for {direction edge} $record {
                set delay [expr {max($delay, [dict get $edge delay])}]
                set transition [expr {max($transition, [dict get $edge transition])}]
            }
            dict set pilot $load [dict create delay $delay transition $transition]
        }
        lappend pilots $pilot
    }
    return $pilots
}

# every side state's points in one batch of runs; one list of records per side state
proc ::yowl::measure::run_variants {context header arc variants points_by_variant label} {
    set all_jobs {}
    set counts {}
    foreach variant $variants points $points_by_variant {
        set jobs [edge_jobs $context $header $arc $variant $points $label]
        lappend counts [llength $jobs]
        lappend all_jobs {*}$jobs
    }
    set results [::yowl::spice::run_all $all_jobs]

    set per_variant {}
    set offset 0
    foreach count $counts {
        set last [expr {$offset + $count - 1}]
        lappend per_variant [edge_results [lrange $all_jobs $offset $last] [lrange $results $offset $last] $header]
        incr offset $count
    }
    return $per_variant
}

proc ::yowl::measure::plan_point {pilot header slew load {scale 1.0}} {
    set expected [expect $pilot $load]
    set transition [dict get $expected transition]
    set settle [expr {1e-9 * ([dict get $expected delay] + 6.0 * $transition + 0.3) + [ramp [expr {$slew * 1e-9}] $header] / 2.0}]
    return [dict create slew $slew load $load step [expr {$scale * [step_for $transition]}] settle $settle]
}

# one arc: every side state over a refined grid
proc ::yowl::measure::arc {context header arc index_1 index_2 label} {
    variable refine_rounds
    set variants [::yowl::cells::variants $arc]
    set pilots [pilots $context $header $arc $variants $index_2 [lindex $index_1 0] $label]

    # store: key -> list of records, one per variant
    set store {}
    set slews $index_1
    set loads $index_2
    set report {}
    for {set round 0} {1} {incr round} {
        set wanted {}
        foreach slew $slews {
            foreach load $loads {
                if {![dict exists $store [key $slew $load]]} {
                    lappend wanted [list $slew $load]
                }
            }
        }
        set centres {}
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                set slew [log_centre [lindex $slews $i] [lindex $slews [expr {$i + 1}]]]
                set load [log_centre [lindex $loads $j] [lindex $loads [expr {$j + 1}]]]
                lappend centres [list $i $j $slew $load]
                if {![dict exists $store [key $slew $load]]} {
                    lappend wanted [list $slew $load]
                }
            }
        }
        simulate store $context $header $arc $variants $pilots $wanted "$label round $round"

        # centres held to half the arc bound, on the tables that will be written
        set partitions [partitions $variants $store]
        set tables [grid_tables $store $slews $loads $partitions]
        set centre_records {}
        foreach centre $centres {
            lassign $centre i j slew load
            lappend centre_records [dict get $store [key $slew $load]]
        }
        set verdict [centre_check $tables $centres $centre_records $partitions $slews $loads]
        set rows [dict get $verdict rows]
        set columns [dict get $verdict columns]
        set worst [dict get $verdict worst]
        lappend report "round $round: [llength $slews]x[llength $loads] grid, [llength $wanted] points simulated, [dict size $rows] rows and [dict size $columns] columns fail ([dict get $verdict where]), worst centre error [format %.2f [expr {100 * $worst}]] %"
        puts stderr "$label [dict get $arc related_pin]-[dict get $arc pin]: [lindex $report end]"
        if {[dict size $rows] == 0 && [dict size $columns] == 0} {
            break
        }
        if {$round == $refine_rounds} {
            # past the last round, a centre outside the full bound leaves the arc unwritten
            if {[dict get $verdict misses]} {
                ::yowl::util::fail "$label [dict get $arc related_pin]-[dict get $arc pin]: [dict get $verdict misses] centre values miss the arc bound after $refine_rounds rounds (worst [format %.2f [expr {100 * $worst}]] %)"
            }
            lappend report "refinement stopped after $refine_rounds rounds with centres outside half the bound but inside the bound"
            break
        }
        set slews [lsort -real [concat $slews [dict values $rows]]]
        set loads [lsort -real [concat $loads [dict values $columns]]]
    }

    set half [half_step $context $header $arc $variants $pilots $slews $loads $store $label]
    lappend report $half

    return [dict create slews $slews loads $loads store $store variants $variants partitions $partitions report $report]
}

proc ::yowl::measure::simulate {store_var context header arc variants pilots wanted label} {
    upvar 1 $store_var store
    if {![llength $wanted]} {
        return
    }
    set points_by_variant {}
    foreach pilot $pilots {
        set points {}
        foreach pair $wanted {
            lassign $pair slew load
            lappend points [plan_point $pilot $header $slew $load]
        }
        lappend points_by_variant $points
    }
    set per_variant [run_variants $context $header $arc $variants $points_by_variant $label]

    set index 0
    foreach pair $wanted {
        set records {}
        foreach variant_records $per_variant {
            lappend records [lindex $variant_records $index]
        }
        dict set store [key {*}$pair] $records
        incr index
    }
}

# tables per variant and for the slowest state: list of dicts "direction.quantity" -> table
# the first entry is the slowest state
proc ::yowl::measure::grid_tables {store slews loads partitions} {
    set sets {}
    foreach partition $partitions {
        set members [dict get $partition members]
        set tables {}
        foreach slew $slews {
            set rows_of {}
            foreach load $loads {
                set record [partition_record [dict get $store [key $slew $load]] $members]
                dict for {direction edge} $record {
                    foreach quantity {delay transition} {
                        dict lappend rows_of $direction.$quantity [dict get $edge $quantity]
                    }
                    set level 0
                    foreach crossing [dict get $edge waveform] {
                        dict lappend rows_of $direction.crossing$level $crossing
                        incr level
                    }
                }
            }
            dict for {name row} $rows_of {
                dict lappend tables $name $row
            }
        }
        set table_set {}
        dict for {name values} $tables {
            dict set table_set $name [dict create index_1 $slews index_2 $loads values $values]
        }
        lappend sets $table_set
    }
    return $sets
}

proc ::yowl::measure::partition_record {records members} {
    set chosen {}
    foreach member $members {
        lappend chosen [lindex $records $member]
    }
    return [slowest $chosen]
}

# two side states agree when delay, transition and every waveform crossing lie within the arc bound
proc ::yowl::measure::edges_agree {one other} {
    set pairs [list [dict get $one delay] [dict get $other delay] [dict get $one transition] [dict get $other transition]]
    foreach first [dict get $one waveform] second [dict get $other waveform] {
        lappend pairs $first $second
    }
    foreach {first second} $pairs {
        if {![within_bound [expr {max($first, $second)}] [expr {min($first, $second)}] 1.0]} {
            return 0
        }
    }
    return 1
}

# Side inputs split an arc into one group per state where two states that differ in that input
# alone are further apart than the arc bound anywhere; the other side inputs keep their slowest state.
proc ::yowl::measure::partitions {variants store} {
    set free [dict keys [dict get [lindex $variants 0] state]]
    set splitting {}
    foreach pin $free {
        set count [llength $variants]
        for {set a 0} {$a < $count} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                set first [dict get [lindex $variants $a] state]
                set second [dict get [lindex $variants $b] state]
                if {[dict remove $first $pin] ne [dict remove $second $pin] || [dict get $first $pin] == [dict get $second $pin]} {
                    continue
                }
                dict for {key records} $store {
                    foreach direction {rise fall} {
                        set one [lindex $records $a]
                        set other [lindex $records $b]
                        if {![dict exists $one $direction] || ![dict exists $other $direction]} {
                            continue
                        }
                        if {![edges_agree [dict get $one $direction] [dict get $other $direction]]} {
                            dict set splitting $pin 1
                        }
                    }
                }
            }
        }
    }

    set partitions {}
    set members {}
    set index 0
    foreach variant $variants {
        set terms {}
        foreach pin $free {
            if {[dict exists $splitting $pin]} {
                lappend terms [expr {[dict get $variant state $pin] ? $pin : "!$pin"}]
            }
        }
        set label [expr {[llength $terms] ? [join $terms &] : "all"}]
        dict lappend members $label $index
        incr index
    }
    dict for {label indices} $members {
        lappend partitions [dict create label $label members $indices]
    }
    return $partitions
}

# the step rule's own test: one point again at half the step
proc ::yowl::measure::half_step {context header arc variants pilots slews loads store label} {
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex $loads 0]
    set variant [lindex $variants 0]
    set pilot [lindex $pilots 0]
    set point [plan_point $pilot $header $slew $load 0.5]
    set jobs [edge_jobs $context $header $arc $variant [list $point] "$label half step"]
    set record [lindex [edge_results $jobs [::yowl::spice::run_all $jobs] $header] 0]
    set reference [lindex [dict get $store [key $slew $load]] 0]
    set lines {}
    dict for {direction edge} $record {
        foreach quantity {delay transition} {
            set fine [dict get $edge $quantity]
            set coarse [dict get $reference $direction $quantity]
            if {![within_bound $coarse $fine 0.25]} {
                ::yowl::util::fail "$label: $direction $quantity at slew $slew load $load moves from $coarse to $fine ns at half the step"
            }
            lappend lines [format "%s %s %.5f ns, %+.5f ns at half step" $direction $quantity $coarse [expr {$fine - $coarse}]]
        }
    }
    return "half step at slew $slew load $load ([format %.2f [expr {[dict get $point step] * 1e12}]] ps): [join $lines {; }]"
}

# pin capacitance: charge drawn from the input source over its ramp, divided by the swing,
# for each edge in every state of the other inputs
proc ::yowl::measure::pincap {context header description label} {
    variable pincap_slew
    variable pincap_tail
    set inputs [dict get $description inputs]
    set vdd [dict get $context vdd]
    set ramp [ramp $pincap_slew $header]
    set lead $::yowl::deck::lead
    set rise_at $lead
    set fall_at [expr {$rise_at + $ramp + $pincap_tail}]
    set stop [expr {$fall_at + $ramp + $pincap_tail}]

    set sources {}
    foreach pin $inputs {
        set name [string tolower $pin]
        lappend sources "V$pin $pin 0 PWL(0 \{l_$name\} [::yowl::deck::number $rise_at] \{l_$name\} [::yowl::deck::number [expr {$rise_at + $ramp}]] \{h_$name\} [::yowl::deck::number $fall_at] \{h_$name\} [::yowl::deck::number [expr {$fall_at + $ramp}]] \{l_$name\})"
    }

    set control {}
    set expected {}
    set sentinels {}
    set probes {}
    set number 0
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set states {{}}
        foreach other $others {
            set grown {}
            foreach state $states {
                lappend grown [concat $state [list $other 0]] [concat $state [list $other 1]]
            }
            set states $grown
        }
        foreach state $states {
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
            set probe c$number
            lappend control {*}[::yowl::deck::alter_lines $params] reset
            lappend control "tran 1e-12 [::yowl::deck::number $stop] 0 1e-12"
            lappend control "meas tran ${probe}_rise INTEG i(V$pin) FROM=[::yowl::deck::number $rise_at] TO=[::yowl::deck::number $fall_at]"
            lappend control "meas tran ${probe}_fall INTEG i(V$pin) FROM=[::yowl::deck::number $fall_at] TO=[::yowl::deck::number $stop]"
            lappend control "let ${probe}_tend = time\[length(time)-1\]" "print ${probe}_tend" "echo yowl_done $probe"
            lappend expected ${probe}_rise ${probe}_fall
            dict set sentinels $probe $stop
            lappend probes $probe $pin
            incr number
        }
    }
    set mapping [dict merge [dict remove $context vdd supply_ports] [dict create \
        PARAMS [::yowl::deck::param_lines $params] \
        SOURCES [join $sources \n] \
        POINTS [join $control \n]]]
    set deck [::yowl::deck::render [::yowl::deck::template pincap] $mapping]
    set job [dict create deck $deck expected $expected sentinels $sentinels label "$label pin capacitance"]
    set values [lindex [::yowl::spice::run_all [list $job]] 0]
    return [pincap_values $probes $values $vdd]
}

# charge leaves the source while it charges the pin, so the rise integral is negative
proc ::yowl::measure::pincap_values {probes values vdd} {
    set pins {}
    foreach {probe pin} $probes {
        set rise [expr {-[dict get $values ${probe}_rise] / $vdd * 1e12}]
        set fall [expr {[dict get $values ${probe}_fall] / $vdd * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            ::yowl::util::fail "pin $pin: charge of the wrong sign (rise $rise pF, fall $fall pF)"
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

# Liberty form of a side state, for when and sdf_cond
proc ::yowl::measure::conjoin {when extra} {
    if {$extra eq "all" || $extra eq ""} {
        return $when
    }
    if {$when eq "1"} {
        return $extra
    }
    return "$when&$extra"
}

proc ::yowl::measure::sdf_condition {when} {
    if {$when eq "1"} {
        return "1'b1"
    }
    return [string map {& " && " | " || "} $when]
}

# timing groups of one measured arc: one group, or one per side state where the states differ by more than the bound
proc ::yowl::measure::timing_groups {arc result} {
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set store [dict get $result store]
    set partitions [dict get $result partitions]

    set groups {}
    foreach partition $partitions {
        set when [conjoin [dict get $arc when] [dict get $partition label]]
        set tables {}
        set waveforms {}
        foreach slew $slews {
            set rows {}
            foreach load $loads {
                set record [partition_record [dict get $store [key $slew $load]] [dict get $partition members]]
                dict for {direction edge} $record {
                    dict lappend rows cell_$direction [dict get $edge delay]
                    dict lappend rows ${direction}_transition [dict get $edge transition]
                    dict lappend rows $direction [dict get $edge waveform]
                }
            }
            dict for {name row} $rows {
                if {$name in {rise fall}} {
                    dict lappend waveforms $name $row
                } else {
                    dict lappend tables $name $row
                }
            }
        }
        lappend groups [dict create \
            pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
            timing_type [dict get $arc timing_type] timing_sense [dict get $arc timing_sense] \
            when $when sdf_cond [sdf_condition $when] \
            index_1 $slews index_2 $loads tables $tables waveforms $waveforms]
    }
    return [list [expr {[llength $partitions] > 1}] $groups]
}

proc ::yowl::measure::characterise {cell group} {
    variable voltages
    set started [clock milliseconds]
    set header [::yowl::kit::load_header]
    set facts [::yowl::kit::load_cell $cell]
    set paths [::yowl::kit::paths]
    set models [dict create file [dict get $paths models] section [dict get $paths section] \
        digest [concat {*}[::yowl::kit::load_models]]]
    set description [::yowl::cells::load $cell]
    if {[dict get $description cell] ne $cell} {
        ::yowl::util::fail "cells/[::yowl::cells::short_name $cell].tcl describes [dict get $description cell]"
    }
    set netlist [::yowl::util::read_file [::yowl::util::build_dir netlists $cell.spice]]
    set context [::yowl::deck::context $cell $header $models $netlist [dict get $facts pins]]
    set label [::yowl::cells::short_name $cell]
    set tables_file [::yowl::util::build_dir tables $cell.tcl]

    set arcs [dict get $description arcs]
    if {$group ne ""} {
        if {![dict exists $arcs $group]} {
            ::yowl::util::fail "$cell has no arc $group (arcs: [dict keys $arcs])"
        }
        set previous [::yowl::util::read_dict $tables_file]
        set pins [dict get $previous pins]
        set report [dict get $previous report]
    } else {
        set capacitances [pincap $context $header $description $label]
        set pins {}
        set report {}
    }

    # pins
    set max_transition [dict get $header default_max_transition]
    if {$group eq ""} {
        foreach pin [dict get $description inputs] {
            set attributes [dict get $capacitances $pin]
            dict set attributes direction input
            dict set attributes max_transition $max_transition
            if {$pin in [dict get $description clocks]} {
                dict set attributes clock true
            }
            dict set pins $pin $attributes
        }
    }

    # arcs
    set groups {}
    if {$group ne ""} {
        foreach existing [dict get $previous arcs] {
            if {"[dict get $existing related_pin]-[dict get $existing pin]" ne $group} {
                lappend groups $existing
            }
        }
    }
    dict for {name arc} $arcs {
        if {$group ne "" && $name ne $group} {
            continue
        }
        set pin [dict get $arc pin]
        set indices [dict get $facts indices $pin]
        set result [arc $context $header $arc [dict get $indices index_1] [dict get $indices index_2] $label]
        lassign [timing_groups $arc $result] split arc_groups
        lappend groups {*}$arc_groups
        dict set report $name [concat [dict get $result report] [list [expr {$split ? "side states differ by more than the arc bound: one group per state" : "slowest side state kept"}]]]
    }

    # outputs: the largest load index and the largest transition reached
    foreach pin [dict get $description outputs] {
        set transition 0
        set load 0
        foreach timing $groups {
            if {[dict get $timing pin] ne $pin} {
                continue
            }
            set load [expr {max($load, [lindex [dict get $timing index_2] end])}]
            dict for {name table} [dict get $timing tables] {
                if {[string match *_transition $name]} {
                    foreach row $table {
                        set transition [expr {max($transition, [tcl::mathfunc::max {*}$row])}]
                    }
                }
            }
        }
        if {$load == 0} {
            ::yowl::util::fail "$cell output $pin has no timing group"
        }
        dict set pins $pin [dict create direction output function [dict get $description functions $pin] \
            max_capacitance $load max_transition $transition]
    }

    set tables [dict create cell $cell area [dict get $facts area] pins $pins \
        storage [dict get $description storage] arcs $groups voltages $voltages report $report]
    foreach optional {cell_attributes pin_attributes} {
        if {[dict exists $description $optional]} {
            dict set tables $optional [dict get $description $optional]
        }
    }
    # the tables file replaces the old one only once its Liberty is written
    set library [::yowl::util::build_dir lib cells $cell.lib]
    ::yowl::util::write_file $tables_file.new $tables\n
    ::yowl::liberty::write_cell $tables_file.new $library $header
    file rename -force $tables_file.new $tables_file
    set lines [list "$cell: [llength $groups] timing groups written to $library in [expr {([clock milliseconds] - $started) / 1000}] s" \
        [format "ngspice: %d processes run, %.1f s of process time (cache hits not counted)" $::yowl::spice::processes $::yowl::spice::seconds]]
    dict for {name arc_lines} $report {
        foreach line $arc_lines {
            lappend lines "  $name: $line"
        }
    }
    set text [join $lines \n]\n
    ::yowl::util::write_file [::yowl::util::build_dir reports $cell.characterise.txt] $text
    puts -nonewline $text
}

# rows and columns to insert where bilinear lookup misses a centre by more than half the arc bound
# TABLE_SETS holds one set of tables per partition, as grid_tables gives them
proc ::yowl::measure::centre_check {table_sets centres centre_records partitions slews loads} {
    set rows {}
    set columns {}
    set where {}
    set worst 0
    set misses 0
    set compared 0
    foreach centre $centres records $centre_records {
        lassign $centre i j slew load
        set candidates {}
        foreach partition $partitions {
            lappend candidates [partition_record $records [dict get $partition members]]
        }
        foreach record $candidates table_set $table_sets {
            dict for {name table} $table_set {
                lassign [split $name .] direction quantity
                if {![dict exists $record $direction]} {
                    continue
                }
                if {[regexp {^crossing(\d+)$} $quantity -> level]} {
                    set simulated [lindex [dict get $record $direction waveform] $level]
                } else {
                    set simulated [dict get $record $direction $quantity]
                }
                set estimate [dict get [::yowl::table::lookup $table $slew $load] value]
                set worst [expr {max($worst, abs($estimate - $simulated) / max(abs($simulated), 1e-9))}]
                incr compared
                if {![within_bound $estimate $simulated 1.0]} {
                    incr misses
                }
                if {![within_bound $estimate $simulated 0.5]} {
                    dict incr where $name
                    dict set rows $i [log_centre [lindex $slews $i] [lindex $slews [expr {$i + 1}]]]
                    dict set columns $j [log_centre [lindex $loads $j] [lindex $loads [expr {$j + 1}]]]
                }
            }
        }
    }
    if {!$compared} {
        ::yowl::util::fail "no table value to compare at the grid centres"
    }
    return [dict create rows $rows columns $columns worst $worst where $where misses $misses]
}
