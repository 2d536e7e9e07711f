namespace eval pausense {
    # progress lines of a log at most this often, ms
    variable interval 5000
    variable terminal [expr {![catch {fconfigure stderr -mode}]}]
    variable line ""
    variable shown ""
    variable last 0
    variable pending ""
}

# generated files go to a temporary name first, and their first line names the command
proc pausense::write_file {path first_line text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set channel [open $temporary w]
    puts $channel $first_line
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# a path inside the project, relative to its root, for messages and first lines
proc pausense::relative {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# progress: rewritten in place on a terminal, else whole lines at most every interval,
# with a timer that prints a line left waiting while the event loop runs
proc pausense::progress {text {final 0}} {
    variable terminal
    variable interval
    variable line
    variable last
    variable pending
    set line $text
    set wait [expr {$terminal ? 200 : $interval}]
    set now [clock milliseconds]
    if {$final || $now - $last >= $wait} {
        show
    } elseif {$pending eq ""} {
        set pending [after [expr {$wait - ($now - $last)}] pausense::show]
    }
}

proc pausense::show {} {
    variable terminal
    variable line
    variable shown
    variable last
    variable pending
    after cancel $pending
    set pending ""
    if {$line ne "" && $line ne $shown} {
        if {$terminal} {
            puts -nonewline stderr "\r$line"
            flush stderr
        } else {
            puts stderr $line
        }
        set shown $line
    }
    set last [clock milliseconds]
}

# the end of one count: its last figures are printed, and a terminal line is closed
proc pausense::progress_end {} {
    variable terminal
    variable line
    variable shown
    if {$line eq ""} {
        return
    }
    show
    if {$terminal} {
        puts stderr ""
    }
    set line ""
    set shown ""
}
