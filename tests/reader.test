package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require yowl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kit]

# scratch files go outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yowl-reader-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# message of a YOWL error, or a note saying what happened instead
proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    if {$code != 1} {
        return "no error, returned: $message"
    }
    if {[dict get $options -errorcode] ne "YOWL"} {
        return "not a YOWL error: $message"
    }
    return $message
}

proc near {expected actual} {
    return [expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}]
}

# a kit that cannot be found leaves the path empty, so its tests fail
if {[catch {dict get [::yowl::kit::paths] liberty} liberty]} {
    puts stderr "kit paths failed: $liberty"
    set liberty {}
}

# Liberty header of the kit

test reader-header-1 {thresholds, derate and units of the tt header} -body {
    set header [::yowl::reader::read_header $liberty]
    set numbers {}
    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        lappend numbers [expr {double([dict get $header $key])}]
    }
    set load [dict get $header capacitive_load_unit]
    list $numbers [dict get $header time_unit] [expr {double([lindex $load 0])}] [lindex $load 1] \
        [dict get $header library] [dict get $header delay_model]
} -result {{50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0} 1ns 1.0 pf sky130_fd_sc_hd__tt_025C_1v80 table_lookup}

test reader-header-2 {operating condition and voltage map of the tt header} -body {
    set header [::yowl::reader::read_header $liberty]
    set name [dict get $header default_operating_conditions]
    set condition [dict get $header operating_conditions $name]
    list $name [dict keys [dict get $header operating_conditions]] \
        [near 1.8 [dict get $condition voltage]] [near 25 [dict get $condition temperature]] \
        [near 1.8 [dict get $header voltage_map VPWR]] [near 0 [dict get $header voltage_map VGND]] \
        [dict get $condition tree_type]
} -result {tt_025C_1v80 tt_025C_1v80 1 1 1 1 balanced_tree}

test reader-header-3 {numbers are kept as written and no table is kept} -body {
    set header [::yowl::reader::read_header $liberty]
    list [dict get $header nom_voltage] [dict get $header default_max_transition] \
        [dict keys $header]
} -result {1.8000000000 1.5000000000 {library time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit default_max_transition default_operating_conditions input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library nom_process nom_temperature nom_voltage delay_model operating_conditions voltage_map}}

test reader-header-4 {one garbled line of the real header fails with its line number} -setup {
    set channel [open $liberty]
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
    }
    close $channel
    set number [expr {[lsearch -regexp $lines {^\s*input_threshold_pct_fall\s*:}] + 1}]
    lset lines $number-1 "    input_threshold_pct_fall = 50.0;"
    set copy [makeFile [join $lines \n] garbled_tt.lib]
} -body {
    list [expr {$number > 1}] \
        [string equal [failure {::yowl::reader::read_header $copy}] "$copy:$number: cannot parse: input_threshold_pct_fall = 50.0;"]
} -cleanup {
    removeFile garbled_tt.lib
} -result {1 1}

# Liberty header cases

test reader-header-5 {the case header parses with its own values} -body {
    set header [::yowl::reader::read_header [file join $cases header.lib]]
    list [dict get $header library] [dict get $header input_threshold_pct_rise] \
        [dict get $header input_threshold_pct_fall] [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header slew_derate_from_library] [dict get $header capacitive_load_unit] \
        [dict get $header operating_conditions] [dict get $header voltage_map]
} -result {yowl_case_ss_100C_1v60 55.000000000 45.000000000 70.000000000 0.5000000000 {1.0000000000 pf} {ss_100C_1v60 {voltage 1.6000000000 process 1.0000000000 temperature 100.00000000 tree_type balanced_tree}} {VPWR 1.6000000000 VGND 0.0000000000}}

test reader-header-6 {a garbled simple attribute fails with file and line} -body {
    failure {::yowl::reader::read_header [file join $cases garbled.lib]}
} -result "[file join $cases garbled.lib]:57: cannot parse: input_threshold_pct_rise  55.000000000;"

