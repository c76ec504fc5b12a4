package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

# scratch decks, outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yowl-full-test-[pid]]
file mkdir [file join $scratch runs]
configure -tmpdir $scratch
set ::env(OMP_NUM_THREADS) 1

set vdd 1.8
set ngspice_runs 0
set ngspice_seconds 0.0

# A failed check returns its message, so the test reports one line and not a trace
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return $message
}

# Written library

proc library_path {cell} {
    return [::yowl::util::build_dir lib cells $cell.lib]
}

proc read_written {path} {
    if {![file isfile $path]} {
        error "$path is missing (make lib writes it)"
    }
    return [::yowl::reader::read_library $path]
}

proc attributes {group} {
    set values {}
    foreach attribute [dict get $group attributes] {
        dict set values [lindex $attribute 0] [lindex $attribute 1]
    }
    return $values
}

proc children {group name {argument ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child name] eq $name && ($argument eq "" || [lindex [dict get $child arguments] 0] eq $argument)} {
            lappend found $child
        }
    }
    return $found
}

# The decks take loads in pF and times in ns, delays at 50 % and the table slew as the 20 to 80 %
# time, so a header that says otherwise fails rather than compare unlike values.
proc check_units {path library} {
    set values [attributes $library]
    foreach {key expected} {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        slew_derate_from_library 1
    } {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]
            || [dict get $values $key] != $expected} {
            error "$path: $key is not $expected, which the decks assume"
        }
    }
    if {![dict exists $values time_unit] || [dict get $values time_unit] ne "1ns"} {
        error "$path: time_unit is not 1ns, which the decks assume"
    }
    set load [expr {[dict exists $values capacitive_load_unit] ? [dict get $values capacitive_load_unit] : {}}]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]] || [lindex $load 0] != 1
        || [string tolower [lindex $load 1]] ne "pf"} {
        error "$path: capacitive_load_unit is not 1 pF, which the decks assume"
    }
}

# The rising_edge group of PIN related to RELATED whose when is one of WHENS, where {} stands for
# a group without when. Returns its when and its tables, each as index_1, index_2 and values rows.
proc timing_group {path library cell pin related whens} {
    set found {}
    foreach cell_group [children $library cell $cell] {
        foreach pin_group [children $cell_group pin $pin] {
            foreach timing [children $pin_group timing] {
                set values [attributes $timing]
                set when [expr {[dict exists $values when] ? [dict get $values when] : ""}]
                if {[dict exists $values related_pin] && [dict get $values related_pin] eq $related
                    && [dict exists $values timing_type] && [dict get $values timing_type] eq "rising_edge"
                    && $when in $whens} {
                    lappend found [list $when $timing]
                }
            }
        }
    }
    set conditions [lmap when $whens {expr {$when eq "" ? "none" : "\"$when\""}}]
    if {[llength $conditions] > 1} {
        set conditions [list [join [lrange $conditions 0 end-1] ", "] [lindex $conditions end]]
    }
    set label "of $cell pin $pin related to $related with when [join $conditions { or }]"
    if {[llength $found] == 0} {
        error "$path has no rising_edge timing group $label"
    }
    if {[llength $found] > 1} {
        error "$path has [llength $found] rising_edge timing groups $label, not one"
    }

    lassign [lindex $found 0] when timing
    set tables {}
    foreach table [dict get $timing groups] {
        set values [attributes $table]
        set where "$path: [dict get $table name] of the timing group $label"
        foreach key {index_1 index_2 values} {
            if {![dict exists $values $key]} {
                error "$where has no $key"
            }
        }
        dict set tables [dict get $table name] [dict create \
            index_1 [numbers $where [lindex [dict get $values index_1] 0]] \
            index_2 [numbers $where [lindex [dict get $values index_2] 0]] \
            values [lmap row [dict get $values values] {numbers $where $row}]]
    }
    return [dict create when $when tables $tables]
}

proc numbers {where text} {
    set entries [split [string map {" " ""} $text] ,]
    foreach entry $entries {
        if {![string is double -strict $entry]} {
            error "$where holds '$entry', which is not a number"
        }
    }
    return $entries
}

proc position {index value} {
    set number 0
    foreach entry $index {
        if {abs($entry - $value) <= 1e-6 * abs($value)} {
            return $number
        }
        incr number
    }
    return -1
}

