#!/usr/bin/env tclsh
# figures of the pattern bench from the pattern_*.dat files of one run

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval pattern {
    variable levels {}
    for {set ohm 5000} {$ohm <= 20000} {incr ohm 1000} {
        lappend levels $ohm
    }

    # the level of each row, as benches/pattern.sp stores it, and the read of the recovery runs
    variable stored {5000 20000 6000 19000 12000 13000 7000 18000}
    variable recovery_row 7
    variable recovery_level 20000

    variable delay_tolerance 0.02
    variable current_tolerance 0.1

    # the files carry ten digits, so a figure within a millionth of its limit is taken as on it
    variable rounding 1e-6

    variable level_columns {res-sweep row i_bitline}
    variable read_columns {time supply_v enable strobe i_bitline}
    variable recovery_columns {time gap supply_v enable strobe i_bitline}
}

# level currents of each row, a dict of row to 16 currents from 5 to 20 kOhm
proc pattern::level_currents {path} {
    variable levels
    variable stored
    variable level_columns
    set table [wrdata::rows $path $level_columns $levels [llength $stored]]
    dict for {row entries} $table {
        set currents {}
        foreach entry $entries {
            lappend currents [lindex $entry 1]
        }
        dict set table $row $currents
    }
    return $table
}

# the transients of a file, each a list of points {time supply enable strobe current}, with the
# gap of the recovery runs in front when the file has that column
proc pattern::transients {path columns} {
    set result {}
    foreach block [wrdata::read $path $columns] {
        if {[llength $block] < 2} {
            error "a transient of $path holds [llength $block] points"
        }
        set gap ""
        set points {}
        set last ""
        foreach entry $block {
            set where [lindex $entry 0]
            if {[llength $columns] == 6} {
                lassign $entry where time value supply enable strobe current
                if {$gap eq ""} {
                    set gap [format %g $value]
                } elseif {$value != $gap} {
                    error "$where gives a gap of [format %g $value] ns inside the run of $gap ns"
                }
            } else {
                lassign $entry where time supply enable strobe current
            }
            if {$last ne "" && $time <= $last} {
                error "$where goes back in time to $time s"
            }
            set last $time
            lappend points [list $time $supply $enable $strobe $current]
        }
        if {[llength $columns] == 6} {
            lappend result [list $gap $points]
        } else {
            lappend result $points
        }
    }
    return $result
}

# each assertion of rep_readb: when it starts and ends, and when the strobe first rises in it
# with the bitline current there; strobe and current are empty for a read without a strobe
proc pattern::reads {points} {
    set reads {}
    set read ""
    set previous ""
    foreach point $points {
        lassign $point time supply enable strobe current
        if {$previous ne ""} {
            lassign $previous time0 supply0 enable0 strobe0 current0
            set before [expr {$enable0 - $supply0 / 2.0}]
            set after [expr {$enable - $supply / 2.0}]
            if {$read eq "" && $before >= 0 && $after < 0} {
                set start [expr {$time0 + ($time - $time0) * $before / ($before - $after)}]
                set read [dict create start $start end "" strobe "" current ""]
            } elseif {$read ne "" && $before < 0 && $after >= 0} {
                dict set read end [expr {$time0 + ($time - $time0) * $before / ($before - $after)}]
                lappend reads $read
                set read ""
            } elseif {$read ne "" && [dict get $read strobe] eq ""} {
                set low [expr {$strobe0 - $supply0 / 2.0}]
                set high [expr {$strobe - $supply / 2.0}]
                if {$low < 0 && $high >= 0} {
                    set fraction [expr {$low / ($low - $high)}]
                    dict set read strobe [expr {$time0 + ($time - $time0) * $fraction}]
                    dict set read current [expr {$current0 + ($current - $current0) * $fraction}]
                }
            }
        }
        set previous $point
    }
    if {$read ne ""} {
        error "the transient ends inside a read"
    }
    return $reads
}

# highest strobe voltage before the first assertion
proc pattern::idle_strobe {points reads} {
    if {$reads eq ""} {
        error "the pattern holds no read"
    }
    set first [dict get [lindex $reads 0] start]
    set highest ""
    foreach point $points {
        lassign $point time supply enable strobe
        if {$time >= $first} {
            break
        }
        if {$highest eq "" || $strobe > $highest} {
            set highest $strobe
        }
    }
    return $highest
}

