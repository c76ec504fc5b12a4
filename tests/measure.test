package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require yowl

set ::yowl::build [file join [::tcltest::temporaryDirectory] build-measure-[pid]]
set header {
    nom_voltage 1.8 nom_temperature 25 voltage_map {VGND 0 VNB 0 VPB 1.8 VPWR 1.8}
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80
    slew_upper_threshold_pct_fall 80 slew_derate_from_library 1.0
}

proc edge {delay {transition 0.05}} {
    return [dict create delay $delay transition $transition waveform {} energy 0.01 window 1.0]
}

# slowest side state
test measure-slowest-1 {the slower state wins, first order} -body {
    set picked [::yowl::side::slowest [list [dict create fall [edge 0.30 0.05]] [dict create fall [edge 0.31 0.04]]]]
    dict get $picked fall
} -result {delay 0.31 transition 0.04 waveform {} energy 0.01 window 1.0}

test measure-slowest-2 {the slower state wins, other order} -body {
    set picked [::yowl::side::slowest [list [dict create fall [edge 0.31 0.04]] [dict create fall [edge 0.30 0.05]]]]
    dict get $picked fall
} -result {delay 0.31 transition 0.04 waveform {} energy 0.01 window 1.0}

test measure-slowest-3 {each edge takes its own slowest state} -body {
    set picked [::yowl::side::slowest [list \
        [dict create rise [edge 0.40] fall [edge 0.30]] \
        [dict create rise [edge 0.35] fall [edge 0.33]]]]
    list [dict get $picked rise delay] [dict get $picked fall delay]
} -result {0.40 0.33}

# arc bound and its half
test measure-bound-1 {half bound: 2.5 % of 1 ns passes just inside} -body {
    ::yowl::edge::within_bound 1.0249 1.0 0.5
} -result 1

test measure-bound-2 {half bound: just past 2.5 % of 1 ns fails} -body {
    ::yowl::edge::within_bound 1.0251 1.0 0.5
} -result 0

test measure-bound-3 {half bound: 1 ps floor on a 20 ps value, just inside} -body {
    ::yowl::edge::within_bound 0.0209 0.020 0.5
} -result 1

test measure-bound-4 {half bound: just past the 1 ps floor} -body {
    ::yowl::edge::within_bound 0.0211 0.020 0.5
} -result 0

# refinement rule on a 3 by 3 grid whose four cells have centres at known values
proc refine_case {centre_delay} {
    set slews {0.01 0.04 0.16}
    set loads {0.001 0.004 0.016}
    set values {{0.30 0.32 0.40} {0.31 0.33 0.41} {0.35 0.37 0.45}}
    set table [dict create index_1 $slews index_2 $loads values $values]
    set tables [list [dict create fall.delay $table]]
    set centres {}
    set records {}
    foreach {i j} {0 0 0 1 1 0 1 1} {
        set slew [::yowl::refine::log_centre [lindex $slews $i] [lindex $slews $i+1]]
        set load [::yowl::refine::log_centre [lindex $loads $j] [lindex $loads $j+1]]
        set value [dict get [::yowl::table::lookup $table $slew $load] value]
        if {$i == 1 && $j == 1} {
            set value [expr {$value * $centre_delay}]
        }
        lappend centres [list $i $j $slew $load]
        lappend records [list [dict create fall [edge $value]]]
    }
    return [::yowl::refine::check $tables [lmap centre $centres {lrange $centre 2 3}] $records {{label all members 0}} 0.5]
}

test measure-refine-1 {a centre 2.4 % off the lookup passes} -body {
    dict get [refine_case [expr {1 / 1.024}]] missed
} -result {0 0 0 0}

test measure-refine-2 {a centre just past half the bound whose edges pass inserts its row and column} -body {
    set slews {0.01 0.04 0.16}
    set loads {0.001 0.004 0.016}
    set missed [dict get [refine_case [expr {1 / 1.026}]] missed]
    set edges [::yowl::refine::edge_points $slews $loads {{1 1}}]
    set added [::yowl::refine::additions $slews $loads {{1 1}} $edges {0 0 0 0}]
    list $missed [dict keys [dict get $added rows]] [format %.4f [dict get $added rows 1]] \
        [dict keys [dict get $added columns]] [format %.5f [dict get $added columns 1]]
} -result {{0 0 0 1} 1 0.0800 1 0.00800}