# written value at a grid point, in ns
proc table_value {path group kind slew load} {
    if {![dict exists $group tables $kind]} {
        error "$path: the timing group with when \"[dict get $group when]\" has no $kind"
    }
    set table [dict get $group tables $kind]
    set row [position [dict get $table index_1] $slew]
    set column [position [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "$path: slew $slew and load $load are not a grid point of $kind"
    }
    return [lindex [dict get $table values] $row $column]
}

# Decks

proc kit_file {relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A $relative]
    if {![file isfile $path]} {
        error "kit file $path is missing"
    }
    return $path
}

proc ns {value} {
    return [format %.6gn $value]
}

# Clock of one grid point, in ns. CLK rises at edges 0, 1 and 2, a period apart, and each level
# lasts its ramp plus 2 ns and 15 ns/pF of load, which leaves the output long settled.
proc clock_plan {slew load} {
    set ramp [expr {$slew / 0.6}]
    set settle [expr {2.0 + 15.0 * $load}]
    set half [expr {$ramp + $settle}]
    return [dict create ramp $ramp settle $settle half $half period [expr {2.0 * $half}] first 1.0]
}

proc edge_time {plan edge} {
    return [expr {[dict get $plan first] + $edge * [dict get $plan period]}]
}

proc stop_time {plan} {
    return [expr {[edge_time $plan 2] + [dict get $plan half]}]
}

proc clock_source {plan} {
    global vdd
    set ramp [ns [dict get $plan ramp]]
    return "VCLK CLK 0 PULSE(0 $vdd [ns [dict get $plan first]] $ramp $ramp [ns [dict get $plan settle]] [ns [dict get $plan period]])"
}

# a data pin at LEVELS for edges 0, 1 and 2, moved with a 50 ps ramp halfway through each low phase
proc data_source {pin levels plan} {
    global vdd
    set points [list 0 [expr {[lindex $levels 0] * $vdd}]]
    foreach edge {1 2} {
        set move [expr {[edge_time $plan $edge] - [dict get $plan settle] / 2.0}]
        lappend points [ns $move] [expr {[lindex $levels $edge-1] * $vdd}] \
            [ns [expr {$move + 0.05}]] [expr {[lindex $levels $edge] * $vdd}]
    }
    return "V$pin $pin 0 PWL([join $points])"
}

proc measure_name {pin edge} {
    return [string tolower $pin]_$edge
}

# Levels of an output after edges 0, 1 and 2, given its directions at edges 1 and 2
proc output_levels {directions} {
    return [expr {[lindex $directions 0] eq "rise" ? {0 1 0} : {1 0 1}}]
}

# CLK and every output crossing 50 % at edges 1 and 2, each looked for only while CLK is high
# after its edge, and every output's level just before CLK rises again (OUTPUTS: pin -> directions)
proc measures {plan outputs} {
    global vdd
    set threshold [expr {$vdd / 2.0}]
    set lines {}
    foreach edge {1 2} {
        set from [ns [edge_time $plan $edge]]
        set to [ns [expr {[edge_time $plan $edge] + [dict get $plan half]}]]
        lappend lines ".meas tran [measure_name clk $edge] WHEN v(clk)=$threshold RISE=1 FROM=$from TO=$to"
        dict for {pin directions} $outputs {
            set sense [string toupper [lindex $directions $edge-1]]
            lappend lines ".meas tran [measure_name $pin $edge] WHEN v([string tolower $pin])=$threshold $sense=1 FROM=$from TO=$to"
        }
    }
    foreach edge {0 1 2} {
        set end [expr {$edge < 2 ? [edge_time $plan [expr {$edge + 1}]] : [stop_time $plan]}]
        set at [expr {$end - 0.01}]
        dict for {pin directions} $outputs {
            lappend lines ".meas tran level_[measure_name $pin $edge] FIND v([string tolower $pin]) AT=[ns $at]"
        }
    }
    return $lines
}

