# Constraint tables of two builds, each looked up bilinearly at the other's index points
namespace eval ::yowl::verify {
    # limits in ps, at points that both grids hold and at every other point
    variable compare_limits {shared 1.0 other 5.0}

    # two slews within this relative difference are one index point
    variable compare_match 1e-9
}

proc ::yowl::verify::compare_same {a b} {
    variable compare_match
    return [expr {abs($a - $b) <= $compare_match * max(abs($a), abs($b))}]
}

proc ::yowl::verify::compare_position {index x} {
    set position 0
    foreach entry $index {
        if {[compare_same $entry $x]} {
            return $position
        }
        incr position
    }
    return -1
}

proc ::yowl::verify::compare_inside {index x} {
    variable compare_match
    set first [lindex $index 0]
    set last [lindex $index end]
    set slack [expr {$compare_match * max(abs($first), abs($last))}]
    return [expr {$x >= $first - $slack && $x <= $last + $slack}]
}

# constraint groups of a tables file, keyed by {arc when}
proc ::yowl::verify::compare_groups {tables path} {
    set types [dict get $::yowl::tables::timing_types constraint]
    set groups {}
    dict for {arc arc_groups} [dict get $tables timing] {
        foreach group $arc_groups {
            if {[dict get $group timing_type] ni $types} {
                continue
            }
            set key [list $arc [dict get $group when]]
            if {[dict exists $groups $key]} {
                ::yowl::util::fail "$path: arc $arc has two constraint groups under when [dict get $group when]"
            }
            dict set groups $key $group
        }
    }
    return $groups
}

# One table in lookup form. A pulse table has index_1 only, so it gets the flat second axis of
# ::yowl::constraint::flat_table and all its points sit at a constrained slew of 0.
proc ::yowl::verify::compare_table {group kind} {
    set index_1 [dict get $group index_1]
    set values [dict get $group tables $kind]
    if {![dict exists $group index_2] || ![llength [dict get $group index_2]]} {
        return [::yowl::constraint::flat_table $index_1 {0.0} [lmap value $values {list $value}]]
    }
    return [dict create index_1 $index_1 index_2 [dict get $group index_2] values $values]
}

proc ::yowl::verify::compare_where {axes related constrained} {
    if {$axes == 1} {
        return [format %.6g $related]
    }
    return [format %.6g/%.6g $related $constrained]
}

# Differences NEW minus OLD in ps of one table as {SHARED OTHER OUTSIDE}: two lists of
# {label difference} and the count of index points beyond the other grid. Those points would
# need extrapolation, so they are counted and the table misses. Shared points are taken from
# the OLD side only, because they give the same difference from either side.
proc ::yowl::verify::compare_points {old new axes} {
    set shared {}
    set other {}
    set outside 0
    foreach side {old new} from [list $old $new] to [list $new $old] {
        set index_1 [dict get $to index_1]
        set index_2 [expr {$axes == 1 ? {0.0} : [dict get $to index_2]}]
        set from_2 [expr {$axes == 1 ? {0.0} : [dict get $from index_2]}]
        foreach related [dict get $from index_1] row [dict get $from values] {
            foreach constrained $from_2 stored [lrange $row 0 [llength $from_2]-1] {
                set where [compare_where $axes $related $constrained]
                set i [compare_position $index_1 $related]
                set j [compare_position $index_2 $constrained]
                if {$i >= 0 && $j >= 0} {
                    if {$side eq "old"} {
                        set other_value [lindex [dict get $to values] $i $j]
                        lappend shared [list $where [expr {1e3 * ($other_value - $stored)}]]
                    }
                    continue
                }
                if {![compare_inside $index_1 $related] || ![compare_inside $index_2 $constrained]} {
                    incr outside
                    continue
                }
                set looked [dict get [::yowl::table::lookup $to $related $constrained] value]
                set difference [expr {$side eq "old" ? $looked - $stored : $stored - $looked}]
                lappend other [list "$side $where" [expr {1e3 * $difference}]]
            }
        }
    }
    return [list $shared $other $outside]
}

# the largest of DIFFERENCES against LIMIT, as text, and whether it is within the limit
proc ::yowl::verify::compare_worst {differences limit what} {
    if {![llength $differences]} {
        return [list "$what none" 1]
    }
    lassign [worst $differences "$what point"] where difference
    # rounding noise of a lookup would otherwise print as -0.000
    set shown [expr {abs($difference) < 5e-4 ? 0.0 : $difference}]
    return [list [format "%s %+.3f ps at %s" $what $shown $where] [expr {abs($difference) <= $limit}]]
}

