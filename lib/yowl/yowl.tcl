# YOWL package: loads every stage
package require Tcl 8.6
package require sha256

namespace eval ::yowl {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build]
}

set folder [file dirname [file normalize [info script]]]
foreach stage {util kit cells deck spice table measure liberty verify} {
    set path [file join $folder $stage.tcl]
    if {[file exists $path]} {
        source $path
    }
}
foreach path [lsort [glob -nocomplain -directory $folder verify_*.tcl]] {
    source $path
}
unset -nocomplain stage path folder

package provide yowl 0.1