# PORTS in the subcircuit's order; SOURCES drive every input but CLK
proc flop_deck {title cell ports sources load_pin load plan outputs} {
    global vdd
    set lines [list "* $title" \
        ".option scale=1e-6" \
        ".lib \"[kit_file libs.tech/combined/sky130.lib.spice]\" tt" \
        ".temp 25" \
        ".include \"[kit_file libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]\"" \
        "" \
        "VVPWR VPWR 0 $vdd" "VVPB VPB 0 $vdd" "VVGND VGND 0 0" "VVNB VNB 0 0" \
        [clock_source $plan] {*}$sources \
        "XDUT $ports $cell" \
        "C$load_pin $load_pin 0 ${load}p" \
        "" \
        ".tran 1p [ns [stop_time $plan]] 0 1p" \
        {*}[measures $plan $outputs] \
        ".end"]
    return "[join $lines \n]\n"
}

# Runs one deck in its own folder and returns its measures. A failed run, an error line in the
# log or a missing measure fails, because ngspice can leave a measure out and still exit 0.
proc run_deck {name text expected} {
    global scratch ngspice_runs ngspice_seconds
    set folder [file join $scratch runs $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel

    ::yowl::spice::version
    set here [pwd]
    set started [clock milliseconds]
    cd $folder
    try {
        set failed [catch {exec ngspice -b deck.sp 2>@1} log options]
    } finally {
        cd $here
    }
    incr ngspice_runs
    set ngspice_seconds [expr {$ngspice_seconds + ([clock milliseconds] - $started) / 1000.0}]
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            error "$name: ngspice exited with status [lindex $status 2]"
        }
        error "$name: ngspice did not run: $log"
    }

    # the characterisation's own log rules: any error or warning line, a value printed twice or a
    # missing measure fails
    if {[catch {::yowl::spice::parse_log $log $expected {}} values]} {
        error "$name: $values"
    }
    return $values
}

# Runs a flop deck and returns the CLK to output delays in ns, pin -> {edge-1 edge-2}, once
# every output has read its level after each edge
proc flop_run {name deck plan outputs} {
    global vdd
    set expected {}
    foreach line [measures $plan $outputs] {
        lappend expected [lindex $line 2]
    }
    set values [run_deck $name $deck $expected]

    set delays {}
    dict for {pin directions} $outputs {
        foreach edge {0 1 2} level [output_levels $directions] {
            set volts [dict get $values level_[measure_name $pin $edge]]
            if {($level && $volts < 0.9 * $vdd) || (!$level && $volts > 0.1 * $vdd)} {
                error "$name: $pin reads $volts V after edge $edge, where it should be [expr {$level ? "high" : "low"}]"
            }
        }
        foreach edge {1 2} {
            set clock [dict get $values [measure_name clk $edge]]
            dict lappend delays $pin [expr {1e9 * ([dict get $values [measure_name $pin $edge]] - $clock)}]
        }
    }
    return $delays
}

# Comparisons, in ps

proc report_line {label written fresh} {
    puts [format "%s: written %.2f ps, fresh %.2f ps, difference %+.2f ps" $label [expr {1000.0 * $written}] \
        [expr {1000.0 * $fresh}] [expr {1000.0 * ($written - $fresh)}]]
}

proc agreement {label written fresh bound} {
    report_line $label $written $fresh
    set difference [expr {1000.0 * ($written - $fresh)}]
    return [expr {abs($difference) <= $bound ? "ok" : [format "off by %+.2f ps" $difference]}]
}

# A merged group holding the functional mode may lie above the scan mode by up to the arc bound
# (5 % or 2 ps), but not below it by more than 1 ps
proc merged_agreement {label written fresh} {
    report_line $label $written $fresh
    set difference [expr {1000.0 * ($written - $fresh)}]
    if {$difference >= -1.0 && abs($difference) <= max(50.0 * $fresh, 2.0)} {
        return ok
    }
    return [format "off by %+.2f ps" $difference]
}

# sdfxtp_1 in scan mode

# The middle point of the 7x7 grid, where the characterisation and a fresh run at a 1 ps step
# agreed within 0.2 ps, so the bound is 1 ps
set scan_slew 0.122474
set scan_load 0.00902701

