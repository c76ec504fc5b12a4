# Kit facts: Liberty header, cell index vectors, LEF area, netlist text and model files
namespace eval ::yowl::kit {
    variable kit_files {
        liberty libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
        spice   libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
        lef     libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
        models  libs.tech/combined/sky130.lib.spice
    }
    variable section tt

    # library-level simple attributes, kept in this order
    variable header_attributes {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
        default_max_transition default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage delay_model
    }
    variable numeric_attributes {
        default_max_transition
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable condition_attributes {voltage process temperature tree_type}

    variable delay_variables {input_net_transition total_output_net_capacitance}
    variable constraint_variables {related_pin_transition constrained_pin_transition}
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

# Liberty line reader

proc ::yowl::kit::open_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ::yowl::util::fail "cannot read $path"
    }
    return [open $path r]
}

# Removes /* */ comments; the variable named by commentVar holds whether a comment is still open.
proc ::yowl::kit::strip_comments {line commentVar} {
    upvar 1 $commentVar inside
    set kept ""
    while {1} {
        if {$inside} {
            set end [string first "*/" $line]
            if {$end < 0} {
                return $kept
            }
            set line [string range $line $end+2 end]
            set inside 0
        }
        set start [string first "/*" $line]
        if {$start < 0} {
            return "$kept$line"
        }
        append kept [string range $line 0 $start-1] " "
        set line [string range $line $start+2 end]
        set inside 1
    }
}

# Sorts one comment-free line into a kind and its parts. The list kinds
# (start, more, end) belong to a quoted list continued with backslashes.
proc ::yowl::kit::classify {text inList} {
    set quoted {"[^"]*"(?:\s*,\s*"[^"]*")*}
    if {$inList} {
        if {[regexp "^\\s*($quoted)\\s*,\\s*\\\\\\s*\$" $text -> items]} {
            return [list more $items]
        }
        if {[regexp "^\\s*($quoted)\\s*\\)\\s*;\\s*\$" $text -> items]} {
            return [list end $items]
        }
        return {}
    }
    if {[string trim $text] eq ""} {
        return {blank}
    }
    if {[regexp {^\s*\}\s*$} $text]} {
        return {close}
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*\(((?:"[^"]*"|[^"(){};])*)\)\s*\{\s*$} $text -> name arguments]} {
        return [list group $name $arguments]
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^\s";{}]+)\s*;\s*$} $text -> name value]} {
        return [list simple $name [unquote $value]]
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*\(((?:"[^"]*"|[^"(){};])*)\)\s*;\s*$} $text -> name arguments]} {
        return [list complex $name $arguments]
    }
    if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*\\(\\s*($quoted)\\s*,\\s*\\\\\\s*\$" $text -> name items]} {
        return [list start $name $items]
    }
    return {}
}

proc ::yowl::kit::unquote {value} {
    if {[regexp {^"(.*)"$} $value -> inner]} {
        return $inner
    }
    return $value
}