test reader-header-7 {a garbled line inside a continued list fails with file and line} -body {
    failure {::yowl::reader::read_header [file join $cases garbled_list.lib]}
} -result "[file join $cases garbled_list.lib]:52: cannot parse: 0.0000000000, 2.5000000000\");"

test reader-header-8 {a missing required key fails naming it} -body {
    failure {::yowl::reader::read_header [file join $cases missing_key.lib]}
} -match glob -result "*missing_key.lib: library header has no slew_derate_from_library"

test reader-header-9 {a missing file fails} -body {
    failure {::yowl::reader::read_header [file join $cases absent.lib]}
} -match glob -result "cannot read *absent.lib"

test reader-header-10 {a library closed before any cell fails} -setup {
    set channel [open [file join $cases header.lib]]
    set text [read $channel]
    close $channel
    set copy [makeFile "[string range $text 0 [string first "    cell (" $text]-1]\x7d\n" closed.lib]
} -body {
    failure {::yowl::reader::read_header $copy}
} -cleanup {
    removeFile closed.lib
} -match glob -result "*closed.lib:69: library group closed before any cell"

test reader-header-11 {a header cut off before any cell fails} -setup {
    set channel [open [file join $cases header.lib]]
    set text [read $channel]
    close $channel
    set copy [makeFile [string range $text 0 [string first "    cell (" $text]-1] cut.lib]
} -body {
    failure {::yowl::reader::read_header $copy}
} -cleanup {
    removeFile cut.lib
} -match glob -result "*cut.lib: no cell group found after the library header"

test reader-header-12 {a number that is not one fails} -setup {
    set channel [open [file join $cases header.lib]]
    set text [read $channel]
    close $channel
    set copy [makeFile [string map {"nom_voltage : 1.6000000000" "nom_voltage : high"} $text] word.lib]
} -body {
    failure {::yowl::reader::read_header $copy}
} -cleanup {
    removeFile word.lib
} -match glob -result "*word.lib:60: nom_voltage is not a number: high"

# Cell index vectors

test reader-indices-1 {dfrtp_4 indices are 7 by 7 over the kit's range} -body {
    set indices [::yowl::reader::cell_indices $liberty sky130_fd_sc_hd__dfrtp_4]
    set slews [dict get $indices Q index_1]
    set loads [dict get $indices Q index_2]
    list [dict keys $indices] [llength $slews] [llength $loads] \
        [near 0.01 [lindex $slews 0]] [near 1.5 [lindex $slews end]] \
        [near 0.0005 [lindex $loads 0]] [near 0.551157 [lindex $loads end]]
} -result {{Q constraint violation_delay_degrade_pct} 7 7 1 1 1 1}

test reader-degrade-1 {the push-out that defines dfrtp_4's constraints} -body {
    dict get [::yowl::reader::cell_indices $liberty sky130_fd_sc_hd__dfrtp_4] violation_delay_degrade_pct
} -result 10.000000000

test reader-indices-2 {dfrtp_4 constraint indices are 3 by 3} -body {
    set indices [::yowl::reader::cell_indices $liberty sky130_fd_sc_hd__dfrtp_4]
    lmap value [concat [dict get $indices constraint index_1] [dict get $indices constraint index_2]] {
        expr {double($value)}
    }
} -result {0.01 0.5 1.5 0.01 0.5 1.5}

test reader-indices-3 {an unknown cell fails} -body {
    failure {::yowl::reader::cell_indices $liberty sky130_fd_sc_hd__nocell}
} -match glob -result "*sky130_fd_sc_hd__tt_025C_1v80.lib: no cell sky130_fd_sc_hd__nocell"

test reader-indices-4 {the first 2-D delay table of a timing group is taken per output} -body {
    ::yowl::reader::cell_indices [file join $cases header.lib] case_flop
} -result {Q {index_1 {0.0200000000 1.1000000000} index_2 {0.0050000000 0.2000000000}} QN {index_1 {0.0100000000 1.0000000000} index_2 {0.0040000000 0.4000000000}} constraint {index_1 {0.0200000000 0.8000000000} index_2 {0.0300000000 0.9000000000}}}

test reader-indices-5 {an output with no 2-D delay table fails} -body {
    failure {::yowl::reader::cell_indices [file join $cases header.lib] case_no_table}
} -match glob -result "*header.lib:*: output Y of case_no_table has no 2-D delay table"

test reader-indices-6 {an index that does not increase fails} -body {
    failure {::yowl::reader::cell_indices [file join $cases header.lib] case_unsorted}
} -match glob -result "*header.lib:*: index_2 is not increasing: 0.4000000000, 0.0040000000"

test reader-indices-7 {a cell group cut off by the end of the file fails} -body {
    failure {::yowl::reader::cell_indices [file join $cases header.lib] case_open}
} -match glob -result "*header.lib:*: cell case_open not closed at end of file"

test reader-indices-8 {a garbled header stops the index reader too} -body {
    failure {::yowl::reader::cell_indices [file join $cases garbled.lib] case_flop}
} -match glob -result "*garbled.lib:57: cannot parse:*"

# Whole library

proc attribute {group name} {
    foreach entry [dict get $group attributes] {
        if {[lindex $entry 0] eq $name} {
            return [lrange $entry 1 2]
        }
    }
    return "no $name"
}

proc child {group name {argument {}}} {
    foreach entry [dict get $group groups] {
        if {[dict get $entry name] eq $name && ($argument eq "" || [dict get $entry arguments] eq [list $argument])} {
            return $entry
        }
    }
    error "no $name $argument in [dict get $group name]"
}

# the shipped library takes seconds to read, so it is read once
proc tt_library {} {
    global liberty tt_library
    if {![info exists tt_library]} {
        set tt_library [::yowl::reader::read_library $liberty]
    }
    return $tt_library
}

test reader-library-1 {the case library reads into nested groups with their lines} -body {
    set library [::yowl::reader::read_library [file join $cases library.lib]]
    set cell [child $library cell case_latch]
    list [dict get $library name] [dict get $library arguments] [dict get $library line] \
        [lmap group [dict get $library groups] {dict get $group name}] \
        [lmap group [dict get $cell groups] {list [dict get $group name] [dict get $group arguments] [dict get $group line]}]
} -result {library yowl_case_tree 3 {lu_table_template cell} {{leakage_power {} 14} {pg_pin VGND 19} {pin D 22} {pin Q 25}}}

test reader-library-2 {simple attributes are unquoted, complex ones keep their arguments} -body {
    set library [::yowl::reader::read_library [file join $cases library.lib]]
    set leakage [child [child $library cell case_latch] leakage_power]
    list [attribute $library define] [attribute $library delay_model] [attribute $library capacitive_load_unit] \
        [attribute $leakage when] [attribute [child $library cell case_latch] area]
} -result {{{def_sim_opt library string} 4} {table_lookup 5} {{1.0000000000 pf} 6} {!D&GATE&!Q 16} {3.7536000000 18}}

test reader-library-3 {a continued values list is one attribute on its first line, comments are dropped} -body {
    set library [::yowl::reader::read_library [file join $cases library.lib]]
    set timing [child [child [child $library cell case_latch] pin Q] timing]
    list [attribute $timing related_pin] [dict get [child $timing cell_rise] attributes]
} -result {{D 28} {{index_1 {{0.0100000000, 1.5000000000}} 30} {index_2 {{0.0005000000, 0.2000000000}} 31} {values {{0.1000000000, 0.2000000000} {0.3000000000, 0.4000000000}} 32}}}

test reader-library-4 {a garbled line fails with file and line} -body {
    failure {::yowl::reader::read_library [file join $cases library_garbled.lib]}
} -result "[file join $cases library_garbled.lib]:5: cannot parse: area = 3.7536000000;"

test reader-library-5 {a group left open at the end of the file fails with file and line} -body {
    failure {::yowl::reader::read_library [file join $cases library_open.lib]}
} -result "[file join $cases library_open.lib]:9: library group from line 2 not closed at end of file"

test reader-library-6 {text after the library group fails} -setup {
    set copy [makeFile "[::yowl::util::read_file [file join $cases library.lib]]    area : 1.0;\n" after.lib]
} -body {
    failure {::yowl::reader::read_library $copy}
} -cleanup {
    removeFile after.lib
} -match glob -result "*after.lib:39: cannot parse: area : 1.0; (after the library group)"

test reader-library-7 {a file that does not open with the library group fails} -setup {
    set copy [makeFile "cell (case_buffer) \{\n\}\n" bare.lib]
} -body {
    failure {::yowl::reader::read_library $copy}
} -cleanup {
    removeFile bare.lib
} -match glob -result "*bare.lib:1: the file does not open with the library group"

test reader-library-8 {a missing file fails} -body {
    failure {::yowl::reader::read_library [file join $cases absent.lib]}
} -match glob -result "cannot read *absent.lib"

test reader-library-9 {every cell group of the shipped tt library is read} -body {
    set count 0
    set channel [open $liberty]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            incr count
        }
    }
    close $channel
    set cells 0
    foreach group [dict get [tt_library] groups] {
        if {[dict get $group name] eq "cell"} {
            incr cells
        }
    }
    list [expr {$count > 400}] [expr {$cells == $count}] [dict get [tt_library] arguments]
} -result {1 1 sky130_fd_sc_hd__tt_025C_1v80}