# CLK to Q delays (ns) of one mode, the selected data pin storing 0, then 1, then 0 and the
# other one held low
proc mode_delays {mode} {
    global scan_slew scan_load vdd
    set plan [clock_plan $scan_slew $scan_load]
    set outputs {Q {rise fall}}
    if {$mode eq "scan"} {
        set sources [list "VSCE SCE 0 $vdd" "VD D 0 0" [data_source SCD {0 1 0} $plan]]
    } else {
        set sources [list "VSCE SCE 0 0" "VSCD SCD 0 0" [data_source D {0 1 0} $plan]]
    }
    set deck [flop_deck "sdfxtp_1 $mode mode, CLK to Q" sky130_fd_sc_hd__sdfxtp_1 \
        {CLK D SCD SCE VGND VNB VPB VPWR Q} $sources Q $scan_load $plan $outputs]
    return [dict get [flop_run sdfxtp_1-$mode $deck $plan $outputs] Q]
}

# Compares Q's cell_rise and cell_fall in the group that covers SCE high with a fresh scan-mode
# run. The writer keeps both modes in one group under when 1 when they agree within the arc
# bound, and that group holds the slower mode at each grid point, so the functional mode runs
# too. Where it is the slower, the written value need only lie within the merged bound of the
# scan mode.
proc scan_case {} {
    global scan_slew scan_load
    set path [library_path sky130_fd_sc_hd__sdfxtp_1]
    set library [read_written $path]
    check_units $path $library
    set group [timing_group $path $library sky130_fd_sc_hd__sdfxtp_1 Q CLK {SCE 1 {}}]
    set when [dict get $group when]
    set scan [mode_delays scan]
    set functional $scan
    if {$when ne "SCE"} {
        set functional [mode_delays functional]
    }

    set result {}
    foreach kind {cell_rise cell_fall} fresh $scan other $functional {
        set written [table_value $path $group $kind $scan_slew $scan_load]
        set label "sdfxtp_1 Q $kind when \"$when\""
        if {$when ne "SCE"} {
            puts [format "%s: fresh functional mode %.2f ps" $label [expr {1000.0 * $other}]]
        }
        if {$other > $fresh} {
            lappend result $kind [merged_agreement $label $written $fresh]
        } else {
            lappend result $kind [agreement $label $written $fresh 1.0]
        }
    }
    return $result
}

test full-scan-1 {sdfxtp_1 CLK to Q with SCE high against a fresh scan-mode run} -body {
    outcome {scan_case}
} -result {cell_rise ok cell_fall ok}

# dfxbp_1 Q and Q_N

# Each output has its own load index, and each is measured with the other one open, as in the
# characterisation. The point is the middle of the 7x7 grid, where the characterisation and a
# fresh run at a 1 ps step agreed within 0.3 ps (0.7 ps at the slowest corner), so the bound is 1 ps.
set outputs_slew 0.122474
set outputs_load {Q 0.00892501 Q_N 0.00930174}

# D stores 0, then 1, then 0. Q rises and Q_N falls at the edge that stores 1, and the other way
# round at the edge that stores 0; flop_run fails when either output misses its crossing or level.
proc outputs_case {pin} {
    global outputs_slew outputs_load
    set path [library_path sky130_fd_sc_hd__dfxbp_1]
    set library [read_written $path]
    check_units $path $library
    set group [timing_group $path $library sky130_fd_sc_hd__dfxbp_1 $pin CLK {1 {}}]

    set load [dict get $outputs_load $pin]
    set plan [clock_plan $outputs_slew $load]
    set outputs {Q {rise fall} Q_N {fall rise}}
    set deck [flop_deck "dfxbp_1, CLK to $pin with $pin loaded" sky130_fd_sc_hd__dfxbp_1 \
        {CLK D VGND VNB VPB VPWR Q Q_N} [list [data_source D {0 1 0} $plan]] $pin $load $plan $outputs]
    set delays [dict get [flop_run dfxbp_1-[string tolower $pin] $deck $plan $outputs] $pin]

    set result {}
    foreach fresh $delays direction [dict get $outputs $pin] {
        set kind cell_$direction
        set written [table_value $path $group $kind $outputs_slew $load]
        lappend result $kind [agreement "dfxbp_1 $pin $kind" $written $fresh 1.0]
    }
    return $result
}

test full-outputs-1 {dfxbp_1 CLK to Q against a fresh run with Q loaded and Q_N open} -body {
    outcome {outputs_case Q}
} -result {cell_rise ok cell_fall ok}