# Splits a Liberty argument list on commas outside quotes and unquotes each item.
proc ::yowl::kit::split_arguments {text} {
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

proc ::yowl::kit::arguments {file number text {count {}}} {
    if {[catch {split_arguments $text} items]} {
        ::yowl::util::fail "$file:$number: cannot parse arguments ($text)"
    }
    if {$count ne "" && [llength $items] != $count} {
        ::yowl::util::fail "$file:$number: expected $count arguments, found [llength $items] ($text)"
    }
    return $items
}

proc ::yowl::kit::number {file number name value} {
    if {![string is double -strict $value]} {
        ::yowl::util::fail "$file:$number: $name is not a number: $value"
    }
    return $value
}

# Reads one Liberty line from the channel and classifies it. The state
# dict carries the line number, an open comment and an open quoted list.
# Returns {} at end of file.
proc ::yowl::kit::next_line {channel file stateVar} {
    upvar 1 $stateVar state
    while {[gets $channel line] >= 0} {
        dict incr state number
        set comment [dict get $state comment]
        set text [strip_comments $line comment]
        dict set state comment $comment
        if {[dict get $state list] ne ""} {
            if {[string trim $text] eq ""} {
                continue
            }
            set parts [classify $text 1]
            if {$parts eq ""} {
                ::yowl::util::fail "$file:[dict get $state number]: cannot parse: [string trim $line]"
            }
            dict append state items ", [lindex $parts 1]"
            if {[lindex $parts 0] eq "end"} {
                set name [dict get $state list]
                dict set state list ""
                return [list complex $name [dict get $state items] $line]
            }
            continue
        }
        set parts [classify $text 0]
        if {$parts eq ""} {
            ::yowl::util::fail "$file:[dict get $state number]: cannot parse: [string trim $line]"
        }
        switch -- [lindex $parts 0] {
            blank {
                continue
            }
            start {
                dict set state list [lindex $parts 1]
                dict set state items [lindex $parts 2]
                continue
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

proc ::yowl::kit::new_state {} {
    return {number 0 comment 0 list {} items {}}
}

# Liberty header

# Parses the header from an open channel up to the first cell group. Returns
# {header HEADER templates TEMPLATES cell_line LINE} with state left after that line.
proc ::yowl::kit::parse_header {channel file stateVar} {
    variable header_attributes
    variable numeric_attributes
    variable condition_attributes
    upvar 1 $stateVar state

    set stack {}
    set values {}
    set conditions {}
    set voltages {}
    set templates {}
    set cell_line ""
    while {[set parts [next_line $channel $file state]] ne ""} {
        set number [dict get $state number]
        set line [lindex $parts end]
        if {[regexp {^\s*cell\s*\(} $line]} {
            if {[llength $stack] != 1} {
                ::yowl::util::fail "$file:$number: cell group outside the library group"
            }
            set cell_line $line
            break
        }
        set kind [lindex $parts 0]
        set depth [llength $stack]
        if {$depth == 0 && $kind ne "group"} {
            ::yowl::util::fail "$file:$number: cannot parse: [string trim $line] (outside the library group)"
        }
        set parent [lindex $stack end 0]
        switch -- $kind {
            group {
                lassign $parts - name text
                if {$depth == 0} {
                    if {$name ne "library"} {
                        ::yowl::util::fail "$file:$number: expected the library group, found $name"
                    }
                    dict set values library [lindex [arguments $file $number $text 1] 0]
                }
                if {$depth == 1 && $name in {operating_conditions lu_table_template}} {
                    set label [lindex [arguments $file $number $text 1] 0]
                    if {$name eq "operating_conditions"} {
                        if {[dict exists $conditions $label]} {
                            ::yowl::util::fail "$file:$number: operating_conditions $label given twice"
                        }
                        dict set conditions $label {}
                    } else {
                        dict set templates $label {}
                    }
                    lappend stack [list $name $label]
                } else {
                    lappend stack [list $name {}]
                }
            }
            close {
                set stack [lrange $stack 0 end-1]
                if {[llength $stack] == 0} {
                    ::yowl::util::fail "$file:$number: library group closed before any cell"
                }
            }
            simple {
                lassign $parts - name value
                if {$depth == 1 && $name in $header_attributes} {
                    if {[dict exists $values $name]} {
                        ::yowl::util::fail "$file:$number: $name given twice"
                    }
                    if {$name in $numeric_attributes} {
                        number $file $number $name $value
                    }
                    dict set values $name $value
                } elseif {$depth == 2 && $parent eq "operating_conditions" && $name in $condition_attributes} {
                    if {$name ne "tree_type"} {
                        number $file $number $name $value
                    }
                    dict set conditions [lindex $stack end 1] $name $value
                } elseif {$depth == 2 && $parent eq "lu_table_template" && [regexp {^variable_(\d)$} $name -> slot]} {
                    dict set templates [lindex $stack end 1] $slot $value
                }
            }
            complex {
                lassign $parts - name text
                if {$depth == 1 && $name eq "capacitive_load_unit"} {
                    set unit [arguments $file $number $text 2]
                    number $file $number $name [lindex $unit 0]
                    dict set values capacitive_load_unit $unit
                } elseif {$depth == 1 && $name eq "voltage_map"} {
                    lassign [arguments $file $number $text 2] supply volts
                    number $file $number "voltage_map $supply" $volts
                    if {[dict exists $voltages $supply]} {
                        ::yowl::util::fail "$file:$number: voltage_map $supply given twice"
                    }
                    dict set voltages $supply $volts
                }
            }
        }
    }
    if {$cell_line eq ""} {
        ::yowl::util::fail "$file: no cell group found after the library header"
    }

    # required keys, in a fixed order
    set header {}
    foreach key [list library {*}[lrange $header_attributes 0 4] capacitive_load_unit {*}[lrange $header_attributes 5 end]] {
        if {![dict exists $values $key]} {
            ::yowl::util::fail "$file: library header has no $key"
        }
        dict set header $key [dict get $values $key]
    }
    if {[dict size $conditions] == 0} {
        ::yowl::util::fail "$file: library header has no operating_conditions"
    }
    dict for {label condition} $conditions {
        foreach key $condition_attributes {
            if {![dict exists $condition $key]} {
                ::yowl::util::fail "$file: operating_conditions $label has no $key"
            }
        }
        dict set conditions $label [dict create {*}[concat {*}[lmap key $condition_attributes {list $key [dict get $condition $key]}]]]
    }
    if {![dict exists $conditions [dict get $header default_operating_conditions]]} {
        ::yowl::util::fail "$file: default_operating_conditions [dict get $header default_operating_conditions] names no operating_conditions group"
    }
    dict set header operating_conditions $conditions
    if {[dict size $voltages] == 0} {
        ::yowl::util::fail "$file: library header has no voltage_map"
    }
    dict set header voltage_map $voltages

    # template variables as a list, variable_1 first
    dict for {label slots} $templates {
        set variables {}
        for {set slot 1} {[dict exists $slots $slot]} {incr slot} {
            lappend variables [dict get $slots $slot]
        }
        if {[llength $variables] != [dict size $slots]} {
            ::yowl::util::fail "$file: lu_table_template $label has a gap in its variables"
        }
        dict set templates $label $variables
    }
    return [list header $header templates $templates cell_line $cell_line]
}

proc ::yowl::kit::read_header {path} {
    set channel [open_file $path]
    set state [new_state]
    try {
        set parsed [parse_header $channel $path state]
    } finally {
        close $channel
    }
    return [dict get $parsed header]
}

# Cell index vectors

proc ::yowl::kit::index_values {file number name text} {
    set items [arguments $file $number $text 1]
    set values {}
    foreach item [split [lindex $items 0] ,] {
        lappend values [number $file $number $name [string trim $item]]
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            ::yowl::util::fail "$file:$number: $name is not increasing: [join $values {, }]"
        }
    }
    return $values
}

proc ::yowl::kit::cell_indices {path cell} {
    variable delay_variables
    variable constraint_variables
    set channel [open_file $path]
    set state [new_state]
    try {
        set parsed [parse_header $channel $path state]
        set templates [dict get $parsed templates]

        # find the cell group
        set line [dict get $parsed cell_line]
        set pattern {^\s*cell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{\s*$}
        while {!([string first $cell $line] >= 0 && [regexp $pattern $line -> name] && $name eq $cell)} {
            if {[gets $channel line] < 0} {
                ::yowl::util::fail "$path: no cell $cell"
            }
            dict incr state number
        }

        set result {}
        set stack {cell}
        set pin {}
        set table {}
        while {[llength $stack] > 0} {
            set parts [next_line $channel $path state]
            set number [dict get $state number]
            if {$parts eq ""} {
                ::yowl::util::fail "$path:$number: cell $cell not closed at end of file"
            }
            lassign $parts kind name text
            set depth [llength $stack]
            switch -- $kind {
                group {
                    if {$name in {bus bundle cell}} {
                        ::yowl::util::fail "$path:$number: $name group in cell $cell is not supported"
                    }
                    if {$name eq "pin" && $depth == 1} {
                        set pin [dict create names [arguments $path $number $text] direction {} delay {}]
                    }
                    set items [arguments $path $number $text]
                    if {$depth == 3 && [lindex $stack 1] eq "pin" && [lindex $stack 2] eq "timing" && [llength $items] == 1} {
                        set template [lindex $items 0]
                        if {$template eq "scalar"} {
                            set variables {}
                        } elseif {![dict exists $templates $template]} {
                            ::yowl::util::fail "$path:$number: template $template of $name is not in the library header"
                        } else {
                            set variables [dict get $templates $template]
                        }
                        if {$variables eq $delay_variables} {
                            set table [dict create kind delay name $name line $number]
                        } elseif {$name in {rise_constraint fall_constraint} && $variables eq $constraint_variables} {
                            set table [dict create kind constraint name $name line $number]
                        }
                    }
                    lappend stack $name
                }
                close {
                    if {$depth == 4 && $table ne ""} {
                        foreach axis {index_1 index_2} {
                            if {![dict exists $table $axis]} {
                                ::yowl::util::fail "$path:[dict get $table line]: [dict get $table name] of $cell has no $axis"
                            }
                        }
                        set indices [dict filter $table key index_*]
                        if {[dict get $table kind] eq "delay"} {
                            if {[dict get $pin delay] eq ""} {
                                dict set pin delay $indices
                            }
                        } elseif {![dict exists $result constraint]} {
                            dict set result constraint $indices
                        }
                        set table {}
                    }
                    if {$depth == 2 && [lindex $stack 1] eq "pin"} {
                        set direction [dict get $pin direction]
                        if {$direction eq ""} {
                            ::yowl::util::fail "$path:$number: pin [dict get $pin names] of $cell has no direction"
                        }
                        if {$direction eq "output"} {
                            if {[dict get $pin delay] eq ""} {
                                ::yowl::util::fail "$path:$number: output [dict get $pin names] of $cell has no 2-D delay table"
                            }
                            foreach name [dict get $pin names] {
                                dict set result $name [dict get $pin delay]
                            }
                        }
                        set pin {}
                    }
                    set stack [lrange $stack 0 end-1]
                }
                simple {
                    if {$depth == 2 && [lindex $stack 1] eq "pin" && $name eq "direction"} {
                        dict set pin direction $text
                    }
                }
                complex {
                    if {$depth == 4 && $table ne "" && $name in {index_1 index_2}} {
                        dict set table $name [index_values $path $number $name $text]
                    }
                }
            }
        }
    } finally {
        close $channel
    }

    # constraint after the pins, so every output pin comes first
    if {[dict exists $result constraint]} {
        set constraint [dict get $result constraint]
        dict unset result constraint
        dict set result constraint $constraint
    }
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
    set channel [open_file $path]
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

# Model files

# ngspice resolves a relative name against the directory of the file that
# holds the statement.
proc ::yowl::kit::resolve {from name} {
    if {[file pathtype $name] ne "absolute"} {
        set name [file join [file dirname $from] $name]
    }
    return [file normalize $name]
}

proc ::yowl::kit::model_lines {path from} {
    if {![file isfile $path] || ![file readable $path]} {
        ::yowl::util::fail "$from: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Parses one line for .include, .lib and .endl. Returns {} for any other line.
proc ::yowl::kit::model_statement {file number line} {
    if {![regexp -nocase {^\s*\.(include|inc|lib|endl)(\s.*|)$} $line -> command rest]} {
        return {}
    }
    set command [string tolower $command]
    set words [regexp -all -inline {"[^"]*"|'[^']*'|[^\s"']+} $rest]
    set words [lmap word $words {string trim $word {"'}}]
    switch -- $command {
        inc - include {
            if {[llength $words] != 1} {
                ::yowl::util::fail "$file:$number: cannot parse: [string trim $line]"
            }
            return [list include [lindex $words 0]]
        }
        lib {
            if {[llength $words] == 1} {
                return [list section [lindex $words 0]]
            }
            if {[llength $words] == 2} {
                return [list lib {*}$words]
            }
            ::yowl::util::fail "$file:$number: cannot parse: [string trim $line]"
        }
        endl {
            return [list endl]
        }
    }
}

# Walks lines of one file; section definitions (.lib NAME ... .endl) are
# skipped, as ngspice does for a file that is read whole.
proc ::yowl::kit::walk_models {file lines offset filesVar seenVar} {
    upvar 1 $filesVar files $seenVar seen
    set skipping ""
    set number $offset
    foreach line $lines {
        incr number
        set statement [model_statement $file $number $line]
        if {$statement eq ""} {
            continue
        }
        set kind [lindex $statement 0]
        if {$skipping ne ""} {
            if {$kind eq "endl"} {
                set skipping ""
            } elseif {$kind eq "section"} {
                ::yowl::util::fail "$file:$number: .lib [lindex $statement 1] inside section $skipping"
            }
            continue
        }
        switch -- $kind {
            section {
                set skipping [lindex $statement 1]
            }
            endl {
                ::yowl::util::fail "$file:$number: .endl outside a section"
            }
            include {
                include_models [resolve $file [lindex $statement 1]] "$file:$number" files seen
            }
            lib {
                lib_models [resolve $file [lindex $statement 1]] [lindex $statement 2] "$file:$number" files seen
            }
        }
    }
    if {$skipping ne ""} {
        ::yowl::util::fail "$file: section $skipping has no .endl"
    }
}

proc ::yowl::kit::include_models {path from filesVar seenVar} {
    upvar 1 $filesVar files $seenVar seen
    if {[dict exists $seen [list $path *]]} {
        return
    }
    set lines [model_lines $path $from]
    dict set seen [list $path *] 1
    if {$path ni $files} {
        lappend files $path
    }
    walk_models $path $lines 0 files seen
}

proc ::yowl::kit::lib_models {path section from filesVar seenVar} {
    upvar 1 $filesVar files $seenVar seen
    set key [list $path [string tolower $section]]
    if {[dict exists $seen $key]} {
        return
    }
    set lines [model_lines $path $from]
    dict set seen $key 1
    if {$path ni $files} {
        lappend files $path
    }

    # the section's lines, from .lib SECTION to its .endl
    set start -1
    set number 0
    foreach line $lines {
        incr number
        if {$start < 0} {
            if {[regexp -nocase {^\s*\.lib\s+["']?([^\s"']+)["']?\s*$} $line -> name]
                && [string equal -nocase $name $section]} {
                set start $number
            }
        } elseif {[regexp -nocase {^\s*\.endl(\s|$)} $line]} {
            walk_models $path [lrange $lines $start $number-2] $start files seen
            return
        }
    }
    if {$start < 0} {
        ::yowl::util::fail "$from: $path has no section $section"
    }
    ::yowl::util::fail "$path:$start: section $section has no .endl"
}

proc ::yowl::kit::model_files {path section} {
    set files {}
    set seen {}
    lib_models [file normalize $path] $section "model_files" files seen
    return $files
}

proc ::yowl::kit::relative_path {base path} {
    set baseParts [file split $base]
    set pathParts [file split $path]
    set common 0
    while {$common < [llength $baseParts] && $common < [llength $pathParts]
           && [lindex $baseParts $common] eq [lindex $pathParts $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $baseParts] - $common}] ..]
    lappend parts {*}[lrange $pathParts $common end]
    return [file join {*}$parts]
}

# sha256 of every reached file, named relative to the directory of the top file
proc ::yowl::kit::model_digest {path section} {
    set base [file dirname [file normalize $path]]
    set digest {}
    foreach file [model_files $path $section] {
        lappend digest [list [relative_path $base $file] [::sha2::sha256 -hex -filename $file]]
    }
    return $digest
}

# Build files

proc ::yowl::kit::write_facts {path comment value} {
    set text "# $comment, generated by bin/yowl kit\n"
    foreach {key item} $value {
        append text [list $key $item] \n
    }
    ::yowl::util::write_file $path $text
}

proc ::yowl::kit::write_list {path comment items} {
    set text "# $comment, generated by bin/yowl kit\n"
    foreach item $items {
        append text [list $item] \n
    }
    ::yowl::util::write_file $path $text
}

proc ::yowl::kit::read_facts {path} {
    if {![file exists $path]} {
        ::yowl::util::fail "$path is missing (bin/yowl kit writes it)"
    }
    set text [::yowl::util::read_file $path]
    set body {}
    foreach line [split $text \n] {
        if {![string match #* $line]} {
            append body $line \n
        }
    }
    if {![string is list $body]} {
        ::yowl::util::fail "$path: not a Tcl list"
    }
    return [list {*}$body]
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
    set header [read_header $liberty]
    set facts {}
    foreach cell $cells {
        set text [subckt [dict get $paths spice] $cell]
        dict set facts $cell [dict create \
            cell $cell \
            area [area [dict get $paths lef] $cell] \
            pins [subckt_pins $text] \
            indices [cell_indices $liberty $cell]]
        dict set netlists $cell $text
    }
    set digest [model_digest [dict get $paths models] [dict get $paths section]]

    # nothing is written until every cell has been read
    write_facts [::yowl::util::build_dir kit header.tcl] "Liberty header of [file tail $liberty]" $header
    write_list [::yowl::util::build_dir kit models.tcl] "sha256 of the section [dict get $paths section] model files of [file tail [dict get $paths models]]" $digest
    foreach cell $cells {
        write_facts [::yowl::util::build_dir kit $cell.tcl] "kit facts of $cell" [dict get $facts $cell]
        ::yowl::util::write_file [::yowl::util::build_dir netlists $cell.spice] "[dict get $netlists $cell]\n"
    }
}

proc ::yowl::kit::load_header {} {
    set header [read_facts [::yowl::util::build_dir kit header.tcl]]
    if {[llength $header] % 2 != 0 || ![dict exists $header voltage_map]} {
        ::yowl::util::fail "[::yowl::util::build_dir kit header.tcl]: not a header dict"
    }
    return $header
}

proc ::yowl::kit::load_cell {cell} {
    set path [::yowl::util::build_dir kit $cell.tcl]
    set facts [read_facts $path]
    if {[llength $facts] % 2 != 0 || ![dict exists $facts cell] || [dict get $facts cell] ne $cell} {
        ::yowl::util::fail "$path: not the kit facts of $cell"
    }
    return $facts
}

proc ::yowl::kit::load_models {} {
    set path [::yowl::util::build_dir kit models.tcl]
    set digest [read_facts $path]
    foreach pair $digest {
        if {[llength $pair] != 2} {
            ::yowl::util::fail "$path: not a list of file and digest pairs"
        }
    }
    return $digest
}