test reader-library-10 {dfrtp_4 in the shipped library has its area, pins and power pins} -body {
    set cell [child [tt_library] cell sky130_fd_sc_hd__dfrtp_4]
    set pins {}
    foreach group [dict get $cell groups] {
        if {[dict get $group name] in {pin pg_pin}} {
            lappend pins [dict get $group name] [dict get $group arguments]
        }
    }
    list [lindex [attribute $cell area] 0] $pins
} -result {28.777600000 {pg_pin VGND pg_pin VNB pg_pin VPB pg_pin VPWR pin CLK pin D pin Q pin RESET_B}}

# ECSM waveforms read back

set ecsm_case [file join $root tests cases ecsm reader.lib]

# the transition groups of the case library's one timing group, by name
proc ecsm_transitions {library} {
    set timing [child [child [child $library cell case_flop] pin Q] timing]
    set tables {}
    foreach group [dict get $timing groups] {
        dict set tables [dict get $group name] $group
    }
    return $tables
}

proc ecsm_rise {path} {
    set library [::yowl::reader::read_library $path]
    set voltages [::yowl::reader::ecsm_voltages $library $path]
    ::yowl::reader::ecsm_table [dict get [ecsm_transitions $library] rise_transition] $voltages $path
}

# Message of the reader on a copy of the case library with edits made, each {ANCHOR OLD NEW}:
# OLD is replaced where it first appears after ANCHOR. The copy's path reads COPY.
proc ecsm_message {edits} {
    global ecsm_case
    set text [::yowl::util::read_file $ecsm_case]
    foreach {anchor old new} $edits {
        set start [string first $old $text [string first $anchor $text]]
        if {$start < 0} {
            error "no $old after $anchor"
        }
        set text [string replace $text $start [expr {$start + [string length $old] - 1}] $new]
    }
    set copy [makeFile [string trimright $text \n] ecsm_edit.lib]
    set message [failure {ecsm_rise $copy}]
    removeFile ecsm_edit.lib
    return [string map [list $copy COPY] $message]
}