# error of a current in steps of its own level's ladder, positive towards the larger current;
# the step on the side of the error is taken, and an end level uses its one step on both sides
proc pattern::error_steps {ladder index current} {
    set own [lindex $ladder $index]
    set larger {}
    set smaller {}
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $ladder]} {
            continue
        }
        set other [lindex $ladder $neighbour]
        if {$other > $own} {
            lappend larger [expr {$other - $own}]
        } elseif {$other < $own} {
            lappend smaller [expr {$own - $other}]
        } else {
            error "level [expr {$index + 1}] has the current of its neighbour"
        }
    }
    if {[llength $larger] + [llength $smaller] == 2 && ([llength $larger] != 1 || [llength $smaller] != 1)} {
        error "level [expr {$index + 1}] is not between its neighbours"
    }
    set steps [concat $larger $smaller]
    if {$current >= $own} {
        set step [expr {$larger ne "" ? [lindex $larger 0] : [lindex $steps 0]}]
    } else {
        set step [expr {$smaller ne "" ? [lindex $smaller 0] : [lindex $steps 0]}]
    }
    return [expr {($current - $own) / $step}]
}

# decode_errors and the worst error of the pattern's reads
proc pattern::decode {table reads} {
    variable levels
    variable stored
    variable rounding
    if {[llength $reads] != [llength $stored]} {
        error "the pattern holds [llength $reads] reads, not [llength $stored]"
    }
    set errors 0
    set worst ""
    set lines {}
    foreach read $reads level $stored row [lsort -integer [dict keys $table]] {
        set index [lsearch -exact $levels $level]
        set ladder [dict get $table $row]
        set kohm [expr {$level / 1000}]
        if {[dict get $read strobe] eq ""} {
            incr errors
            lappend lines "read of row $row at $kohm kOhm: no strobe while asserted"
            continue
        }
        set current [dict get $read current]
        set offset [error_steps $ladder $index $current]
        if {abs($offset) > 0.5 * (1 + $rounding)} {
            incr errors
        }
        if {$worst eq "" || abs($offset) > abs($worst)} {
            set worst $offset
            set worst_row $row
        }
        set nearby {}
        foreach neighbour [list [expr {$index - 1}] $index [expr {$index + 1}]] {
            if {$neighbour >= 0 && $neighbour < [llength $levels]} {
                lappend nearby [format "%d kOhm %.6g uA" [expr {[lindex $levels $neighbour] / 1000}] \
                    [expr {[lindex $ladder $neighbour] * 1e6}]]
            }
        }
        lappend lines [format "read of row %d at %d kOhm: %.6g uA at the strobe, %.2f ns after assertion,\
            %+.3f steps (levels %s)" $row $kohm [expr {$current * 1e6}] \
            [expr {([dict get $read strobe] - [dict get $read start]) * 1e9}] $offset [join $nearby ", "]]
    }
    set result [dict create errors $errors lines $lines]
    if {$worst ne ""} {
        dict set result worst $worst
        dict set result worst_row $worst_row
    }
    return $result
}

