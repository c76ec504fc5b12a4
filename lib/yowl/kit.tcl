# Kit facts: paths, LEF area, netlist text and the build files of bin/yowl kit
namespace eval ::yowl::kit {
    variable kit_files {
        liberty libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
        spice   libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
        lef     libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
        models  libs.tech/combined/sky130.lib.spice
    }
    variable section tt
}

# Kit paths

proc ::yowl::kit::paths {{kit sky130A}} {
    variable kit_files
    variable section
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::yowl::util::fail "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        ::yowl::util::fail "kit $kit not found: $root is not a directory"
    }
    set result {}
    dict for {key relative} $kit_files {
        set path [file join $root $relative]
        if {![file isfile $path] || ![file readable $path]} {
            ::yowl::util::fail "kit $kit has no $key file: $path"
        }
        dict set result $key $path
    }
    dict set result section $section
    dict set result kit $kit
    return $result
}

# LEF area

proc ::yowl::kit::decimal_product {left right} {
    set digits {}
    set scale 0
    foreach value [list $left $right] {
        if {![regexp {^(\d+)(?:\.(\d*))?$} $value -> whole fraction]} {
            return -code error "not a plain decimal: $value"
        }
        lappend digits [scan "$whole$fraction" %d]
        incr scale [string length $fraction]
    }
    set product [expr {[lindex $digits 0] * [lindex $digits 1]}]
    if {$scale == 0} {
        return $product
    }
    set text [format %0*s [expr {$scale + 1}] $product]
    set whole [string range $text 0 end-$scale]
    set fraction [string trimright [string range $text end-[expr {$scale - 1}] end] 0]
    if {$fraction eq ""} {
        return $whole
    }
    return $whole.$fraction
}

proc ::yowl::kit::area {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        ::yowl::util::fail "cannot read $path"
    }
    set channel [open $path r]
    set number 0
    set inside 0
    set size {}
    try {
        while {[gets $channel line] >= 0} {
            incr number
            if {!$inside} {
                if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name] && $name eq $cell} {
                    set inside 1
                }
                continue
            }
            if {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $cell} {
                break
            }
            if {[regexp {^\s*SIZE\s} $line]} {
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]} {
                    ::yowl::util::fail "$path:$number: cannot parse: [string trim $line]"
                }
                if {$size ne ""} {
                    ::yowl::util::fail "$path:$number: second SIZE in MACRO $cell"
                }
                set size [list $width $height $number]
            }
        }
    } finally {
        close $channel
    }
    if {!$inside} {
        ::yowl::util::fail "$path: no MACRO $cell"
    }
    if {$size eq ""} {
        ::yowl::util::fail "$path: MACRO $cell has no SIZE"
    }
    lassign $size width height number
    if {[catch {decimal_product $width $height} area]} {
        ::yowl::util::fail "$path:$number: SIZE of $cell: $area"
    }
    return $area
}

# SPICE netlist

proc ::yowl::kit::subckt {path cell} {
    set lines [split [::yowl::util::read_file $path] \n]
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
            lappend found $number
        }
    }
    if {[llength $found] == 0} {
        ::yowl::util::fail "$path: no .subckt $cell"
    }
    if {[llength $found] > 1} {
        ::yowl::util::fail "$path: .subckt $cell is defined on lines [join $found {, }]"
    }
    set first [expr {[lindex $found 0] - 1}]
    for {set index [expr {$first + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            ::yowl::util::fail "$path:[expr {$index + 1}]: .subckt inside $cell"
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            return [join [lrange $lines $first $index] \n]
        }
    }
    ::yowl::util::fail "$path:[lindex $found 0]: .subckt $cell has no .ends"
}

proc ::yowl::kit::subckt_pins {text} {
    set lines [split $text \n]
    set header [lindex $lines 0]
    if {![regexp -nocase {^\s*\.subckt\s+\S+} $header]} {
        ::yowl::util::fail "subcircuit text does not start with .subckt: [string range $header 0 59]"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\s*\+(.*)$} $line -> more]} {
            break
        }
        append header " " $more
    }
    set pins {}
    foreach word [lrange [regexp -all -inline {\S+} $header] 2 end] {
        if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
            break
        }
        lappend pins $word
    }
    if {[llength $pins] == 0} {
        ::yowl::util::fail "subcircuit has no ports: [string range $header 0 59]"
    }
    return $pins
}