proc rounded {numbers} {
    lmap number $numbers {format %.6g $number}
}

test reader-ecsm-1 {the voltages come from the normalized_voltage template} -body {
    set library [::yowl::reader::read_library $ecsm_case]
    ::yowl::reader::ecsm_voltages $library $ecsm_case
} -result {0.1 0.5 0.8 0.95}

test reader-ecsm-2 {group N lands in row N / 3 and column N % 3, and a fall keeps its falling times} -body {
    set library [::yowl::reader::read_library $ecsm_case]
    set voltages [::yowl::reader::ecsm_voltages $library $ecsm_case]
    set tables [ecsm_transitions $library]
    set rise [::yowl::reader::ecsm_table [dict get $tables rise_transition] $voltages $ecsm_case]
    set fall [::yowl::reader::ecsm_table [dict get $tables fall_transition] $voltages $ecsm_case]
    list [dict get $rise index_1] [dict get $rise index_2] [lindex [dict get $rise values] 1 2] \
        [lindex [dict get $rise values] 2 1] [lindex [dict get $fall values] 2 0]
} -result {{0.01 0.1 1} {0.001 0.01 0.1} {0.7 0.78 0.86 0.94} {0.6 0.7 0.8 0.9} {0.35 0.3 0.25 0.2}}

# Crossing k of point (i, j) is base + k spread with base {{0.10 0.20 0.40} {0.15 0.30 0.70} {0.30 0.60 1.50}}
# and spread {{0.01 0.02 0.05} {0.02 0.04 0.08} {0.05 0.10 0.20}}, rows by slew. Slew 0.0325 is a quarter
# of the first interval and load 0.0055 half of it: base 0.375 (0.10 + 0.20) + 0.125 (0.15 + 0.30) = 0.16875
# and spread 0.375 (0.01 + 0.02) + 0.125 (0.02 + 0.04) = 0.01875.
test reader-ecsm-3 {lookup off the grid in both axes, first intervals} -body {
    set result [::yowl::table::lookup_waveform [ecsm_rise $ecsm_case] 0.0325 0.0055]
    list [rounded [dict get $result value]] [dict get $result flags]
} -result {{0.16875 0.1875 0.20625 0.225} {}}

