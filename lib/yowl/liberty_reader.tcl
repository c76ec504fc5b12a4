# Liberty reader: the line reader and the whole library
namespace eval ::yowl::reader {}

# Liberty line reader

proc ::yowl::reader::open_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ::yowl::util::fail "cannot read $path"
    }
    return [open $path r]
}

# Removes /* */ comments, keeping in the lexer state whether one is still open
proc ::yowl::reader::strip_comments {line stateVar} {
    upvar 1 $stateVar state
    if {[dict get $state comment]} {
        set end [string first "*/" $line]
        if {$end < 0} {
            return ""
        }
        set line " [string range $line $end+2 end]"
        dict set state comment 0
    }
    regsub -all {/\*.*?\*/} $line " " line
    set start [string first "/*" $line]
    if {$start >= 0} {
        set line [string range $line 0 $start-1]
        dict set state comment 1
    }
    return $line
}

# Sorts one comment-free line into a kind and its parts. The list kinds
# (start, more, end) belong to a quoted list continued with backslashes.
proc ::yowl::reader::classify {text inList} {
    set quoted {"[^"]*"(?:\s*,\s*"[^"]*")*}
    if {[string trim $text] eq ""} {
        return {blank}
    }
    if {$inList} {
        if {[regexp "^\\s*($quoted)\\s*,\\s*\\\\\\s*\$" $text -> items]} {
            return [list more $items]
        }
        if {[regexp "^\\s*($quoted)\\s*\\)\\s*;\\s*\$" $text -> items]} {
            return [list end $items]
        }
        return {}
    }
    if {[regexp {^\s*\}\s*$} $text]} {
        return {close}
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*\(((?:"[^"]*"|[^"(){};])*)\)\s*\{\s*$} $text -> name arguments]} {
        return [list group $name $arguments]
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^\s";{}]+)\s*;\s*$} $text -> name value]} {
        return [list simple $name [regsub {^"(.*)"$} $value {\1}]]
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*\(((?:"[^"]*"|[^"(){};])*)\)\s*;\s*$} $text -> name arguments]} {
        return [list complex $name $arguments]
    }
    if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*\\(\\s*($quoted)\\s*,\\s*\\\\\\s*\$" $text -> name items]} {
        return [list start $name $items]
    }
    return {}
}

# Splits a Liberty argument list on commas outside quotes and unquotes each item.
proc ::yowl::reader::split_arguments {text} {
    set items {}
    set rest [string trim $text]
    if {$rest eq ""} {
        return {}
    }
    while {1} {
        if {[regexp {^"([^"]*)"\s*(.*)$} $rest -> item rest]} {
        } elseif {[regexp {^([^,"]*[^,"\s])\s*(.*)$} $rest -> item rest]} {
        } else {
            return -code error "bad argument list"
        }
        lappend items $item
        if {$rest eq ""} {
            return $items
        }
        if {![regexp {^,\s*(.+)$} $rest -> rest]} {
            return -code error "bad argument list"
        }
    }
}

proc ::yowl::reader::arguments {file number text {count {}}} {
    if {[catch {split_arguments $text} items]} {
        ::yowl::util::fail "$file:$number: cannot parse arguments ($text)"
    }
    if {$count ne "" && [llength $items] != $count} {
        ::yowl::util::fail "$file:$number: expected $count arguments, found [llength $items] ($text)"
    }
    return $items
}

proc ::yowl::reader::require_number {file number name value} {
    if {![string is double -strict $value]} {
        ::yowl::util::fail "$file:$number: $name is not a number: $value"
    }
    return $value
}

# Reads one Liberty statement from the channel and classifies it. The state
# dict carries the line number, the line the statement started on, an open
# comment and an open quoted list. Returns {} at end of file.
proc ::yowl::reader::next_line {channel file stateVar} {
    upvar 1 $stateVar state
    while {[gets $channel line] >= 0} {
        dict incr state number
        set text [strip_comments $line state]
        set parts [classify $text [expr {[dict get $state list] ne ""}]]
        switch -- [lindex $parts 0] {
            "" {
                ::yowl::util::fail "$file:[dict get $state number]: cannot parse: [string trim $line]"
            }
            blank {
                continue
            }
            start {
                dict set state start [dict get $state number]
                dict set state list [lindex $parts 1]
                dict set state items [lindex $parts 2]
                continue
            }
            more {
                dict append state items ", [lindex $parts 1]"
                continue
            }
            end {
                dict append state items ", [lindex $parts 1]"
                set parts [list complex [dict get $state list] [dict get $state items]]
                dict set state list ""
            }
            default {
                dict set state start [dict get $state number]
            }
        }
        lappend parts $line
        return $parts
    }
    if {[dict get $state comment]} {
        ::yowl::util::fail "$file:[dict get $state number]: comment not closed at end of file"
    }
    if {[dict get $state list] ne ""} {
        ::yowl::util::fail "$file:[dict get $state number]: quoted list not closed at end of file"
    }
    return {}
}

proc ::yowl::reader::new_state {} {
    return {number 0 start 0 comment 0 list {} items {}}
}

# Whole library

# Reads one group up to its closing brace into a dict {name arguments line
# attributes groups}. An attribute is {NAME VALUE LINE}, the value being the
# unquoted value of a simple attribute or the argument list of a complex one.
proc ::yowl::reader::read_group {channel file stateVar name arguments line} {
    upvar 1 $stateVar state
    set attributes {}
    set groups {}
    while {[set parts [next_line $channel $file state]] ne ""} {
        set number [dict get $state start]
        lassign $parts kind label text
        switch -- $kind {
            group {
                lappend groups [read_group $channel $file state $label [arguments $file $number $text] $number]
            }
            close {
                return [dict create name $name arguments $arguments line $line attributes $attributes groups $groups]
            }
            simple {
                lappend attributes [list $label $text $number]
            }
            complex {
                lappend attributes [list $label [arguments $file $number $text] $number]
            }
        }
    }
    ::yowl::util::fail "$file:[dict get $state number]: $name group from line $line not closed at end of file"
}

proc ::yowl::reader::read_library {path} {
    set channel [open_file $path]
    set state [new_state]
    try {
        lassign [next_line $channel $path state] kind name text
        set number [dict get $state start]
        if {$kind ne "group" || $name ne "library"} {
            ::yowl::util::fail "$path:[dict get $state number]: the file does not open with the library group"
        }
        set library [read_group $channel $path state library [arguments $path $number $text 1] $number]
        if {[set parts [next_line $channel $path state]] ne ""} {
            ::yowl::util::fail "$path:[dict get $state start]: cannot parse: [string trim [lindex $parts end]] (after the library group)"
        }
    } finally {
        close $channel
    }
    # the file it came from, so a check that reads its numbers later can name it
    dict set library path $path
    return $library
}
