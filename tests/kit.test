package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require yowl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kit]

# scratch files go outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yowl-kit-test-[pid]]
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

# a kit that cannot be found leaves the paths empty, so its tests fail
if {[catch {::yowl::kit::paths} kit_paths]} {
    puts stderr "kit paths failed: $kit_paths"
    set kit_paths {liberty {} spice {} lef {} models {}}
}
set liberty [dict get $kit_paths liberty]
set spice [dict get $kit_paths spice]
set lef [dict get $kit_paths lef]
set models [dict get $kit_paths models]

# Kit paths

test kit-paths-1 {the default kit has every file} -body {
    set paths [::yowl::kit::paths]
    list [dict get $paths kit] [dict get $paths section] \
        [file tail [dict get $paths liberty]] [file tail [dict get $paths models]]
} -result {sky130A tt sky130_fd_sc_hd__tt_025C_1v80.lib sky130.lib.spice}

test kit-paths-2 {a wrong kit name fails with the path} -body {
    failure {::yowl::kit::paths nokit}
} -match glob -result "kit nokit not found: [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {}}] nokit] *"

test kit-paths-3 {PDK_ROOT unset fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    failure {::yowl::kit::paths}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {PDK_ROOT is not set}

test kit-paths-4 {bin/yowl kit --kit nokit fails} -body {
    failure {::yowl::kit::main --kit nokit sky130_fd_sc_hd__dfrtp_4}
} -match glob -result "kit nokit not found*nokit*"

# Liberty header of the kit

test kit-header-1 {thresholds, derate and units of the tt header} -body {
    set header [::yowl::kit::read_header $liberty]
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

test kit-header-2 {operating condition and voltage map of the tt header} -body {
    set header [::yowl::kit::read_header $liberty]
    set name [dict get $header default_operating_conditions]
    set condition [dict get $header operating_conditions $name]
    list $name [dict keys [dict get $header operating_conditions]] \
        [near 1.8 [dict get $condition voltage]] [near 25 [dict get $condition temperature]] \
        [near 1.8 [dict get $header voltage_map VPWR]] [near 0 [dict get $header voltage_map VGND]] \
        [dict get $condition tree_type]
} -result {tt_025C_1v80 tt_025C_1v80 1 1 1 1 balanced_tree}

test kit-header-3 {numbers are kept as written and no table is kept} -body {
    set header [::yowl::kit::read_header $liberty]
    list [dict get $header nom_voltage] [dict get $header default_max_transition] \
        [dict keys $header]
} -result {1.8000000000 1.5000000000 {library time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit default_max_transition default_operating_conditions input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library nom_process nom_temperature nom_voltage delay_model operating_conditions voltage_map}}

test kit-header-4 {one garbled line of the real header fails with its line number} -setup {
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
        [string equal [failure {::yowl::kit::read_header $copy}] "$copy:$number: cannot parse: input_threshold_pct_fall = 50.0;"]
} -cleanup {
    removeFile garbled_tt.lib
} -result {1 1}

# Liberty header cases

test kit-header-5 {the case header parses with its own values} -body {
    set header [::yowl::kit::read_header [file join $cases header.lib]]
    list [dict get $header library] [dict get $header input_threshold_pct_rise] \
        [dict get $header input_threshold_pct_fall] [dict get $header slew_upper_threshold_pct_rise] \
        [dict get $header slew_derate_from_library] [dict get $header capacitive_load_unit] \
        [dict get $header operating_conditions] [dict get $header voltage_map]
} -result {yowl_case_ss_100C_1v60 55.000000000 45.000000000 70.000000000 0.5000000000 {1.0000000000 pf} {ss_100C_1v60 {voltage 1.6000000000 process 1.0000000000 temperature 100.00000000 tree_type balanced_tree}} {VPWR 1.6000000000 VGND 0.0000000000}}

test kit-header-6 {a garbled simple attribute fails with file and line} -body {
    failure {::yowl::kit::read_header [file join $cases garbled.lib]}
} -result "[file join $cases garbled.lib]:57: cannot parse: input_threshold_pct_rise  55.000000000;"

test kit-header-7 {a garbled line inside a continued list fails with file and line} -body {
    failure {::yowl::kit::read_header [file join $cases garbled_list.lib]}
} -result "[file join $cases garbled_list.lib]:52: cannot parse: 0.0000000000, 2.5000000000\");"

test kit-header-8 {a missing required key fails naming it} -body {
    failure {::yowl::kit::read_header [file join $cases missing_key.lib]}
} -match glob -result "*missing_key.lib: library header has no slew_derate_from_library"

test kit-header-9 {a missing file fails} -body {
    failure {::yowl::kit::read_header [file join $cases absent.lib]}
} -match glob -result "cannot read *absent.lib"

test kit-header-10 {a library closed before any cell fails} -setup {
    set channel [open [file join $cases header.lib]]
    set text [read $channel]
    close $channel
    set copy [makeFile "[string range $text 0 [string first "    cell (" $text]-1]\x7d\n" closed.lib]
} -body {
    failure {::yowl::kit::read_header $copy}
} -cleanup {
    removeFile closed.lib
} -match glob -result "*closed.lib:69: library group closed before any cell"

test kit-header-11 {a header cut off before any cell fails} -setup {
    set channel [open [file join $cases header.lib]]
    set text [read $channel]
    close $channel
    set copy [makeFile [string range $text 0 [string first "    cell (" $text]-1] cut.lib]
} -body {
    failure {::yowl::kit::read_header $copy}
} -cleanup {
    removeFile cut.lib
} -match glob -result "*cut.lib: no cell group found after the library header"

test kit-header-12 {a number that is not one fails} -setup {
    set channel [open [file join $cases header.lib]]
    set text [read $channel]
    close $channel
    set copy [makeFile [string map {"nom_voltage : 1.6000000000" "nom_voltage : high"} $text] word.lib]
} -body {
    failure {::yowl::kit::read_header $copy}
} -cleanup {
    removeFile word.lib
} -match glob -result "*word.lib:60: nom_voltage is not a number: high"

# Cell index vectors

test kit-indices-1 {dfrtp_4 indices are 7 by 7 over the kit's range} -body {
    set indices [::yowl::kit::cell_indices $liberty sky130_fd_sc_hd__dfrtp_4]
    set slews [dict get $indices Q index_1]
    set loads [dict get $indices Q index_2]
    list [dict keys $indices] [llength $slews] [llength $loads] \
        [near 0.01 [lindex $slews 0]] [near 1.5 [lindex $slews end]] \
        [near 0.0005 [lindex $loads 0]] [near 0.551157 [lindex $loads end]]
} -result {{Q constraint} 7 7 1 1 1 1}

test kit-indices-2 {dfrtp_4 constraint indices are 3 by 3} -body {
    set indices [::yowl::kit::cell_indices $liberty sky130_fd_sc_hd__dfrtp_4]
    lmap value [concat [dict get $indices constraint index_1] [dict get $indices constraint index_2]] {
        expr {double($value)}
    }
} -result {0.01 0.5 1.5 0.01 0.5 1.5}

test kit-indices-3 {an unknown cell fails} -body {
    failure {::yowl::kit::cell_indices $liberty sky130_fd_sc_hd__nocell}
} -match glob -result "*sky130_fd_sc_hd__tt_025C_1v80.lib: no cell sky130_fd_sc_hd__nocell"

test kit-indices-4 {the first 2-D delay table of a timing group is taken per output} -body {
    ::yowl::kit::cell_indices [file join $cases header.lib] case_flop
} -result {Q {index_1 {0.0200000000 1.1000000000} index_2 {0.0050000000 0.2000000000}} QN {index_1 {0.0100000000 1.0000000000} index_2 {0.0040000000 0.4000000000}} constraint {index_1 {0.0200000000 0.8000000000} index_2 {0.0300000000 0.9000000000}}}

test kit-indices-5 {an output with no 2-D delay table fails} -body {
    failure {::yowl::kit::cell_indices [file join $cases header.lib] case_no_table}
} -match glob -result "*header.lib:*: output Y of case_no_table has no 2-D delay table"

test kit-indices-6 {an index that does not increase fails} -body {
    failure {::yowl::kit::cell_indices [file join $cases header.lib] case_unsorted}
} -match glob -result "*header.lib:*: index_2 is not increasing: 0.4000000000, 0.0040000000"

test kit-indices-7 {a cell group cut off by the end of the file fails} -body {
    failure {::yowl::kit::cell_indices [file join $cases header.lib] case_open}
} -match glob -result "*header.lib:*: cell case_open not closed at end of file"

test kit-indices-8 {a garbled header stops the index reader too} -body {
    failure {::yowl::kit::cell_indices [file join $cases garbled.lib] case_flop}
} -match glob -result "*garbled.lib:57: cannot parse:*"

# LEF area

test kit-area-1 {dfrtp_4 is 10.58 by 2.72 um} -body {
    ::yowl::kit::area $lef sky130_fd_sc_hd__dfrtp_4
} -result 28.7776

test kit-area-2 {area is exact in decimal} -body {
    ::yowl::kit::area [file join $cases cells.lef] case_sized
} -result 1.2512

test kit-area-3 {a macro with no SIZE fails} -body {
    failure {::yowl::kit::area [file join $cases cells.lef] case_unsized}
} -match glob -result "*cells.lef: MACRO case_unsized has no SIZE"

test kit-area-4 {a garbled SIZE line fails with its line} -body {
    failure {::yowl::kit::area [file join $cases cells.lef] case_garbled}
} -match glob -result "*cells.lef:11: cannot parse: SIZE 0.460 2.720 ;"

test kit-area-5 {an unknown macro fails} -body {
    failure {::yowl::kit::area $lef sky130_fd_sc_hd__nocell}
} -match glob -result "*: no MACRO sky130_fd_sc_hd__nocell"

# SPICE netlist

test kit-subckt-1 {dfrtp_4 netlist holds X26 and ends with .ends} -body {
    set text [::yowl::kit::subckt $spice sky130_fd_sc_hd__dfrtp_4]
    set lines [split $text \n]
    list [string match ".subckt sky130_fd_sc_hd__dfrtp_4 *" [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^X26 }]] [lindex $lines end] \
        [::yowl::kit::subckt_pins $text]
} -result {1 1 .ends {CLK D RESET_B VGND VNB VPB VPWR Q}}

test kit-subckt-2 {an unknown cell fails} -body {
    failure {::yowl::kit::subckt $spice sky130_fd_sc_hd__nocell}
} -match glob -result "*sky130_fd_sc_hd.spice: no .subckt sky130_fd_sc_hd__nocell"

test kit-subckt-3 {ports follow continuation lines and stop at parameters} -body {
    ::yowl::kit::subckt_pins [::yowl::kit::subckt [file join $cases cells.spice] case_params]
} -result {A B Y VPWR VGND}

test kit-subckt-4 {a subcircuit with no .ends fails} -body {
    failure {::yowl::kit::subckt [file join $cases cells.spice] case_open}
} -match glob -result "*cells.spice:8: .subckt case_open has no .ends"

test kit-subckt-5 {text that is not a subcircuit has no ports} -body {
    failure {::yowl::kit::subckt_pins "X0 A B C D nfet"}
} -match glob -result "subcircuit text does not start with .subckt*"

# Model files

test kit-models-1 {the tt section reaches the FET models} -body {
    set files [::yowl::kit::model_files $models tt]
    list [expr {[lindex $files 0] eq [file normalize $models]}] \
        [llength [lsearch -all $files */libs.tech/combined/continuous/models_fet.spice]] \
        [llength [lsearch -all $files */continuous/parameters_fet_ff.spice]] \
        [expr {[llength $files] == [llength [lsort -unique $files]]}]
} -result {1 1 0 1}

test kit-models-2 {includes and sections are followed relative to each file} -body {
    set files [::yowl::kit::model_files [file join $cases models top.lib] tt]
    lmap file $files {::yowl::kit::relative_path [file normalize [file join $cases models]] $file}
} -result {top.lib sub/first.spice sub/deeper/second.spice}

test kit-models-3 {a missing included file fails with the including line} -body {
    failure {::yowl::kit::model_files [file join $cases models top.lib] ff}
} -match glob -result "*top.lib:9: cannot read *sub/absent.spice"

test kit-models-4 {a missing section fails} -body {
    failure {::yowl::kit::model_files [file join $cases models top.lib] ss}
} -match glob -result "*top.lib has no section ss"

test kit-models-5 {a missing model file fails} -body {
    failure {::yowl::kit::model_files [file join $cases models absent.lib] tt}
} -match glob -result "*cannot read *absent.lib"

# digests checked against sha256sum of the case files
test kit-models-6 {digest names files relative to the top file} -body {
    ::yowl::kit::model_digest [file join $cases models top.lib] tt
} -result {{top.lib 8a0cc0bd614f37e1c2d48614069d3466ff0583b566b0e270a1cd0f8f8e0c92cc} {sub/first.spice 667e33c9e628c80ca43872e3662dc3efb1ac29a15c493705d71f477c59925b27} {sub/deeper/second.spice 44b12180d8441c35af251e6fe2d1d7635db2a99b632473dabb3c7ba4ce851877}}

# Build files

test kit-main-1 {bin/yowl kit writes the facts and they load back} -setup {
    set saved $::yowl::build
    set ::yowl::build [makeDirectory kit_build]
} -body {
    ::yowl::kit::main sky130_fd_sc_hd__dfrtp_4
    set header [::yowl::kit::load_header]
    set cell [::yowl::kit::load_cell sky130_fd_sc_hd__dfrtp_4]
    set digest [::yowl::kit::load_models]
    set channel [open [file join $::yowl::build kit header.tcl]]
    gets $channel first
    close $channel
    set netlist [::yowl::util::read_file [file join $::yowl::build netlists sky130_fd_sc_hd__dfrtp_4.spice]]
    list [string match "# *generated by bin/yowl kit" $first] \
        [expr {$header eq [::yowl::kit::read_header $liberty]}] \
        [dict get $cell area] [dict get $cell pins] [dict keys [dict get $cell indices]] \
        [lindex $digest 0 0] [llength [lsearch -all -index 0 $digest continuous/models_fet.spice]] \
        [expr {$netlist eq "[::yowl::kit::subckt $spice sky130_fd_sc_hd__dfrtp_4]\n"}]
} -cleanup {
    set ::yowl::build $saved
    removeDirectory kit_build
} -result {1 1 28.7776 {CLK D RESET_B VGND VNB VPB VPWR Q} {Q constraint} sky130.lib.spice 1 1}

test kit-main-2 {loading before bin/yowl kit has run fails} -setup {
    set saved $::yowl::build
    set ::yowl::build [makeDirectory kit_empty]
} -body {
    list [failure {::yowl::kit::load_header}] [failure {::yowl::kit::load_cell sky130_fd_sc_hd__dfrtp_4}] \
        [failure {::yowl::kit::load_models}]
} -cleanup {
    set ::yowl::build $saved
    removeDirectory kit_empty
} -match glob -result {{*header.tcl is missing*} {*sky130_fd_sc_hd__dfrtp_4.tcl is missing*} {*models.tcl is missing*}}

test kit-main-3 {an unknown cell writes nothing} -setup {
    set saved $::yowl::build
    set ::yowl::build [makeDirectory kit_none]
} -body {
    list [failure {::yowl::kit::main sky130_fd_sc_hd__nocell}] [glob -nocomplain -directory $::yowl::build *]
} -cleanup {
    set ::yowl::build $saved
    removeDirectory kit_none
} -match glob -result {{*no .subckt sky130_fd_sc_hd__nocell} {}}

test kit-main-4 {no cell given fails} -body {
    failure {::yowl::kit::main --kit sky130A}
} -match glob -result "no cell given*"

cleanupTests
file delete -force $scratch