# crossings to delay and slew; a falling output crosses 80 % before 20 %
test measure-edge-1 {rise: delay from the 50 % crossing, slew 20 to 80 %} -body {
    set levels [::yowl::edge::thresholds $::header]
    set crossings {1.10e-9 1.12e-9 1.15e-9 1.17e-9 1.19e-9 1.20e-9 1.21e-9 1.23e-9 1.25e-9 1.29e-9 1.33e-9}
    set record [::yowl::edge::record $crossings 1.0e-9 rise $levels 1.0]
    list [format %.4f [dict get $record delay]] [format %.4f [dict get $record transition]]
} -result {0.2000 0.1000}

test measure-edge-2 {fall: slew is the 80 % to 20 % time, positive} -body {
    set levels [::yowl::edge::thresholds $::header]
    set crossings {1.33e-9 1.29e-9 1.25e-9 1.23e-9 1.21e-9 1.20e-9 1.19e-9 1.17e-9 1.15e-9 1.12e-9 1.10e-9}
    set record [::yowl::edge::record $crossings 1.0e-9 fall $levels 1.0]
    list [format %.4f [dict get $record delay]] [format %.4f [dict get $record transition]]
} -result {0.2000 0.1000}

test measure-edge-3 {a rise read as a fall fails} -body {
    set levels [::yowl::edge::thresholds $::header]
    set crossings {1.10e-9 1.12e-9 1.15e-9 1.17e-9 1.19e-9 1.20e-9 1.21e-9 1.23e-9 1.25e-9 1.29e-9 1.33e-9}
    ::yowl::edge::record $crossings 1.0e-9 fall $levels 1.0
} -returnCodes error -result {fall edge crosses its slew thresholds in the wrong order}

test measure-threshold-1 {a threshold outside the recorded voltages fails} -body {
    ::yowl::edge::thresholds [dict replace $::header slew_lower_threshold_pct_rise 30 slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_rise 70 slew_upper_threshold_pct_fall 70 input_threshold_pct_rise 45 input_threshold_pct_fall 45 output_threshold_pct_rise 45 output_threshold_pct_fall 45]
} -returnCodes error -match glob -result {threshold 45 % is not among*}

# timelines: the related pin moves with the index ramp, side pins with their own
test measure-timeline-1 {phase starts, breakpoints and the measured phase} -body {
    set sequence {init {CLK 0 D 0} phases {{CLK 1} {D 1} {CLK 0 measure {Q fall}}}}
    set timeline [::yowl::deck::timeline $sequence CLK 0.5e-9 1e-9 0.1e-9 1e-9]
    list [lmap t [dict get $timeline starts] {format %.2f [expr {$t * 1e9}]}] \
        [lmap {t level} [dict get $timeline breaks D] {list [format %.2f [expr {$t * 1e9}]] $level}] [dict get $timeline measures]
} -result {{0.20 1.70 2.80 4.30} {{0.00 0} {1.70 0} {1.80 1}} {{2 Q fall}}}

test measure-timeline-2 {a measured phase that does not move the related pin fails} -body {
    ::yowl::deck::timeline {init {CLK 0 D 0} phases {{D 1 measure {Q rise}}}} CLK 0.5e-9 1e-9 0.1e-9 1e-9
} -returnCodes error -match glob -result {phase 0 measures Q rise but does not move CLK}

# The dlxtn_1 pilot point that aborted at its stop: last GATE_N edge at 18.01498 ns, stop 585.5 steps
# of 5 ps later. The stop moves to 586 steps after the edge; one already on the grid stays, and the
# last breakpoint of any pin counts.
test measure-stop-1 {the stop lies a whole number of steps after the last input breakpoint} -body {
    set timeline {stop 20.94248e-9 breaks {D {0 0 14.98748e-9 1 15.07082e-9 0} GATE_N {0 1 17.99831e-9 1 18.01498e-9 0}}}
    set on_grid [dict replace $timeline stop 20.94498e-9]
    set by_d {stop 16e-9 breaks {D {0 0 15.07082e-9 0} GATE_N {0 1 12.0e-9 0}}}
    lmap entry [list $timeline $on_grid $by_d] {
        format %.5f [expr {1e9 * [::yowl::deck::stop_time $entry 5e-12]}]
    }
} -result {20.94498 20.94498 16.00082}