test full-outputs-2 {dfxbp_1 CLK to Q_N against a fresh run with Q_N loaded and Q open} -body {
    outcome {outputs_case Q_N}
} -result {cell_fall ok cell_rise ok}

# sdfxtp_1 SCD energy

# The written rise_power and fall_power of an input are the mean over the states where its edge
# moves a node. For SCD those are the 16 states with SCE high, and the energy splits by CLK: with
# CLK low the master follows SCD, with CLK high only the mux output moves, and D and Q shift it by
# under 1 fJ. So the mean of one CLK-low and one CLK-high run stands for the 16. Leakage over the
# 2 ns windows is about 0.04 fJ and is not taken off.
set energy_slew 0.01

# Entry of a pin's internal_power table KIND at SLEW, and at LOAD for an output; an input's
# table has index_1 alone
proc power_entry {path library cell pin kind slew {load ""}} {
    set found [lmap cell_group [children $library cell $cell] {children $cell_group pin $pin}]
    set groups [concat {*}[lmap pin_group [concat {*}$found] {children $pin_group internal_power}]]
    if {[llength $groups] != 1} {
        error "$path: pin $pin of $cell has [llength $groups] internal_power groups, not one"
    }
    set tables [children [lindex $groups 0] $kind]
    if {[llength $tables] != 1} {
        error "$path: the internal_power of $cell pin $pin has no $kind"
    }
    set values [attributes [lindex $tables 0]]
    set where "$path: $kind of $cell pin $pin"
    set keys [expr {$load eq "" ? {index_1 values} : {index_1 index_2 values}}]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$where has no $key"
        }
    }
    set slew_at [position [numbers $where [lindex [dict get $values index_1] 0]] $slew]
    set rows [lmap row [dict get $values values] {numbers $where $row}]
    if {$load eq ""} {
        lassign [list 0 $slew_at] row column
    } else {
        lassign [list $slew_at [position [numbers $where [lindex [dict get $values index_2] 0]] $load]] row column
    }
    if {$slew_at < 0 || $column < 0} {
        error "$where has no entry at slew $slew[expr {$load eq "" ? "" : " and load $load"}]"
    }
    return [lindex $rows $row $column]
}

proc input_power {path library cell pin slew} {
    return [expr {[power_entry $path $library $cell $pin rise_power $slew]
        + [power_entry $path $library $cell $pin fall_power $slew]}]
}

# supply energy (pJ) of SCD rising at 4 ns and falling at 6 ns, with SCE at MODE and CLK left at
# LEVEL after a first edge has written Q low
proc scd_energy {mode level slew} {
    global vdd
    set clock [expr {$level ? "PWL(0 0 1n 0 1.05n $vdd)" : "PWL(0 0 1n 0 1.05n $vdd 2n $vdd 2.05n 0)"}]
    set lines [list "* sdfxtp_1 SCD edges with SCE [expr {$mode ? "high" : "low"}] and CLK [expr {$level ? "high" : "low"}]" \
        ".option scale=1e-6" \
        ".lib \"[kit_file libs.tech/combined/sky130.lib.spice]\" tt" \
        ".temp 25" \
        ".include \"[kit_file libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]\"" \
        "" \
        "VVPWR VPWR 0 $vdd" "VVPB VPB 0 $vdd" "VVGND VGND 0 0" "VVNB VNB 0 0" \
        "VCLK CLK 0 $clock" "VSCE SCE 0 [expr {$mode * $vdd}]" "VD D 0 0" \
        "VSCD SCD 0 PWL(0 0 4n 0 [ns [expr {4.0 + $slew / 0.6}]] $vdd 6n $vdd [ns [expr {6.0 + $slew / 0.6}]] 0)" \
        "XDUT CLK D SCD SCE VGND VNB VPB VPWR Q sky130_fd_sc_hd__sdfxtp_1" \
        "" \
        ".tran 1p 8.5n 0 5p"]
    foreach edge {rise fall} from {3.9n 5.9n} to {5.9n 7.9n} {
        foreach supply {vpwr vpb} {
            lappend lines ".meas tran q_${edge}_$supply INTEG i(v$supply) FROM=$from TO=$to"
        }
    }
    lappend lines ".end"
    set expected {q_rise_vpwr q_rise_vpb q_fall_vpwr q_fall_vpb}
    set values [run_deck sdfxtp_1-scd-sce$mode-clk$level "[join $lines \n]\n" $expected]
    set energy 0.0
    foreach key $expected {
        set energy [expr {$energy - 1e12 * $vdd * [dict get $values $key]}]
    }
    return $energy
}