# Report lines of one pair of files and the number of tables that miss. OLD_DIGEST is optional
# for a build from before the tables digest. The new side always needs its digest.
proc ::yowl::verify::compare_pair {old_path new_path {old_digest required}} {
    variable compare_limits
    set old [::yowl::tables::read $old_path $old_digest]
    set new [::yowl::tables::read $new_path]
    set cell [dict get $old cell]
    if {[dict get $new cell] ne $cell} {
        ::yowl::util::fail "$old_path holds $cell and $new_path holds [dict get $new cell]"
    }
    set old_groups [compare_groups $old $old_path]
    set new_groups [compare_groups $new $new_path]
    if {![dict size $old_groups] && ![dict size $new_groups]} {
        ::yowl::util::fail "$cell: neither $old_path nor $new_path holds a constraint group"
    }

    # both files hold the same groups and kinds
    foreach {groups path other_groups other_path} [list $old_groups $old_path $new_groups $new_path \
            $new_groups $new_path $old_groups $old_path] {
        dict for {key group} $groups {
            lassign $key arc when
            if {![dict exists $other_groups $key]} {
                ::yowl::util::fail "$cell: arc $arc when $when is in $path and not in $other_path"
            }
            foreach kind [dict keys [dict get $group tables]] {
                if {![dict exists $other_groups $key tables $kind]} {
                    ::yowl::util::fail "$cell: arc $arc when $when has $kind in $path and not in $other_path"
                }
            }
        }
    }

    set lines {}
    set misses 0
    dict for {key old_group} $old_groups {
        lassign $key arc when
        set new_group [dict get $new_groups $key]
        foreach attribute {pin related_pin timing_type} {
            if {[dict get $old_group $attribute] ne [dict get $new_group $attribute]} {
                ::yowl::util::fail "$cell: arc $arc when $when has $attribute [dict get $old_group $attribute]" \
                    "in $old_path and [dict get $new_group $attribute] in $new_path"
            }
        }
        set axes [lmap group [list $old_group $new_group] {
            expr {[dict exists $group index_2] && [llength [dict get $group index_2]] ? 2 : 1}
        }]
        if {[lindex $axes 0] != [lindex $axes 1]} {
            ::yowl::util::fail "$cell: arc $arc when $when has [lindex $axes 0] index axes in $old_path" \
                "and [lindex $axes 1] in $new_path"
        }

        foreach kind {rise_constraint fall_constraint} {
            if {![dict exists $old_group tables $kind]} {
                continue
            }
            lassign [compare_points [compare_table $old_group $kind] [compare_table $new_group $kind] \
                [lindex $axes 0]] shared other outside
            lassign [compare_worst $shared [dict get $compare_limits shared] shared] shared_text shared_pass
            lassign [compare_worst $other [dict get $compare_limits other] elsewhere] other_text other_pass
            set pass [expr {$shared_pass && $other_pass && !$outside}]
            set text "$cell $arc when $when $kind: $shared_text, $other_text"
            if {$outside} {
                append text ", $outside index points outside the other grid"
            }
            lappend lines "$text [expr {$pass ? "PASS" : "MISS"}]"
            if {!$pass} {
                incr misses
            }
        }
    }
    return [list $lines $misses]
}

# OLD NEW, then more pairs; every pair goes into one report
proc ::yowl::verify::compare {args} {
    variable compare_limits
    set usage "usage: yowl verify compare ?--undigested? OLD NEW ?OLD NEW...?"
    set old_digest required
    if {[lindex $args 0] eq "--undigested"} {
        set old_digest optional
        set args [lrange $args 1 end]
    }
    foreach path $args {
        if {[string match -* $path]} {
            ::yowl::util::fail "unknown option $path ($usage)"
        }
    }
    if {[llength $args] < 2 || [llength $args] % 2} {
        ::yowl::util::fail $usage
    }
    set lines {}
    set misses 0
    set count 0
    foreach {old_path new_path} $args {
        lassign [compare_pair $old_path $new_path $old_digest] pair_lines pair_misses
        lappend lines "$old_path against $new_path" {*}$pair_lines
        incr misses $pair_misses
        incr count [llength $pair_lines]
    }

    set verdict [expr {$misses ? "FAIL: $misses of $count tables miss" : "PASS, $count tables"}]
    set text [format "constraint tables, new minus old, each looked up bilinearly at the other's index points (%g ps at shared points, %g ps elsewhere)\n" \
        [dict get $compare_limits shared] [dict get $compare_limits other]]
    if {$old_digest eq "optional"} {
        append text "old files without a sha256 line are read as they are (--undigested)\n"
    }
    append text [join $lines \n] "\nverdict $verdict\n"
    ::yowl::util::write_file [::yowl::util::build_dir reports compare.txt] $text
    puts -nonewline $text
    if {$misses} {
        ::yowl::util::fail "constraint tables of the two builds differ beyond the limits"
    }
}