test measure-stop-2 {a breakpoint after the stop fails} -body {
    ::yowl::deck::stop_time {stop 16e-9 breaks {D {0 0 16.5e-9 1}}} 5e-12
} -returnCodes error -result {D has a breakpoint at 16.5e-9, after the stop at 16e-9}

# The other transients end a fixed time after their last input edge, which must stay a whole
# number of their maximum steps for the same reason: leakage writes, input power and pin capacitance
test measure-stop-3 {every other transient ends a whole number of steps after its last edge} -body {
    set gaps [list [expr {$::yowl::bisect::side_settle + $::yowl::leakage::settle}] $::yowl::leakage::step \
        $::yowl::power::settle $::yowl::power::step $::yowl::pincap::tail $::yowl::pincap::step]
    lmap {gap step} $gaps {
        set count [expr {$gap / $step}]
        expr {abs($count - round($count)) < 1e-6}
    }
} -result {1 1 1}

# A bisection probe's output can still move after its later edge, so ngspice's halved steps may
# land on whole steps and the stop sits a third of a step off them: 10 ps probes, 1 ps in the finer check
test measure-stop-4 {a probe stops settle and a third of a step after its later edge} -body {
    lmap step [list $::yowl::bisect::step $::yowl::verify::finer_step] {
        set layout [dict create rr 20e-12 rc 60e-12 pair_start 2e-9 sign 1 step $step]
        set window [::yowl::bisect::window $layout 100e-12]
        set gap [expr {[dict get $window stop] - [dict get $window tprobe] - 30e-12 - $::yowl::bisect::settle}]
        format %.3f [expr {$gap / $step}]
    }
} -result {0.333 0.333}

# split or slowest for free side states: CLK moves the delay by the given values, D never does
proc split_case {clk_low clk_high} {
    set states {}
    set records {}
    foreach clk {0 1} delay [list $clk_low $clk_high] {
        foreach d {0 1} {
            lappend states [dict create label x levels [dict create CLK $clk D $d]]
            lappend records [dict create fall [edge $delay]]
        }
    }
    set store [dict create 0.01,0.001 $records]
    set groups [::yowl::side::groups $states $store]
    set result [dict create slews 0.01 loads 0.001 store $store states $states groups $groups]
    set arc {pin Q related_pin RESET_B timing_type clear timing_sense positive_unate when 1}
    set timing [::yowl::side::timing_groups $arc $result]
    return [list [expr {[llength $timing] > 1}] [lmap group $timing {dict get $group when}] [lmap group $timing {dict get $group tables cell_fall}]]
}

test measure-split-1 {states within the bound: one group holding the slower} -body {
    split_case 0.400 0.4198
} -result {0 1 0.4198}

test measure-split-2 {the same, other order} -body {
    split_case 0.4198 0.400
} -result {0 1 0.4198}

test measure-split-3 {states just past 5 %: one group per CLK state, none per D} -body {
    split_case 0.400 0.4202
} -result {1 {!CLK CLK} {0.400 0.4202}}

test measure-split-4 {the same, other order} -body {
    split_case 0.4202 0.400
} -result {1 {!CLK CLK} {0.4202 0.400}}

test measure-split-5 {a split group under a when of its own} -body {
    set states {{label !SCE levels {SCE 0}} {label SCE levels {SCE 1}}}
    set store [dict create 0.01,0.001 [list [dict create rise [edge 0.3]] [dict create rise [edge 0.5]]]]
    set result [dict create slews 0.01 loads 0.001 store $store states $states \
        groups [::yowl::side::groups $states $store]]
    set arc {pin Q related_pin CLK timing_type rising_edge timing_sense non_unate when RESET_B}
    lmap group [::yowl::side::timing_groups $arc $result] {list [dict get $group when] [dict get $group sdf_cond]}
} -result {{RESET_B&!SCE {RESET_B && !SCE}} {RESET_B&SCE {RESET_B && SCE}}}