proc scd_energy_case {} {
    global energy_slew
    set path [library_path sky130_fd_sc_hd__sdfxtp_1]
    set library [read_written $path]
    check_units $path $library
    set written [input_power $path $library sky130_fd_sc_hd__sdfxtp_1 SCD $energy_slew]
    set low [scd_energy 1 0 $energy_slew]
    set high [scd_energy 1 1 $energy_slew]
    set fresh [expr {($low + $high) / 2.0}]
    puts [format "sdfxtp_1 SCD rise plus fall energy: written %.2f fJ, fresh %.2f fJ (CLK low %.2f, CLK high %.2f)" \
        [expr {1000.0 * $written}] [expr {1000.0 * $fresh}] [expr {1000.0 * $low}] [expr {1000.0 * $high}]]
    set share [expr {100.0 * ($written - $fresh) / $fresh}]
    return [expr {abs($share) <= 10.0 ? "ok" : [format "off by %+.1f %%" $share]}]
}

# within 10 %, where counting only the CLK-low states or only the CLK-high ones would be about
# 43 % over or under
test full-energy-1 {sdfxtp_1 SCD rise plus fall energy against two fresh runs, CLK low and high} -body {
    outcome {scd_energy_case}
} -result ok

# The written SCD energy has no when, so a reader charges it in the functional mode too, where
# SCD moves only the mux's off branch (design review N2). Listed until input power is written
# per mode.
proc scd_functional_case {} {
    global energy_slew
    set path [library_path sky130_fd_sc_hd__sdfxtp_1]
    set library [read_written $path]
    set written [input_power $path $library sky130_fd_sc_hd__sdfxtp_1 SCD $energy_slew]
    set fresh [expr {([scd_energy 0 0 $energy_slew] + [scd_energy 0 1 $energy_slew]) / 2.0}]
    puts [format "sdfxtp_1 SCD rise plus fall energy with SCE low: written %.2f fJ, fresh %.3f fJ" \
        [expr {1000.0 * $written}] [expr {1000.0 * $fresh}]]
    return [expr {abs($written - $fresh) <= 0.1 * abs($fresh) + 1e-4 ? "ok" : "written [format %.2f [expr {1000.0 * $written}]] fJ"}]
}

test full-energy-2 {sdfxtp_1 SCD energy holds in the functional mode as well} -constraints listedMiss -body {
    outcome {scd_functional_case}
} -result ok

# dfxbp_1 clock event energy

