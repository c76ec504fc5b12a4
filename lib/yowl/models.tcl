# Model files reached from one section of the kit model library, and their digest
namespace eval ::yowl::models {}

# ngspice resolves a relative name against the directory of the file that
# holds the statement.
proc ::yowl::models::resolve {from name} {
    if {[file pathtype $name] ne "absolute"} {
        set name [file join [file dirname $from] $name]
    }
    return [file normalize $name]
}

proc ::yowl::models::model_lines {path from} {
    if {![file isfile $path] || ![file readable $path]} {
        ::yowl::util::fail "$from: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Parses one line for .include, .lib and .endl. Returns {} for any other line.
proc ::yowl::models::model_statement {file number line} {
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
proc ::yowl::models::walk_models {file lines offset filesVar seenVar} {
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

proc ::yowl::models::include_models {path from filesVar seenVar} {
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

proc ::yowl::models::lib_models {path section from filesVar seenVar} {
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

proc ::yowl::models::files {path section} {
    set files {}
    set seen {}
    lib_models [file normalize $path] $section "model_files" files seen
    return $files
}

proc ::yowl::models::relative_path {base path} {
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

# sha256 of every reached file, keyed by its path relative to the directory
# of the top file, in the order the files are reached
proc ::yowl::models::digest {path section} {
    set base [file dirname [file normalize $path]]
    set digest {}
    foreach file [files $path $section] {
        dict set digest [relative_path $base $file] [::sha2::sha256 -hex -filename $file]
    }
    return $digest
}
