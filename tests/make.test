package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [::tcltest::temporaryDirectory] make-[pid]]

# a copy of the Makefile and the package, so the tests never touch build/
proc fresh_copy {} {
    global root scratch
    file delete -force $scratch
    file mkdir $scratch
    foreach item {Makefile lib bin} {
        file copy [file join $root $item] [file join $scratch $item]
    }
}

proc make_variable {name} {
    global scratch
    exec make --no-print-directory -s -C $scratch -n --eval "show: ; @echo \$($name)" show
}

test make-stages-1 {a new lib/yowl file counts as measurement code and as nothing else} -setup {
    fresh_copy
    close [open [file join $scratch lib yowl zz_new_kind.tcl] w]
} -body {
    lmap name {MEASURE_CODE WRITER_CODE MERGE_CODE KIT_CODE} {
        expr {[string first lib/yowl/zz_new_kind.tcl [make_variable $name]] >= 0}
    }
} -result {1 0 0 0}

test make-stages-2 {the writer and the checks are not measurement code} -setup {
    fresh_copy
} -body {
    set measure [make_variable MEASURE_CODE]
    lmap path {lib/yowl/liberty.tcl lib/yowl/liberty_ecsm.tcl lib/yowl/merge.tcl lib/yowl/verify_unseen.tcl lib/yowl/reader_ecsm.tcl lib/yowl/kit.tcl lib/yowl/edge.tcl lib/yowl/tables.tcl} {
        expr {[string first $path $measure] >= 0}
    }
} -result {0 0 0 0 0 0 1 1}

test make-stages-4 {the waveform writer is writer code, the waveform reader belongs to the checks only} -setup {
    fresh_copy
} -body {
    set lists [lmap name {WRITER_CODE MEASURE_CODE KIT_CODE MERGE_CODE} {make_variable $name}]
    lmap path {lib/yowl/liberty_ecsm.tcl lib/yowl/reader_ecsm.tcl} {
        lmap list $lists {expr {[string first $path $list] >= 0}}
    }
} -result {{1 0 0 0} {0 0 0 0}}

test make-stages-3 {the tables checks are writer and measurement code, the kit header scan kit code only} -setup {
    fresh_copy
} -body {
    set lists [lmap name {WRITER_CODE MEASURE_CODE KIT_CODE} {make_variable $name}]
    lmap path {lib/yowl/tables_check.tcl lib/yowl/tables_power.tcl lib/yowl/liberty_header.tcl} {
        lmap list $lists {expr {[string first $path $list] >= 0}}
    }
} -result {{1 1 0} {1 1 0} {0 0 1}}

test make-order-1 {the CI job runs the fresh-run gates before signoff and the kit histogram after it} -setup {
    fresh_copy
    foreach item {cells templates} {
        file copy [file join $root $item] [file join $scratch $item]
    }
} -body {
    set lines [split [exec make --no-print-directory -s -C $scratch -n test 2>@1] \n]
    set places {}
    foreach pattern {{^bin/yowl verify unseen } {^signoff run signoff/yowl.toml$} {^bin/yowl verify histogram$}} {
        lappend places [lsearch -regexp $lines $pattern]
    }
    list [expr {-1 ni $places}] [expr {[lindex $places 0] < [lindex $places 1]}] \
        [expr {[lindex $places 1] < [lindex $places 2]}]
} -result {1 1 1}

test make-dry-1 {a dry run with another cell list leaves the cell list file alone} -setup {
    fresh_copy
    file mkdir [file join $scratch build kit]
    set channel [open [file join $scratch build kit cells] w]
    puts $channel "sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1"
    close $channel
} -body {
    catch {exec make -C $scratch -n CELLS=sky130_fd_sc_hd__dfrtp_4 lib 2>@1}
    set channel [open [file join $scratch build kit cells]]
    set text [string trim [read $channel]]
    close $channel
    set text
} -result {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1}

test make-dry-2 {a real run writes a changed cell list} -setup {
    fresh_copy
    file mkdir [file join $scratch build kit]
    set channel [open [file join $scratch build kit cells] w]
    puts $channel "sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1"
    close $channel
} -body {
    exec make --no-print-directory -s -C $scratch --eval "nothing: ; @:" CELLS=sky130_fd_sc_hd__dfrtp_4 nothing
    set channel [open [file join $scratch build kit cells]]
    set text [string trim [read $channel]]
    close $channel
    set text
} -result {sky130_fd_sc_hd__dfrtp_4}

file delete -force $scratch
cleanupTests
