# YOWL package: loads every stage
package require Tcl 8.6
package require sha256

namespace eval ::yowl {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build]
}

# util first, because other namespaces put it on their path
set folder [file dirname [file normalize [info script]]]
source [file join $folder util.tcl]
foreach path [lsort [glob -directory $folder *.tcl]] {
    if {[file tail $path] ni {util.tcl yowl.tcl pkgIndex.tcl}} {
        source $path
    }
}
unset -nocomplain path folder

package provide yowl 0.1
