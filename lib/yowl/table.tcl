# Bilinear lookup in timing and waveform tables
namespace eval ::yowl::table {
    namespace path ::yowl::util
}

proc ::yowl::table::interval {index x} {
    set index [::yowl::tables::elements $index index]
    set count [llength $index]
    if {$count < 2} {
        fail "index has $count entries, at least 2 are needed"
    }
    if {![finite $x]} {
        fail "'$x' is not a number"
    }

    if {$x <= [lindex $index 0]} {
        return 0
    }
    if {$x >= [lindex $index end]} {
        return [expr {$count - 2}]
    }
    set lower 0
    set upper [expr {$count - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {$x >= [lindex $index $middle]} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return $lower
}

# interval, fractions and range flags of one point
proc ::yowl::table::locate {table x y} {
    set result {}
    set flags {}
    foreach axis {index_1 index_2} point [list $x $y] {
        if {![finite $point]} {
            fail "$axis point '$point' is not a number"
        }
        set point [expr {double($point)}]
        set index [dict get $table $axis]
        set first [lindex $index 0]
        set last [lindex $index end]
        if {$point < $first} {
            lappend flags [dict create axis $axis side below distance [expr {$first - $point}]]
        } elseif {$point > $last} {
            lappend flags [dict create axis $axis side above distance [expr {$point - $last}]]
        }

        set lower [interval $index $point]
        set low [lindex $index $lower]
        set high [lindex $index $lower+1]
        lappend result $lower [expr {($point - $low) / ($high - $low)}]
    }
    lappend result $flags
    return $result
}

proc ::yowl::table::blend {v00 v10 v01 v11 dx dy} {
    return [expr {(1.0 - $dx) * (1.0 - $dy) * $v00 + $dx * (1.0 - $dy) * $v10
                  + (1.0 - $dx) * $dy * $v01 + $dx * $dy * $v11}]
}

proc ::yowl::table::lookup {table x y} {
    ::yowl::tables::check_table $table scalar
    lassign [locate $table $x $y] i dx j dy flags
    set values [dict get $table values]
    set value [blend [lindex $values $i $j] [lindex $values $i+1 $j] \
                     [lindex $values $i $j+1] [lindex $values $i+1 $j+1] $dx $dy]
    return [dict create value $value flags $flags]
}

proc ::yowl::table::lookup_waveform {table x y} {
    ::yowl::tables::check_table $table waveform
    lassign [locate $table $x $y] i dx j dy flags
    set values [dict get $table values]
    set value [lmap v00 [lindex $values $i $j] v10 [lindex $values $i+1 $j] \
                    v01 [lindex $values $i $j+1] v11 [lindex $values $i+1 $j+1] {
        blend $v00 $v10 $v01 $v11 $dx $dy
    }]
    return [dict create value $value flags $flags]
}

# A table whose first entry holds more than one number is read as a waveform table
proc ::yowl::table::kind {table} {
    if {[catch {lindex [dict get $table values] 0 0} first]} {
        return scalar
    }
    if {[catch {llength $first} count] || $count <= 1} {
        return scalar
    }
    return waveform
}

proc ::yowl::table::main {args} {
    if {[llength $args] != 3} {
        fail "usage: yowl interp TABLEFILE SLEW LOAD"
    }
    lassign $args path slew load
    set table [string trim [::yowl::util::read_file $path]]

    if {[kind $table] eq "waveform"} {
        set result [lookup_waveform $table $slew $load]
    } else {
        set result [lookup $table $slew $load]
    }

    set numbers [lmap v [dict get $result value] {format %.9g $v}]
    puts "value [join $numbers]"
    foreach flag [dict get $result flags] {
        dict with flag {
            puts "outside $axis $side [format %.9g $distance]"
        }
    }
}
