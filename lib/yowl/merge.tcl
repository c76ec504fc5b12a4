# Merging per-cell Liberty files into one library
namespace eval ::yowl::merge {
    namespace path ::yowl::util
}

# Split a library in the writer's form into its header items, templates and cells.
proc ::yowl::merge::parse_library {path} {
    set text [read_file $path]
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^library \("([^"]+)"\) \{$} [lindex $lines 0] -> name]} {
        fail "$path: first line is not a library group in the writer's form"
    }
    if {[lindex $lines end] ne "\}"} {
        fail "$path: last line does not close the library group"
    }

    set header {}
    set templates {}
    set cells {}
    set section header
    set count [expr {[llength $lines] - 1}]
    for {set number 1} {$number < $count} {incr number} {
        set line [lindex $lines $number]
        set at "$path:[expr {$number + 1}]"
        if {[regexp {^    [a-z_]+ ?\(.*\);$|^    [a-z_]+ : .*;$} $line]} {
            if {$section ne "header"} {
                fail "$at: header attribute after the templates or cells"
            }
            lappend header $line
            continue
        }
        if {![regexp {^    ([a-z_]+) \((.*)\) \{$} $line -> group argument]} {
            fail "$at: line is not in the writer's form"
        }

        # group body up to its closing brace at the same depth
        set body [list $line]
        while {1} {
            incr number
            if {$number >= $count} {
                fail "$at: $group group is not closed"
            }
            set inner [lindex $lines $number]
            lappend body $inner
            if {$inner eq "    \}"} {
                break
            }
            if {![string match "        *" $inner]} {
                fail "$path:[expr {$number + 1}]: line is not in the writer's form"
            }
        }
        set body [join $body \n]

        switch -- $group {
            lu_table_template -
            power_lut_template {
                if {$section eq "cells"} {
                    fail "$at: template after the cells"
                }
                set section templates
                if {![regexp {^"([^"]+)"$} $argument -> template]} {
                    fail "$at: template name is not quoted"
                }
                if {[dict exists $templates $template]} {
                    fail "$at: template $template is written twice"
                }
                dict set templates $template $body
            }
            cell {
                set section cells
                if {![regexp {^"([^"]+)"$} $argument -> cell]} {
                    fail "$at: cell name is not quoted"
                }
                lappend cells $cell $body
            }
            default {
                if {$section ne "header"} {
                    fail "$at: header group $group after the templates or cells"
                }
                lappend header $body
            }
        }
    }
    if {[llength $cells] == 0} {
        fail "$path: no cell group"
    }
    return [dict create name $name header $header templates $templates cells $cells]
}

proc ::yowl::merge::merge {out_file libname cell_files} {
    if {[llength $cell_files] == 0} {
        fail "no cell library to merge into $out_file"
    }
    set first [lindex $cell_files 0]
    set reference [parse_library $first]
    set templates {}
    set origin {}
    set cells {}
    set cell_origin {}

    foreach path $cell_files {
        set library [expr {$path eq $first ? $reference : [parse_library $path]}]
        if {[dict get $library name] ne [dict get $reference name]} {
            fail "$path: library [dict get $library name] differs from [dict get $reference name] of $first"
        }
        if {[dict get $library header] ne [dict get $reference header]} {
            fail "$path: header differs from the header of $first"
        }
        dict for {name body} [dict get $library templates] {
            if {[dict exists $templates $name]} {
                if {[dict get $templates $name] ne $body} {
                    fail "template $name differs between [dict get $origin $name] and $path"
                }
                continue
            }
            dict set templates $name $body
            dict set origin $name $path
        }
        foreach {cell body} [dict get $library cells] {
            if {[dict exists $cell_origin $cell]} {
                fail "cell $cell is in both [dict get $cell_origin $cell] and $path"
            }
            dict set cell_origin $cell $path
            lappend cells $body
        }
    }

    set text "library (\"$libname\") \{\n"
    foreach item [dict get $reference header] {
        append text $item \n
    }
    foreach name [lsort [dict keys $templates]] {
        append text [dict get $templates $name] \n
    }
    foreach body $cells {
        append text $body \n
    }
    append text "\}\n"
    write_file $out_file $text
}

proc ::yowl::merge::main {args} {
    if {[llength $args] < 3} {
        fail "usage: yowl merge OUT LIBNAME CELLFILE..."
    }
    merge [lindex $args 0] [lindex $args 1] [lrange $args 2 end]
}