# A reader adds the internal power of every output that switches, so Q rise_power plus Q_N
# fall_power must give the energy of the edge that stores 1 with both outputs loaded, and Q
# fall_power plus Q_N rise_power that of the edge that stores 0. The rising output's C V2 comes
# off, since the supply charges its load with it.
proc event_case {} {
    global outputs_slew outputs_load vdd
    set path [library_path sky130_fd_sc_hd__dfxbp_1]
    set library [read_written $path]
    check_units $path $library
    set load_q [dict get $outputs_load Q]
    set load_qn [dict get $outputs_load Q_N]
    set ramp [expr {$outputs_slew / 0.6}]

    # CLK rises at 1, 5 and 11 ns; D rises at 3 ns and falls at 9 ns
    set clock "PWL(0 0 1n 0 [ns [expr {1.0 + $ramp}]] $vdd 2.5n $vdd [ns [expr {2.5 + $ramp}]] 0\
        5n 0 [ns [expr {5.0 + $ramp}]] $vdd 7.5n $vdd [ns [expr {7.5 + $ramp}]] 0 11n 0 [ns [expr {11.0 + $ramp}]] $vdd)"
    set lines [list "* dfxbp_1 clock events with Q and Q_N loaded" \
        ".option scale=1e-6" \
        ".lib \"[kit_file libs.tech/combined/sky130.lib.spice]\" tt" \
        ".temp 25" \
        ".include \"[kit_file libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]\"" \
        "" \
        "VVPWR VPWR 0 $vdd" "VVPB VPB 0 $vdd" "VVGND VGND 0 0" "VVNB VNB 0 0" \
        "VCLK CLK 0 $clock" "VD D 0 PWL(0 0 3n 0 3.05n $vdd 9n $vdd 9.05n 0)" \
        "XDUT CLK D VGND VNB VPB VPWR Q Q_N sky130_fd_sc_hd__dfxbp_1" \
        "CQ Q 0 ${load_q}p" "CQ_N Q_N 0 ${load_qn}p" \
        "" \
        ".tran 1p 13.5n 0 1p"]
    foreach event {one zero} from {5n 11n} to {7.5n 13.5n} {
        foreach supply {vpwr vpb} {
            lappend lines ".meas tran q_${event}_$supply INTEG i(v$supply) FROM=$from TO=$to"
        }
        lappend lines ".meas tran q_${event}_end FIND v(q) AT=[ns [expr {[string trimright $to n] - 0.01}]]"
    }
    lappend lines ".end"
    set expected {q_one_vpwr q_one_vpb q_one_end q_zero_vpwr q_zero_vpb q_zero_end}
    set values [run_deck dfxbp_1-event "[join $lines \n]\n" $expected]
    if {[dict get $values q_one_end] < 0.9 * $vdd || [dict get $values q_zero_end] > 0.1 * $vdd} {
        error "dfxbp_1-event: Q does not store 1 and then 0"
    }

    set result {}
    foreach event {one zero} rising [list $load_q $load_qn] kinds {{rise_power fall_power} {fall_power rise_power}} {
        set fresh [expr {-1e12 * $vdd * ([dict get $values q_${event}_vpwr] + [dict get $values q_${event}_vpb]) - $rising * $vdd * $vdd}]
        set written [expr {[power_entry $path $library sky130_fd_sc_hd__dfxbp_1 Q [lindex $kinds 0] $outputs_slew $load_q]
            + [power_entry $path $library sky130_fd_sc_hd__dfxbp_1 Q_N [lindex $kinds 1] $outputs_slew $load_qn]}]
        set share [expr {100.0 * ($written - $fresh) / $fresh}]
        puts [format "dfxbp_1 edge storing %s: Q %s plus Q_N %s %.2f fJ, fresh %.2f fJ (%+.1f %%)" \
            [expr {$event eq "one" ? 1 : 0}] {*}$kinds [expr {1000.0 * $written}] [expr {1000.0 * $fresh}] $share]
        lappend result [expr {abs($share) <= 5.0 ? "ok" : [format "off by %+.1f %%" $share]}]
    }
    return $result
}

test full-energy-3 {dfxbp_1 Q and Q_N internal power add up to one clock event with both outputs loaded} -body {
    outcome {event_case}
} -result {ok ok}

# Starting histories held one at a time. A written constraint must hold for every history a design
# can give the cell, and verify finer replays only the cases of the description, so each point is
# bisected afresh from the history alone, with the finer check's settings, and held to the finer
# bound of the written value.

# The written group of a constraint table: its only group, or the one whose when is the state of
# HISTORY where the table splits by state
proc written_constraint {cell name history} {
    set tables [::yowl::tables::read [::yowl::tables::path $cell]]
    if {![dict exists $tables timing $name]} {
        error "$cell: no constraint $name written"
    }
    set groups [dict get $tables timing $name]
    if {[llength $groups] > 1} {
        set state [expr {[dict exists $history state] ? [dict get $history state] : ""}]
        set groups [lmap group $groups {expr {[dict get $group when] eq $state ? $group : [continue]}}]
    }
    if {[llength $groups] != 1} {
        error "$cell $name: no single written group for [list $history]"
    }
    return [::yowl::verify::written_group [read_written [library_path $cell]] $cell [lindex $groups 0]]
}

