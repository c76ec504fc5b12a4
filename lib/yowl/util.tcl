namespace eval ::yowl::util {}

# errors carry the YOWL code so callers can tell ours from Tcl's
proc ::yowl::util::fail {args} {
    return -level 1 -code error -errorcode {YOWL} [join $args]
}

# MODE r reads text, rb the bytes exactly as they lie on disk
proc ::yowl::util::read_file {path {mode r}} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path $mode]
    set text [read $channel]
    close $channel
    return $text
}

# a data file: a Tcl dict, with whole-line comments
proc ::yowl::util::read_dict {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    set body [join $lines \n]
    if {[catch {dict size $body}]} {
        fail "$path is not a Tcl dict"
    }
    return $body
}

# through a temporary file, so a reader never sees a part; MODE wb writes bytes unchanged
proc ::yowl::util::write_file {path text {mode w}} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary $mode]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc ::yowl::util::build_dir {args} {
    return [file join $::yowl::build {*}$args]
}

# NaN and Inf pass string is double, so they are refused here
proc ::yowl::util::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < Inf}]
}