test measure-split-6 {equal delays but transitions just past the bound still split} -body {
    set states {{label !CLK levels {CLK 0}} {label CLK levels {CLK 1}}}
    set store [dict create 0.5,0.001 [list [dict create fall [edge 0.4536 0.0406]] [dict create fall [edge 0.4536 0.0385]]]]
    lmap group [::yowl::side::groups $states $store] {dict get $group label}
} -result {!CLK CLK}

test measure-split-7 {the same, other order} -body {
    set states {{label !CLK levels {CLK 0}} {label CLK levels {CLK 1}}}
    set store [dict create 0.5,0.001 [list [dict create fall [edge 0.4536 0.0385]] [dict create fall [edge 0.4536 0.0406]]]]
    lmap group [::yowl::side::groups $states $store] {dict get $group label}
} -result {!CLK CLK}

test measure-split-8 {transitions 2 ps apart on a 40 ps edge stay merged} -body {
    set states {{label !CLK levels {CLK 0}} {label CLK levels {CLK 1}}}
    set store [dict create 0.5,0.001 [list [dict create fall [edge 0.4536 0.0400]] [dict create fall [edge 0.4536 0.0419]]]]
    lmap group [::yowl::side::groups $states $store] {dict get $group label}
} -result all

test measure-split-9 {a waveform crossing just past the bound splits} -body {
    set states {{label !CLK levels {CLK 0}} {label CLK levels {CLK 1}}}
    set one [dict create delay 0.4 transition 0.04 waveform {0.30 0.40 0.50}]
    set other [dict create delay 0.4 transition 0.04 waveform {0.30 0.40 0.5252}]
    set store [dict create 0.5,0.001 [list [dict create rise $one] [dict create rise $other]]]
    lmap group [::yowl::side::groups $states $store] {dict get $group label}
} -result {!CLK CLK}

# The mode split rule on sdfxtp_1's own CLK to Q: SCE is its free input, so the two modes become
# one group under when 1 holding the slower, or one group each under when !SCE and when SCE
proc mode_case {functional scan} {
    set arc [dict get [::yowl::cells::load sky130_fd_sc_hd__sdfxtp_1] arcs CLK-Q]
    set states [::yowl::side::states $arc]
    set records [list [dict create rise [edge $functional]] [dict create rise [edge $scan]]]
    set store [dict create 0.01,0.001 $records]
    set result [dict create slews 0.01 loads 0.001 store $store states $states \
        groups [::yowl::side::groups $states $store]]
    lmap group [::yowl::side::timing_groups $arc $result] {
        list [dict get $group when] [dict get $group sdf_cond] [dict get $group tables cell_rise]
    }
}

test measure-mode-1 {sdfxtp_1 CLK to Q: SCE set before the first clock edge, D and SCD moved together} -body {
    set arc [dict get [::yowl::cells::load sky130_fd_sc_hd__sdfxtp_1] arcs CLK-Q]
    lmap state [::yowl::side::states $arc] {
        list [dict get $state label] [lrange [dict get $state sequence phases] 0 3]
    }
} -result {{!SCE {{SCE 0} {CLK 1} {CLK 0} {D 1 SCD 1}}} {SCE {{SCE 1} {CLK 1} {CLK 0} {D 1 SCD 1}}}}

test measure-mode-2 {scan mode slower by just past 5 %: one group per mode} -body {
    mode_case 0.400 0.4202
} -result {{!SCE !SCE 0.400} {SCE SCE 0.4202}}

test measure-mode-3 {functional mode slower by just past 5 %: one group per mode} -body {
    mode_case 0.4202 0.400
} -result {{!SCE !SCE 0.4202} {SCE SCE 0.400}}

