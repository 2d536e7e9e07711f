namespace eval pausense {}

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