# Build files

proc ::yowl::kit::write_facts {path comment value} {
    set text "# $comment, generated by bin/yowl kit\n"
    foreach {key item} $value {
        append text [list $key $item] \n
    }
    ::yowl::util::write_file $path $text
}

# Written from a dict, so a key given twice means the file was edited.
proc ::yowl::kit::read_build_file {path} {
    if {![file exists $path]} {
        ::yowl::util::fail "$path is missing (bin/yowl kit writes it)"
    }
    set facts [::yowl::util::read_dict $path]
    if {[llength $facts] != 2 * [dict size $facts]} {
        ::yowl::util::fail "$path: a key is given twice"
    }
    return [dict create {*}$facts]
}

proc ::yowl::kit::main {args} {
    set kit sky130A
    set cells {}
    while {[llength $args] > 0} {
        set args [lassign $args word]
        if {$word eq "--kit"} {
            if {[llength $args] == 0} {
                ::yowl::util::fail "--kit needs a kit name"
            }
            set args [lassign $args kit]
        } elseif {[string match -* $word]} {
            ::yowl::util::fail "unknown option $word (usage: yowl kit ?--kit KIT? CELL...)"
        } else {
            lappend cells $word
        }
    }
    if {[llength $cells] == 0} {
        ::yowl::util::fail "no cell given (usage: yowl kit ?--kit KIT? CELL...)"
    }

    set paths [paths $kit]
    set liberty [dict get $paths liberty]
    set header [::yowl::reader::read_header $liberty]
    set facts {}
    foreach cell $cells {
        set text [subckt [dict get $paths spice] $cell]
        set indices [::yowl::reader::cell_indices $liberty $cell]
        dict set facts $cell [dict create \
            cell $cell \
            area [area [dict get $paths lef] $cell] \
            pins [subckt_pins $text] \
            indices [dict remove $indices violation_delay_degrade_pct]]
        if {[dict exists $indices violation_delay_degrade_pct]} {
            dict set facts $cell violation_delay_degrade_pct [dict get $indices violation_delay_degrade_pct]
        }
        dict set netlists $cell $text
    }
    set digest [::yowl::models::digest [dict get $paths models] [dict get $paths section]]

    # nothing is written until every cell has been read
    write_facts [::yowl::util::build_dir kit header.tcl] "Liberty header of [file tail $liberty]" $header
    write_facts [::yowl::util::build_dir kit models.tcl] "sha256 of the section [dict get $paths section] model files of [file tail [dict get $paths models]]" $digest
    foreach cell $cells {
        write_facts [::yowl::util::build_dir kit $cell.tcl] "kit facts of $cell" [dict get $facts $cell]
        ::yowl::util::write_file [::yowl::util::build_dir netlists $cell.spice] "[dict get $netlists $cell]\n"
    }
}

proc ::yowl::kit::load_header {} {
    set path [::yowl::util::build_dir kit header.tcl]
    set header [read_build_file $path]
    if {![dict exists $header voltage_map]} {
        ::yowl::util::fail "$path: not a header dict"
    }
    return $header
}

proc ::yowl::kit::load_cell {cell} {
    set path [::yowl::util::build_dir kit $cell.tcl]
    set facts [read_build_file $path]
    if {![dict exists $facts cell] || [dict get $facts cell] ne $cell} {
        ::yowl::util::fail "$path: not the kit facts of $cell"
    }
    return $facts
}

# model file path to sha256, in the order the files are reached
proc ::yowl::kit::load_models {} {
    set path [::yowl::util::build_dir kit models.tcl]
    set digest [read_build_file $path]
    if {[dict size $digest] == 0} {
        ::yowl::util::fail "$path: no model files"
    }
    dict for {file sum} $digest {
        if {![regexp {^[0-9a-f]{64}$} $sum]} {
            ::yowl::util::fail "$path: $file has no sha256 digest: $sum"
        }
    }
    return $digest
}
