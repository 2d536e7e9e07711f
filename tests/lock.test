package require tcltest
namespace import ::tcltest::*

# one writing run of pausense at a time in a tree; the holder is a second tclsh that takes
# the lock of the project and waits, and the runs under test get a specification that they
# refuse, so that none of them starts a sweep if the lock lets it through
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
source [file join $root lib pausense common.tcl]
set scratch [makeDirectory lock_cases]
set lock [file join $root build pausense lock]
set refused [file join $root tests cases spec levels_kohm.tcl]

# a process of its own that holds the lock until its input closes
proc holder {} {
    global root scratch
    set script [file join $scratch pausense_holder.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $root lib pausense common.tcl]]
    puts $channel [list pausense::lock $root size]
    puts $channel {puts locked; flush stdout; gets stdin}
    close $channel
    set pipe [open "|[list [info nameofexecutable] $script]" r+]
    if {[gets $pipe] ne "locked"} {
        error "the holder took no lock"
    }
    return $pipe
}

proc size {arguments} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root bin pausense] size {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test lock-1.1 {a second run stops at once and names the running one} -body {
    set pipe [holder]
    set start [clock milliseconds]
    lassign [size [list $refused]] status output
    set held [pid $pipe]
    close $pipe
    list $status [string match "*another run, pausense size (pid $held, started *), holds the lock build/pausense/lock*" $output] \
        [string match "*spec entry*" $output] [expr {[clock milliseconds] - $start < 10000}]
} -result {1 1 0 1}

test lock-1.2 {the lock of a run that was killed is taken over} -body {
    set pipe [holder]
    exec kill -KILL [pid $pipe]
    catch {close $pipe}
    set left [file exists $lock]
    lassign [size [list $refused]] status output
    list $left $status [string match "*spec entry levels holds 5 ohm*" $output] [file exists $lock]
} -result {1 1 1 0}

test lock-1.3 {a run that ends releases the lock} -body {
    lassign [size [list $refused]] status output
    list $status [file exists $lock]
} -result {1 0}

test lock-1.4 {a lock of a process that is not pausense is stale} -body {
    file mkdir [file dirname $lock]
    set channel [open $lock w]
    puts $channel "1 size 2026-12-25 00:00:00"
    close $channel
    lassign [size [list $refused]] status output
    list $status [string match "*spec entry levels*" $output] [file exists $lock]
} -result {1 1 0}

test lock-1.5 {a garbled lock is taken over} -body {
    file mkdir [file dirname $lock]
    set channel [open $lock w]
    puts $channel "not a lock"
    close $channel
    lassign [size [list $refused]] status output
    list $status [string match "*spec entry levels*" $output] [file exists $lock]
} -result {1 1 0}

# targets that cannot be written, named before any run
test lock-2.1 {a target that is a folder, a folder that is a file and a missing parent} -body {
    set tree [makeDirectory targets $scratch]
    file mkdir [file join $tree design sizing.tcl] [file join $tree doc]
    close [open [file join $tree cells] w]
    pausense::unwritable $tree {design/sizing.tcl doc/sizing.md cells/ cells/x/y.spice build/}
} -result {{cannot write design/sizing.tcl, which is a folder} {cannot write into cells, which is not a folder} {cannot create cells/x/y.spice under cells}}

test lock-2.2 {a tree where every target can be written} -body {
    set tree [makeDirectory writable $scratch]
    file mkdir [file join $tree design] [file join $tree cells]
    pausense::unwritable $tree {design/sizing.tcl doc/sizing.md cells/ build/}
} -result {}

cleanupTests
