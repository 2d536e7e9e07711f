# records of the attempts on unmet stretch rows, as signoff/pending names them

namespace eval records {
    variable prefix pausense:stretch:
    variable least 3
}

# rows of a pending list whose key starts with the prefix, as a dict of row name to reason
proc records::stretch_rows {path} {
    variable prefix
    if {![file readable $path]} {
        error "cannot read the pending list $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path: a row without a reason: $line"
        }
        if {[string match $prefix* $key]} {
            set name [string range $key [string length $prefix] end]
            if {$name eq "" || [dict exists $rows $name]} {
                error "$path: the row $key is empty or repeated"
            }
            dict set rows $name $reason
        }
    }
    return $rows
}

# the records that a reason names for one row, in the order named, each once
proc records::named {name reason} {
    set paths {}
    foreach path [regexp -all -inline "doc/attempts/[string map {. \\.} $name]/attempt-\[0-9\]+\\.md" $reason] {
        if {$path ni $paths} {
            lappend paths $path
        }
    }
    return $paths
}

# a row holds when it names at least three records that exist, can be read and differ in
# content; returns "" or what is wrong
proc records::judge {root name reason} {
    variable least
    set paths [named $name $reason]
    if {[llength $paths] < $least} {
        return "names [pausense::count [llength $paths] record], not $least"
    }
    set contents {}
    foreach path $paths {
        set full [file join $root $path]
        if {![file isfile $full] || ![file readable $full]} {
            return "names $path, which does not exist"
        }
        set channel [open $full]
        set text [read $channel]
        close $channel
        if {[string trim $text] eq ""} {
            return "names $path, which is empty"
        }
        foreach {other seen} $contents {
            if {$text eq $seen} {
                return "names $path and $other, which are the same"
            }
        }
        lappend contents $path $text
    }
    return ""
}

# every stretch row of the pending list of root, as a dict of row name to "" or what is wrong
proc records::check {root {pending ""}} {
    if {$pending eq ""} {
        set pending [file join $root signoff pending]
    }
    set result [dict create]
    dict for {name reason} [stretch_rows $pending] {
        dict set result $name [judge $root $name $reason]
    }
    return $result
}