# recovery_ns: the least gap from which every longer gap of the list reads as a read from rest
proc pattern::recovery {table runs} {
    variable recovery_row
    variable recovery_level
    variable levels
    variable delay_tolerance
    variable current_tolerance
    variable rounding
    if {[llength $runs] < 2} {
        error "the recovery holds [llength $runs] transients, not the read from rest and at least one gap"
    }
    lassign [lindex $runs 0] gap points
    if {$gap != 0} {
        error "the recovery does not start with the read from rest (gap 0), but with a gap of $gap ns"
    }
    set reads [reads $points]
    if {[llength $reads] != 1} {
        error "the read from rest holds [llength $reads] reads, not 1"
    }
    set rest [lindex $reads 0]
    if {[dict get $rest strobe] eq ""} {
        error "the read from rest gave no strobe"
    }
    set rest_delay [expr {[dict get $rest strobe] - [dict get $rest start]}]
    set rest_current [dict get $rest current]
    set index [lsearch -exact $levels $recovery_level]
    set ladder [dict get $table $recovery_row]
    set step [expr {abs([lindex $ladder $index] - [lindex $ladder $index-1])}]

    set results {}
    foreach run [lrange $runs 1 end] {
        lassign $run gap points
        if {$gap <= 0 || $gap in [dict keys $results]} {
            error "the recovery holds a gap of $gap ns, not a new positive one"
        }
        set reads [reads $points]
        if {[llength $reads] != 2} {
            error "the run with a gap of $gap ns holds [llength $reads] reads, not 2"
        }
        lassign $reads before after
        set measured [expr {([dict get $after start] - [dict get $before end]) * 1e9}]
        if {abs($measured - $gap) > max(0.01, 0.01 * $gap)} {
            error "the run with a gap of $gap ns is deasserted for [format %.3f $measured] ns"
        }
        if {[dict get $after strobe] eq ""} {
            dict set results $gap [list 0 "no strobe"]
            continue
        }
        set delay [expr {[dict get $after strobe] - [dict get $after start]}]
        set delay_change [expr {$delay / $rest_delay - 1}]
        set current_change [expr {([dict get $after current] - $rest_current) / $step}]
        set held [expr {abs($delay_change) <= $delay_tolerance * (1 + $rounding)
            && abs($current_change) <= $current_tolerance * (1 + $rounding)}]
        dict set results $gap [list $held [format "strobe delay %+.2f %%, current %+.3f steps" \
            [expr {100 * $delay_change}] $current_change]]
    }

    set recovered ""
    foreach gap [lsort -real -decreasing [dict keys $results]] {
        if {![lindex [dict get $results $gap] 0]} {
            break
        }
        set recovered $gap
    }
    return [dict create recovered $recovered runs $results rest_delay $rest_delay rest_current $rest_current]
}

# least deasserted time between the pattern's reads, ns
proc pattern::least_gap {reads} {
    set least ""
    foreach before [lrange $reads 0 end-1] after [lrange $reads 1 end] {
        set gap [expr {([dict get $after start] - [dict get $before end]) * 1e9}]
        if {$least eq "" || $gap < $least} {
            set least $gap
        }
    }
    return $least
}

proc pattern::figures {folder} {
    set table [level_currents [file join $folder pattern_levels.dat]]
    set transients [transients [file join $folder pattern_reads.dat] $pattern::read_columns]
    if {[llength $transients] != 1} {
        error "[file join $folder pattern_reads.dat] holds [llength $transients] transients, not 1"
    }
    set points [lindex $transients 0]
    set reads [reads $points]
    set decoded [decode $table $reads]
    set recovery [recovery $table [transients [file join $folder pattern_recovery.dat] $pattern::recovery_columns]]
    return [dict merge $decoded [dict create idle [idle_strobe $points $reads] recovery $recovery gap [least_gap $reads]]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/pattern.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {pattern::figures [lindex $argv 0]} result]} {
        puts stderr "pattern: $result"
        exit 1
    }
    foreach line [dict get $result lines] {
        puts $line
    }
    set recovery [dict get $result recovery]
    puts [format "read from rest of row %d at %d kOhm: strobe %.3f ns after assertion, %.6g uA" \
        $pattern::recovery_row [expr {$pattern::recovery_level / 1000}] \
        [expr {[dict get $recovery rest_delay] * 1e9}] [expr {[dict get $recovery rest_current] * 1e6}]]
    dict for {gap run} [dict get $recovery runs] {
        lassign $run held text
        puts "after a gap of $gap ns: $text, [expr {$held ? {recovered} : {not recovered}}]"
    }
    puts [format "decode_errors = %d" [dict get $result errors]]
    if {[dict exists $result worst]} {
        puts "worst error in row [dict get $result worst_row]"
        puts [format "worst_error_steps = %.4f" [expr {abs([dict get $result worst])}]]
    }
    puts [format "strobe_idle_v = %.6g" [dict get $result idle]]
    if {[dict get $recovery recovered] eq ""} {
        puts "no gap of the list recovers"
    } else {
        puts [format "recovery_ns = %g" [dict get $recovery recovered]]
    }
    puts [format "pattern_gap_ns = %.3f" [dict get $result gap]]
}