# Slew 0.55 is half of the last interval and load 0.0325 a quarter of it: base 0.375 (0.30 + 0.60) +
# 0.125 (0.70 + 1.50) = 0.6125, spread 0.375 (0.04 + 0.10) + 0.125 (0.08 + 0.20) = 0.0875.
test reader-ecsm-4 {lookup off the grid in both axes, last intervals} -body {
    set result [::yowl::table::lookup_waveform [ecsm_rise $ecsm_case] 0.55 0.0325]
    list [rounded [dict get $result value]] [dict get $result flags]
} -result {{0.6125 0.7 0.7875 0.875} {}}

# Slew 1.45 and load 0.145 lie half an interval past the last: weights 0.25, -0.75, -0.75 and 2.25 on
# (1,1), (2,1), (1,2) and (2,2) give base 2.475 and spread 0.325.
test reader-ecsm-5 {lookup past the grid in both axes runs the last intervals on} -body {
    set result [::yowl::table::lookup_waveform [ecsm_rise $ecsm_case] 1.45 0.145]
    list [rounded [dict get $result value]] [lmap flag [dict get $result flags] {dict get $flag side}]
} -result {{2.475 2.8 3.125 3.45} {above above}}

test reader-ecsm-6 {voltages written another way but equal as numbers are accepted} -body {
    set path [makeFile [string map {{index_1 ("0.1, 0.5, 0.8, 0.95");
                        values ("0.3, 0.34} {index_1 ("0.10, 0.50, 8e-1, 0.950");
                        values ("0.3, 0.34}} [::yowl::util::read_file $ecsm_case]] ecsm_numbers.lib]
    lindex [dict get [ecsm_rise $path] values] 1 1
} -cleanup {
    removeFile ecsm_numbers.lib
} -result {0.3 0.34 0.38 0.42}

test reader-ecsm-7 {a garbled time fails with file, line and point} -body {
    list [ecsm_message {{ecsm_waveform ("1")} 0.24 x}] [ecsm_message {{ecsm_waveform ("1")} 0.24 NaN}]
} -result {{COPY:33: rise_transition ecsm_waveform 1 values holds 'x', which is not a finite number} {COPY:33: rise_transition ecsm_waveform 1 values holds 'NaN', which is not a finite number}}

test reader-ecsm-8 {a garbled point number fails} -body {
    list [ecsm_message {{ecsm_waveform ("3")} {("3")} {("three")}}] [ecsm_message {{ecsm_waveform ("3")} {("3")} {("03")}}] \
        [ecsm_message {{ecsm_waveform ("3")} {("3")} {("-3")}}]
} -result {{COPY:39: rise_transition ecsm_waveform (three) is not numbered by one whole number} {COPY:39: rise_transition ecsm_waveform (03) is not numbered by one whole number} {COPY:39: rise_transition ecsm_waveform (-3) is not numbered by one whole number}}

test reader-ecsm-9 {a missing point fails naming it} -body {
    ecsm_message {{ecsm_waveform ("4")} {ecsm_waveform ("4")} {ecsm_waveform ("40")}}
} -result {COPY:43: rise_transition ecsm_waveform 40 is outside the table's 9 points}

test reader-ecsm-10 {a point left out fails naming it} -body {
    set text [::yowl::util::read_file $ecsm_case]
    set start [string first {                    ecsm_waveform ("4")} $text]
    set end [string first "\}\n" $text $start]
    set copy [makeFile [string trimright [string replace $text $start [expr {$end + 1}]] \n] ecsm_cut.lib]
    string map [list $copy COPY] [failure {ecsm_rise $copy}]
} -cleanup {
    removeFile ecsm_cut.lib
} -result {COPY:21: rise_transition has no ecsm_waveform 4 (slew 0.1, load 0.01)}

test reader-ecsm-11 {a point given twice fails with both lines} -body {
    ecsm_message {{ecsm_waveform ("5")} {("5")} {("4")}}
} -result {COPY:47: rise_transition ecsm_waveform 4 is given again (first on line 43)}

test reader-ecsm-12 {the last point number passes and one past it fails} -body {
    list [llength [lindex [dict get [ecsm_rise $ecsm_case] values] 2 2]] \
        [ecsm_message {{ecsm_waveform ("8")} {("8")} {("9")}}]
} -result {4 {COPY:59: rise_transition ecsm_waveform 9 is outside the table's 9 points}}

test reader-ecsm-13 {a waveform index that does not increase strictly fails} -body {
    list [ecsm_message {{ecsm_waveform ("2")} {0.1, 0.5, 0.8} {0.1, 0.8, 0.5}}] \
        [ecsm_message {{ecsm_waveform ("2")} {0.1, 0.5, 0.8} {0.1, 0.5, 0.5}}]
} -result {{COPY:36: rise_transition ecsm_waveform 2 index_1 does not increase strictly (0.8, then 0.5)} {COPY:36: rise_transition ecsm_waveform 2 index_1 does not increase strictly (0.5, then 0.5)}}

test reader-ecsm-14 {a waveform index other than the template's fails} -body {
    list [ecsm_message {{ecsm_waveform ("6")} {0.8, 0.95} {0.8, 0.9}}] \
        [ecsm_message {{ecsm_waveform ("6")} {0.8, 0.95} {0.8}}]
} -result {{COPY:52: rise_transition ecsm_waveform 6 index_1 (0.1, 0.5, 0.8, 0.9) differs from the template's voltages (0.1, 0.5, 0.8, 0.95)} {COPY:52: rise_transition ecsm_waveform 6 index_1 (0.1, 0.5, 0.8) differs from the template's voltages (0.1, 0.5, 0.8, 0.95)}}

test reader-ecsm-15 {one time too few or too many fails} -body {
    list [ecsm_message {{ecsm_waveform ("7")} {0.7, 0.8, 0.9} {0.7, 0.8}}] \
        [ecsm_message {{ecsm_waveform ("7")} {0.7, 0.8, 0.9} {0.7, 0.8, 0.9, 1.0}}]
} -result {{COPY:57: rise_transition ecsm_waveform 7 holds 3 times for 4 voltages} {COPY:57: rise_transition ecsm_waveform 7 holds 5 times for 4 voltages}}

test reader-ecsm-16 {a waveform group without its index or its times fails} -body {
    list [ecsm_message {{ecsm_waveform ("0")} {index_1 ("0.1, 0.5, 0.8, 0.95");} {}}] \
        [ecsm_message {{ecsm_waveform ("0")} {values ("0.1, 0.11, 0.12, 0.13");} {}}] \
        [ecsm_message {{ecsm_waveform ("0")} {values ("0.1, 0.11, 0.12, 0.13");} {values ("0.1", "0.11");}}]
} -result {{COPY:27: rise_transition ecsm_waveform 0 has no index_1} {COPY:27: rise_transition ecsm_waveform 0 has no values} {COPY:29: rise_transition ecsm_waveform 0 values is not one quoted list of numbers}}

test reader-ecsm-17 {no normalized_voltage template fails} -body {
    ecsm_message {{ecsm_voltage_4} normalized_voltage input_voltage}
} -result {COPY:2: no lu_table_template has variable_1 normalized_voltage}

test reader-ecsm-18 {a second normalized_voltage template fails, in either order} -body {
    set second "    lu_table_template (\"ecsm_voltage_3\") \{\n        variable_1 : normalized_voltage;\n        index_1 (\"0.1, 0.5, 0.9\");\n    \}\n"
    list [ecsm_message [list {library} {    cell (} "$second    cell ("]] \
        [ecsm_message [list {library} {    lu_table_template ("ecsm} "$second    lu_table_template (\"ecsm"]]
} -result {{COPY:15: lu_table_template (ecsm_voltage_3) is a second normalized_voltage template after lu_table_template (ecsm_voltage_4) on line 11} {COPY:15: lu_table_template (ecsm_voltage_4) is a second normalized_voltage template after lu_table_template (ecsm_voltage_3) on line 11}}

test reader-ecsm-19 {a template index that is missing, garbled or not increasing fails} -body {
    list [ecsm_message {{ecsm_voltage_4} {index_1 ("0.1, 0.5, 0.8, 0.95");} {}}] \
        [ecsm_message {{ecsm_voltage_4} {0.1, 0.5} {0.1,, 0.5}}] \
        [ecsm_message {{ecsm_voltage_4} {0.1, 0.5, 0.8, 0.95} {0.95, 0.8, 0.5, 0.1}}]
} -result {{COPY:11: lu_table_template (ecsm_voltage_4) has no index_1} {COPY:13: lu_table_template (ecsm_voltage_4) index_1 holds '', which is not a finite number} {COPY:13: lu_table_template (ecsm_voltage_4) index_1 does not increase strictly (0.95, then 0.8)}}

test reader-ecsm-20 {a transition table without its load index fails} -body {
    ecsm_message {{rise_transition} {index_2 ("0.001, 0.01, 0.1");} {}}
} -result {COPY:21: rise_transition has no index_2}

test reader-ecsm-21 {template voltages at 0 and 1 pass, just below 0 or just above 1 fail} -body {
    # the template's index_1 is the first one in the file
    set text [::yowl::util::read_file $ecsm_case]
    set old {index_1 ("0.1, 0.5, 0.8, 0.95")}
    set start [string first $old $text]
    set text [string replace $text $start [expr {$start + [string length $old] - 1}] {index_1 ("0, 0.5, 0.8, 1")}]
    set path [makeFile [string trimright $text \n] ecsm_rails.lib]
    list [::yowl::reader::ecsm_voltages [::yowl::reader::read_library $path] $path] \
        [ecsm_message {{ecsm_voltage_4} {0.1, 0.5} {-0.001, 0.5}}] \
        [ecsm_message {{ecsm_voltage_4} {0.8, 0.95} {0.8, 1.001}}] \
        [ecsm_message {{ecsm_voltage_4} {0.1, 0.5, 0.8, 0.95} {5, 10, 20, 50}}]
} -cleanup {
    removeFile ecsm_rails.lib
} -result {{0 0.5 0.8 1} {COPY:13: lu_table_template (ecsm_voltage_4) index_1 holds -0.001, which is not a fraction of VDD between 0 and 1} {COPY:13: lu_table_template (ecsm_voltage_4) index_1 holds 1.001, which is not a fraction of VDD between 0 and 1} {COPY:13: lu_table_template (ecsm_voltage_4) index_1 holds 5, which is not a fraction of VDD between 0 and 1}}

cleanupTests
file delete -force $scratch
