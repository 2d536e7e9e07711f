# the kit's KLayout LVS deck on every cell, two runs at a time

namespace eval lvs_klayout {
    variable limit 2
    variable seconds 900
    variable running 0
    variable results {}

    # a cell that the deck cannot compare stays listed here with its reason, and is
    # reported as skipped, never as a match
    variable skipped {
        body_tap {holds no device: the deck extracts no circuit from it, and the strict port
            comparison then finds no top cell with ports vdd_read and body}
    }
}

# the verdict of one run's log: match, or an error saying why not
proc lvs_klayout::judge {path} {
    if {![file exists $path]} {
        error "no log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "empty log"
    }
    if {[regexp {ERROR : Netlists don't match} $text]} {
        error "netlists don't match"
    }
    if {![regexp -line {INFO : Congratulations! Netlists match\.$} $text]} {
        error "no verdict in the log"
    }

    # the deck writes its run time last, so a log without it was cut short
    set after [string range $text [string first "Congratulations!" $text] end]
    if {![regexp -line {LVS Total Run time [0-9.]+ seconds$} $after]} {
        error "log ends before the deck's run time"
    }
    return match
}

# cells of the [library] table of a signoff configuration
proc lvs_klayout::configured {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "no cells list under \[library\] in $path"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} [string map {\" " "} $list]]
    if {$cells eq ""} {
        error "empty cells list in $path"
    }

    # a [[cell]] table with layout = "" names a cell that is not drawn on its own
    foreach block [lrange [split [string map [list {[[cell]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list {[[} \x02] $block] \x02] 0]
        if {[regexp -line {^\s*name\s*=\s*"(\w+)"\s*$} $block -> name]
                && [regexp -line {^\s*layout\s*=\s*""\s*$} $block]} {
            set cells [lsearch -all -inline -not -exact $cells $name]
        }
    }
    return $cells
}

# device count and placed cells of the top subcircuit of a CDL file
proc lvs_klayout::contents {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices 0
    set placed 0
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            incr placed
        } elseif {$inside && [regexp {^[mrcdql]} $first]} {
            incr devices
        }
    }
    return [list $devices $placed]
}

# flat for a leaf cell; a cell that places own cells needs the deck's deep mode, since
# the flat one turns the labels of its subcells into extra top-level ports
proc lvs_klayout::mode {placed} {
    return [expr {$placed > 0 ? "deep" : "flat"}]
}

proc lvs_klayout::start {cell mode} {
    variable running
    variable seconds
    global env
    set folder [file join build lvs_klayout $cell]
    set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    set command [list timeout $seconds $env(PYTHON_EXE) $deck \
        --layout=[file join build gds $cell.gds] --netlist=[file join cells $cell.cdl] \
        --topcell=$cell --run_dir=$folder --run_mode=$mode]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [open [file join $folder run_lvs.out] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list lvs_klayout::finish $channel $output $folder $cell $mode \
        [clock milliseconds]]
    incr running
}

proc lvs_klayout::finish {channel output folder cell mode started} {
    variable running
    variable results
    variable seconds
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    close $output
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set elapsed [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]

    set log [file join $folder $cell.log]
    if {$status == 124} {
        set verdict "timed out after $seconds s"
    } elseif {$status != 0} {
        set verdict "deck ended with status $status, see [file join $folder run_lvs.out]"
    } elseif {[catch {judge $log} verdict]} {
        set verdict "$verdict, see $log"
    }
    dict set results $cell [list $verdict $mode $elapsed]
    incr running -1
}

# runs the deck on the cells from the project's root, prints a line for each and
# returns the count of failures
proc lvs_klayout::run {root cells} {
    variable limit
    variable running
    variable results
    variable skipped
    global env

    cd $root
    set results {}
    set queue {}
    foreach cell $cells {
        set gds [file join build gds $cell.gds]
        set cdl [file join cells $cell.cdl]
        foreach name {PDK_ROOT PYTHON_EXE} {
            if {![info exists env($name)]} {
                dict set results $cell [list "$name is not set" - 0]
            }
        }
        if {[dict exists $results $cell]} {
            continue
        }
        if {![file exists $gds]} {
            dict set results $cell [list "no layout $gds" - 0]
            continue
        }
        if {![file exists $cdl]} {
            dict set results $cell [list "no CDL $cdl" - 0]
            continue
        }
        lassign [contents $cdl $cell] devices placed
        if {$devices == 0 && $placed == 0 && [dict exists $skipped $cell]} {
            set reason [regsub -all {\s+} [dict get $skipped $cell] " "]
            dict set results $cell [list "skipped, $reason" - 0]
            continue
        }
        set folder [file join build lvs_klayout $cell]
        file delete -force $folder
        file mkdir $folder
        lappend queue $cell [mode $placed]
    }

    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue cell mode]
            start $cell $mode
        }
        vwait lvs_klayout::running
    }

    set counts [dict create match 0 skipped 0 failed 0]
    foreach cell $cells {
        lassign [dict get $results $cell] verdict mode elapsed
        if {$verdict eq "match"} {
            puts "$cell: match, $mode mode, $elapsed s"
            dict incr counts match
        } elseif {[string match skipped,* $verdict]} {
            puts "$cell: $verdict"
            dict incr counts skipped
        } elseif {$mode eq "-"} {
            puts "$cell: FAILED, $verdict"
            dict incr counts failed
        } else {
            puts "$cell: FAILED, $verdict ($mode mode, $elapsed s)"
            dict incr counts failed
        }
    }
    puts "lvs-klayout: [dict get $counts match] match, [dict get $counts skipped] skipped,\
        [dict get $counts failed] failed"
    return [dict get $counts failed]
}
