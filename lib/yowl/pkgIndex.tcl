package ifneeded yowl 0.1 [list source [file join $dir yowl.tcl]]