proc history_case {cell name kind related constrained label history} {
    global ngspice_runs ngspice_seconds
    set where "$cell $name $kind at $related ns, $constrained ns"
    set written [::yowl::verify::written_value [written_constraint $cell $name $history] $kind $related $constrained $where]
    set written [expr {$written * 1e-9}]

    # A table without these histories lies up to 24.5 ps off, so the bracket is twice that and
    # such a table prints its miss rather than a boundary outside the bracket.
    set fresh [dict get [::yowl::verify::history_values $cell $name $kind $related $constrained $written 50e-12 \
        [list $label $history]] $label]
    foreach cost $::yowl::spice::costs {
        if {![dict get $cost cached]} {
            incr ngspice_runs
            set ngspice_seconds [expr {$ngspice_seconds + [dict get $cost seconds]}]
        }
    }
    set points [::tcl::mathop::+ {*}[lmap cost $::yowl::spice::costs {dict get $cost rows}]]

    set difference [expr {$fresh - $written}]
    set line [format "%s: written %.3f ps, from %s %.3f ps, difference %+.3f ps (%d time points)" $where \
        [expr {1e12 * $written}] $label [expr {1e12 * $fresh}] [expr {1e12 * $difference}] $points]
    puts $line
    return [expr {[::yowl::verify::finer_within $difference] ? "within" : "MISS $line"}]
}

set reset_history {init {CLK 0 D 1 RESET_B 1} phases {{CLK 1} {CLK 0} {RESET_B 0} {CLK 1} {CLK 0}}
    related {CLK 1} constrained {RESET_B 1} outcome {Q rise}}

test full-history-1 {dfrtp_4 recovery after a clock edge in reset, fast RESET_B and CLK, within 5 ps} -body {
    outcome {history_case sky130_fd_sc_hd__dfrtp_4 RESET_B-recovery rise_constraint 0.01 0.01 \
        "clocked in reset" $reset_history}
} -result within

test full-history-2 {dfrtp_4 recovery after a clock edge in reset, slow CLK, within 5 ps} -body {
    outcome {history_case sky130_fd_sc_hd__dfrtp_4 RESET_B-recovery rise_constraint 1.5 0.01 \
        "clocked in reset" $reset_history}
} -result within

test full-history-3 {sdfxtp_1 SCE hold rise under !D&SCD after SCE fell last, within 5 ps} -body {
    outcome {history_case sky130_fd_sc_hd__sdfxtp_1 SCE-hold rise_constraint 0.01 1.5 "SCE fell last" {
        state !D&SCD init {CLK 0 D 0 SCD 1 SCE 1} phases {{CLK 1} {CLK 0} {SCE 0}}
        related {CLK 1} constrained {SCE 1} outcome {Q fall}}}
} -result within

test full-history-4 {sdfxtp_1 SCE hold rise under D&!SCD after SCE fell last, within 5 ps} -body {
    outcome {history_case sky130_fd_sc_hd__sdfxtp_1 SCE-hold rise_constraint 0.01 0.01 "SCE fell last" {
        state D&!SCD init {CLK 0 D 1 SCD 0 SCE 1} phases {{CLK 1} {CLK 0} {SCE 0}}
        related {CLK 1} constrained {SCE 1} outcome {Q rise}}}
} -result within

# Missing input

test full-read-1 {a missing library fails, naming the file} -body {
    set path [file join $scratch absent sky130_fd_sc_hd__sdfxtp_1.lib]
    outcome {read_written $path}
} -result "error: [file join $scratch absent sky130_fd_sc_hd__sdfxtp_1.lib] is missing (make lib writes it)"

# A Tcl brace string turns a backslash-newline into a space, so the values list stays on one line
set functional_only {library ("case") {
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "!SCE";
                cell_rise ("del") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.2, 0.3", "0.25, 0.35");
                }
            }
        }
    }
}
}

test full-read-2 {a missing timing group fails, naming the file and the group} -setup {
    set path [makeFile $functional_only case.lib]
} -body {
    outcome {timing_group $path [read_written $path] sky130_fd_sc_hd__sdfxtp_1 Q CLK {SCE 1 {}}}
} -cleanup {
    removeFile case.lib
} -result "error: [file join $scratch case.lib] has no rising_edge timing group of sky130_fd_sc_hd__sdfxtp_1 pin Q related to CLK with when \"SCE\", \"1\" or none"

puts [format "full.test: %d ngspice runs, %.1f s of ngspice process time" $ngspice_runs $ngspice_seconds]
cleanupTests
file delete -force $scratch
