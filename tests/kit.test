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
    set files [::yowl::models::files $models tt]
    list [expr {[lindex $files 0] eq [file normalize $models]}] \
        [llength [lsearch -all $files */libs.tech/combined/continuous/models_fet.spice]] \
        [llength [lsearch -all $files */continuous/parameters_fet_ff.spice]] \
        [expr {[llength $files] == [llength [lsort -unique $files]]}]
} -result {1 1 0 1}

test kit-models-2 {includes and sections are followed relative to each file} -body {
    set files [::yowl::models::files [file join $cases models top.lib] tt]
    lmap file $files {::yowl::models::relative_path [file normalize [file join $cases models]] $file}
} -result {top.lib sub/first.spice sub/deeper/second.spice}

test kit-models-3 {a missing included file fails with the including line} -body {
    failure {::yowl::models::files [file join $cases models top.lib] ff}
} -match glob -result "*top.lib:9: cannot read *sub/absent.spice"

test kit-models-4 {a missing section fails} -body {
    failure {::yowl::models::files [file join $cases models top.lib] ss}
} -match glob -result "*top.lib has no section ss"

test kit-models-5 {a missing model file fails} -body {
    failure {::yowl::models::files [file join $cases models absent.lib] tt}
} -match glob -result "*cannot read *absent.lib"

# digests checked against sha256sum of the case files
test kit-models-6 {digest names files relative to the top file} -body {
    ::yowl::models::digest [file join $cases models top.lib] tt
} -result {top.lib 8a0cc0bd614f37e1c2d48614069d3466ff0583b566b0e270a1cd0f8f8e0c92cc sub/first.spice 667e33c9e628c80ca43872e3662dc3efb1ac29a15c493705d71f477c59925b27 sub/deeper/second.spice 44b12180d8441c35af251e6fe2d1d7635db2a99b632473dabb3c7ba4ce851877}

# Build files

# what loading build/kit/models.tcl made of these lines gives
proc load_models_of {text} {
    ::yowl::util::write_file [::yowl::util::build_dir kit models.tcl] "# sha256 of the case model files, generated by bin/yowl kit\n$text"
    return [failure {::yowl::kit::load_models}]
}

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
        [expr {$header eq [::yowl::reader::read_header $liberty]}] \
        [dict get $cell area] [dict get $cell pins] [dict keys [dict get $cell indices]] \
        [lindex [dict keys $digest] 0] [dict exists $digest continuous/models_fet.spice] \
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

test kit-main-5 {the model digest is written one path and sha256 a line and loads back in order} -setup {
    set saved $::yowl::build
    set ::yowl::build [makeDirectory kit_models]
} -body {
    set digest [::yowl::models::digest [file join $cases models top.lib] tt]
    ::yowl::kit::write_facts [::yowl::util::build_dir kit models.tcl] "sha256 of the case model files" $digest
    set lines [split [string trim [::yowl::util::read_file [::yowl::util::build_dir kit models.tcl]]] \n]
    list [llength $lines] [lindex $lines end] [expr {[::yowl::kit::load_models] eq $digest}]
} -cleanup {
    set ::yowl::build $saved
    removeDirectory kit_models
} -result {4 {sub/deeper/second.spice 44b12180d8441c35af251e6fe2d1d7635db2a99b632473dabb3c7ba4ce851877} 1}

test kit-main-6 {a garbled model digest file fails} -setup {
    set saved $::yowl::build
    set ::yowl::build [makeDirectory kit_garbled]
    set sum 8a0cc0bd614f37e1c2d48614069d3466ff0583b566b0e270a1cd0f8f8e0c92cc
} -body {
    list [load_models_of "top.lib $sum\nsub/first.spice\n"] [load_models_of "top.lib $sum\ntop.lib $sum\n"] \
        [load_models_of "top.lib [string range $sum 1 end]\n"] [load_models_of "\n"]
} -cleanup {
    set ::yowl::build $saved
    removeDirectory kit_garbled
} -match glob -result {{*models.tcl is not a Tcl dict} {*models.tcl: a key is given twice} {*models.tcl: top.lib has no sha256 digest: a0cc*} {*models.tcl: no model files}}

# Cell descriptions

test kit-cells-1 {both cells of the build load and check} -body {
    lmap cell {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1} {
        dict get [::yowl::cells::load $cell] cell
    }
} -result {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1}

test kit-cells-2 {a mistyped top-level key fails with the path and the key} -body {
    set description [::yowl::cells::load sky130_fd_sc_hd__dfrtp_4]
    dict set description constraint [dict get $description constraints]
    dict unset description constraints
    failure {::yowl::cells::check $description cells/dfrtp_4.tcl}
} -result {cells/dfrtp_4.tcl has an unknown key 'constraint'}

test kit-cells-3 {a mistyped arc key fails with the path, the arc and the key} -body {
    set description [::yowl::cells::load sky130_fd_sc_hd__dfrtp_4]
    set arc [dict get $description arcs RESET_B-Q]
    dict set arc frees [dict get $arc free]
    dict unset arc free
    dict set description arcs RESET_B-Q $arc
    failure {::yowl::cells::check $description cells/dfrtp_4.tcl}
} -result {cells/dfrtp_4.tcl: arc RESET_B-Q has an unknown key 'frees'}

test kit-cells-4 {a missing top-level key still fails} -body {
    set description [dict remove [::yowl::cells::load sky130_fd_sc_hd__edfxtp_1] storage]
    failure {::yowl::cells::check $description cells/edfxtp_1.tcl}
} -result {cells/edfxtp_1.tcl has no 'storage'}

cleanupTests
file delete -force $scratch
