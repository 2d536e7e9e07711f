package require tcltest
namespace import ::tcltest::*

# the EXTBlock step of the layout build also clears the dates of every GDS it is given
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set cases [file join $root tests cases extblock]
set scratch [makeDirectory extblock_cases]
testConstraint python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""}]

proc extblock {path} {
    global root env
    set status [catch {exec $env(PYTHON_EXE) [file join $root layout extblock.py] $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# dates of the BGNLIB and BGNSTR records as hexadecimal, and the data with them zeroed
proc dates {data} {
    set position 0
    set result {}
    set zeroed $data
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucu length record
        if {$record in {1 5}} {
            binary scan $data @[expr {$position + 4}]H48 hex
            lappend result $hex
            set zeroed [string replace $zeroed [expr {$position + 4}] [expr {$position + 27}] [binary format x24]]
        }
        if {$length < 4 || $record == 4} break
        incr position $length
    }
    list $result $zeroed
}

test extblock-1.1 {every date of a GDS written by Magic is cleared, and nothing else changes} -constraints python -body {
    set path [file join $scratch dated.gds]
    file copy -force [file join $cases dated.gds] $path
    lassign [dates [bytes $path]] before zeroed
    lassign [extblock $path] status output
    lassign [dates [bytes $path]] after
    list $status [llength $before] [expr {[lsearch -exact $before [string repeat 0 48]] < 0}] \
        [lsort -unique $after] [expr {[bytes $path] eq $zeroed}]
} -result [list 0 2 1 [string repeat 0 48] 1]

test extblock-1.2 {a GDS cut short fails} -constraints python -body {
    set path [file join $scratch short.gds]
    set data [bytes [file join $cases dated.gds]]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 49]
    close $channel
    lindex [extblock $path] 0
} -result 1

test extblock-1.3 {a missing GDS fails} -constraints python -body {
    lindex [extblock [file join $scratch no_such.gds]] 0
} -result 1

cleanupTests