test measure-mode-4 {scan mode slower within 5 %: one group under when 1 holding it} -body {
    mode_case 0.400 0.4198
} -result {{1 1'b1 0.4198}}

test measure-mode-5 {functional mode slower within 5 %: one group under when 1 holding it} -body {
    mode_case 0.4198 0.400
} -result {{1 1'b1 0.4198}}

# side states named in the phases
test measure-states-1 {@D and @DE are substituted as whole names} -body {
    set arc {related_pin CLK pin Q free {D DE} init {CLK 0 D 0 DE 0} phases {{D @D} {DE @DE} {CLK 1 measure {Q rise}}}}
    lmap state [::yowl::side::states $arc] {lrange [dict get $state sequence phases] 0 1}
} -result {{{D 0} {DE 0}} {{D 0} {DE 1}} {{D 1} {DE 0}} {{D 1} {DE 1}}}

test measure-cells-1 {an arc that measures no edge is refused} -body {
    ::yowl::cells::check {cell x inputs {CLK} outputs {Q} functions {Q IQ} storage {} arcs {
        CLK-Q {pin Q related_pin CLK timing_type rising_edge timing_sense non_unate when 1 sdf_cond {} init {CLK 0} phases {{CLK 1}}}
    }} cells/x.tcl
} -returnCodes error -result {cells/x.tcl: arc CLK-Q measures no output edge}

test measure-refine-3 {a waveform crossing just past half the bound misses} -body {
    set slews {0.01 0.04}
    set loads {0.001 0.004}
    set crossings {{{0.30 0.50} {0.32 0.52}} {{0.31 0.51} {0.33 0.53}}}
    set delays {{0.50 0.52} {0.51 0.53}}
    set tables [list [dict create \
        rise.delay [dict create index_1 $slews index_2 $loads values $delays] \
        rise.crossing0 [dict create index_1 $slews index_2 $loads values {{0.30 0.32} {0.31 0.33}}] \
        rise.crossing1 [dict create index_1 $slews index_2 $loads values $delays]]]
    set slew [::yowl::refine::log_centre 0.01 0.04]
    set load [::yowl::refine::log_centre 0.001 0.004]
    set estimate [dict get [::yowl::table::lookup [dict get [lindex $tables 0] rise.crossing0] $slew $load] value]
    set delay [dict get [::yowl::table::lookup [dict get [lindex $tables 0] rise.delay] $slew $load] value]
    set record [dict create rise [dict create delay $delay transition 0.05 waveform [list [expr {$estimate / 1.026}] $delay]]]
    set verdict [::yowl::refine::check $tables [list [list $slew $load]] [list [list $record]] {{label all members 0}} 0.5]
    list [dict get $verdict missed] [dict get $verdict where] [dict get $verdict outside]
} -result {1 {rise.crossing0 1} 0}

test measure-refine-4 {a centre past the full bound is counted as a miss} -body {
    set verdict [refine_case [expr {1 / 1.06}]]
    dict get $verdict outside
} -result 1

test measure-refine-5 {no table to compare fails} -body {
    ::yowl::refine::check {{}} {{0.02 0.002}} {{{}}} {{label all members 0}} 0.5
} -returnCodes error -result {no table value to compare at the 1 points checked}

# the half-step test holds delay and slew to a quarter of the arc bound
test measure-bound-5 {quarter bound: just inside 1.25 % of 1 ns} -body {
    ::yowl::edge::within_bound 1.0124 1.0 0.25
} -result 1

test measure-bound-6 {quarter bound: just past 1.25 % of 1 ns} -body {
    ::yowl::edge::within_bound 1.0126 1.0 0.25
} -result 0

test measure-bound-7 {quarter bound: just past its 0.5 ps floor} -body {
    list [::yowl::edge::within_bound 0.0204 0.020 0.25] [::yowl::edge::within_bound 0.0206 0.020 0.25]
} -result {1 0}

test measure-refine-6 {a centre just inside the full bound is no miss, just past it is} -body {
    list [dict get [refine_case [expr {1 / 1.049}]] outside] [dict get [refine_case [expr {1 / 1.051}]] outside]
} -result {0 1}

# an output counts as settled only past 95 % of its swing
test measure-settled-1 {rise just below and just above 95 % of VDD} -body {
    list [::yowl::edge::settled rise 1.709 1.8] [::yowl::edge::settled rise 1.711 1.8]
} -result {0 1}

test measure-settled-2 {fall just above and just below 5 % of VDD} -body {
    list [::yowl::edge::settled fall 0.091 1.8] [::yowl::edge::settled fall 0.089 1.8]
} -result {0 1}

# pin capacitance keeps the largest state of each edge
test measure-pincap-2 {larger rise and fall of two states, first order} -body {
    set caps [::yowl::pincap::values {c0 D c1 D} {c0_rise -3.6e-15 c0_fall 3.0e-15 c1_rise -2.7e-15 c1_fall 3.6e-15} 1.8]
    lmap name {rise_capacitance fall_capacitance capacitance} {format %.4f [dict get $caps D $name]}
} -result {0.0020 0.0020 0.0020}

test measure-pincap-3 {the same, other order} -body {
    set caps [::yowl::pincap::values {c0 D c1 D} {c0_rise -2.7e-15 c0_fall 3.6e-15 c1_rise -3.6e-15 c1_fall 3.0e-15} 1.8]
    lmap name {rise_capacitance fall_capacitance capacitance} {format %.4f [dict get $caps D $name]}
} -result {0.0020 0.0020 0.0020}

test measure-pincap-4 {rise and fall differ: capacitance is the larger} -body {
    set caps [::yowl::pincap::values {c0 D} {c0_rise -3.6e-15 c0_fall 1.8e-15} 1.8]
    lmap name {rise_capacitance fall_capacitance capacitance} {format %.4f [dict get $caps D $name]}
} -result {0.0020 0.0010 0.0020}

test measure-pincap-5 {charge of the wrong sign fails} -body {
    ::yowl::pincap::values {c0 D} {c0_rise 3.6e-15 c0_fall 3.6e-15} 1.8
} -returnCodes error -match glob -result {pin D: charge of the wrong sign*}

test measure-data-1 {a data file that is not a dict fails} -body {
    set path [::tcltest::makeFile "# a comment\ncell x inputs" notadict.tcl]
    ::yowl::util::read_dict $path
} -returnCodes error -match glob -result {*notadict.tcl is not a Tcl dict}

test measure-data-2 {whole-line comments are dropped} -body {
    set path [::tcltest::makeFile "# a comment\n  # indented\ncell x\ninputs {A B}" adict.tcl]
    string trim [::yowl::util::read_dict $path]
} -result "cell x\ninputs {A B}"

# pin capacitance on a plain 2 fF capacitor in place of a cell
test measure-pincap-1 {charge over swing of a 2 fF capacitor, within 1 %} -body {
    set netlist ".subckt fakecap A B VGND VNB VPB VPWR\nC1 A VGND 2f\nC2 B VGND 3f\n.ends"
    set paths [::yowl::kit::paths]
    set models [dict create file [dict get $paths models] section tt digest {}]
    set context [::yowl::deck::context fakecap $::header $models $netlist {A B VGND VNB VPB VPWR}]
    set caps [::yowl::pincap::measure $context $::header {A B} fakecap]
    set result {}
    foreach pin {A B} expected {0.002 0.003} {
        foreach name {rise_capacitance fall_capacitance capacitance} {
            lappend result [expr {abs([dict get $caps $pin $name] / $expected - 1) < 0.01}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

# inert side inputs: D low against D high, one fall edge, a tenth of the bound is 0.5 % or 0.2 ps
proc inert_case {low high} {
    set states {{label !D levels {D 0}} {label D levels {D 1}}}
    set store [dict create 0.01,0.001 [list [dict create fall [edge $low]] [dict create fall [edge $high]]]]
    set verdict [dict get [::yowl::side::inert $states $store] D]
    return [list [dict get $verdict inert] [dict get $verdict level] [format %.4f [dict get $verdict difference]]]
}

test measure-inert-1 {levels just inside a tenth of the bound: inert, the slower level kept} -body {
    list [inert_case 0.400 0.4019] [inert_case 0.4019 0.400]
} -result {{1 1 0.0019} {1 0 0.0019}}

test measure-inert-2 {levels just past a tenth of the bound: not inert, in both orders} -body {
    list [inert_case 0.400 0.4021] [inert_case 0.4021 0.400]
} -result {{0 1 0.0021} {0 0 0.0021}}

test measure-inert-3 {the 0.2 ps floor on a 20 ps delay, just inside and just past} -body {
    list [lindex [inert_case 0.02 0.02019] 0] [lindex [inert_case 0.02021 0.02] 0]
} -result {1 0}

test measure-inert-4 {a transition past a tenth of the bound makes the input live} -body {
    set states {{label !D levels {D 0}} {label D levels {D 1}}}
    set store [dict create 0.01,0.001 [list [dict create fall [edge 0.4 0.0400]] [dict create fall [edge 0.4 0.0403]]]]
    dict get [::yowl::side::inert $states $store] D inert
} -result 0

test measure-inert-5 {later rounds keep the states with each inert input at its kept level} -body {
    set arc {related_pin RESET_B pin Q free {CLK D} init {CLK 0 D 0 RESET_B 1} phases {{CLK @CLK} {D @D} {RESET_B 0 measure {Q fall}}}}
    set states [::yowl::side::states $arc]
    list [::yowl::side::active $states {CLK {inert 0 difference 0.01 level 0} D {inert 1 difference 0.0001 level 1}}] \
        [::yowl::side::active $states {CLK {inert 0 difference 0.01 level 0} D {inert 1 difference 0.0001 level 0}}] \
        [::yowl::side::active $states {CLK {inert 0 difference 0.01 level 0} D {inert 0 difference 0.01 level 1}}]
} -result {{1 3} {0 2} {0 1 2 3}}

test measure-inert-6 {an input with no pair of records to compare fails} -body {
    set states {{label !D levels {D 0}} {label D levels {D 1}}}
    ::yowl::side::inert $states [dict create 0.01,0.001 [list [dict create fall [edge 0.4]] {}]]
} -returnCodes error -result {side input D: no pair of states to compare}

# deck sizes: at least fifty points, or the batch spread over the workers
test measure-decks-1 {deck size at and just past fifty points a worker} -body {
    list [::yowl::edge::deck_size 85 8] [::yowl::edge::deck_size 400 8] [::yowl::edge::deck_size 401 8] [::yowl::edge::deck_size 456 8]
} -result {50 50 51 57}

test measure-decks-2 {points are spread evenly over as few decks as hold them} -body {
    lmap count {85 50 51 1 0} {
        lmap chunk [::yowl::edge::chunks [lsearch -all [lrepeat $count x] x] 50] {llength $chunk}
    }
} -result {{43 42} 50 {26 25} 1 {}}

test measure-decks-3 {chunks keep the points in order} -body {
    ::yowl::edge::chunks {a b c d e} 2
} -result {{a b} {c d} e}

# the code digest that keeps a tables file from mixing arcs of different code
test measure-digest-1 {the digest follows measurement code, templates and the description, not the writer} -setup {
    set saved $::yowl::root
    set copy [file join [::tcltest::temporaryDirectory] root-[pid]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {lib templates cells} {
        file copy [file join $saved $folder] [file join $copy $folder]
    }
    set ::yowl::root $copy
    proc touch_text {path} {
        set channel [open $path a]
        puts $channel "# edited"
        close $channel
    }
} -body {
    set cell sky130_fd_sc_hd__dfrtp_4
    set digests [list [::yowl::characterise::code_digest $cell]]
    foreach path {lib/yowl/liberty.tcl lib/yowl/liberty_ecsm.tcl lib/yowl/verify_unseen.tcl lib/yowl/reader_ecsm.tcl lib/yowl/edge.tcl templates/edge.sp cells/dfrtp_4.tcl cells/edfxtp_1.tcl} {
        touch_text [file join $copy $path]
        lappend digests [::yowl::characterise::code_digest $cell]
    }
    lmap previous [lrange $digests 0 end-1] next [lrange $digests 1 end] {expr {$previous ne $next}}
} -cleanup {
    set ::yowl::root $saved
    file delete -force $copy
} -result {0 0 0 0 1 1 1 0}

file delete -force $::yowl::build
cleanupTests
