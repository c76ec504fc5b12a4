# Prints the ecsm_waveform entries of the writer's case tables: at every point a straight ramp
# through the delay at 0.5 whose 0.2 to 0.8 span is the transition. Usage: tclsh ramps.tcl CASE.tcl
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require yowl

set tables [::yowl::tables::read [lindex $argv 0]]
set voltages [dict get $tables normalized_voltage]
dict for {arc groups} [dict get $tables timing] {
    foreach group $groups {
        if {![::yowl::liberty::delay_group $group]} {
            continue
        }
        puts "$arc when [dict get $group when]"
        foreach edge {rise fall} {
            if {![dict exists $group tables ${edge}_transition]} {
                continue
            }
            set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
            set rows {}
            foreach delay_row [dict get $group tables cell_$edge] transition_row [dict get $group tables ${edge}_transition] {
                set row {}
                foreach delay $delay_row transition $transition_row {
                    lappend row [lmap voltage $voltages {
                        format %.6g [expr {$delay + $sign * ($voltage - 0.5) * $transition / 0.6}]
                    }]
                }
                lappend rows $row
            }
            puts "    ${edge}_transition {"
            foreach row $rows {
                puts "        [list $row]"
            }
            puts "    }"
        }
    }
}
