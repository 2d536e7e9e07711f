#!/usr/bin/env tclsh
# figures of the adapt bench from the adapt.dat of one run

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval adapt {
    variable rows 8
    variable levels {}
    for {set ohm 5000} {$ohm <= 20000} {incr ohm 1000} {
        lappend levels $ohm
    }
    variable columns {res-sweep row search v_read v_body v_supply i_supply i_bitline}

    # the specification's read power budget at 5 kOhm
    variable budget_uw 40

    # the files carry ten digits, so a figure within a millionth of its limit is taken as on it
    variable rounding 1e-6

    # settings closer than this, in V, are one setting
    variable same 1e-6

    # the v_read search steps by 10 mV and must end within one step under the supply
    variable span_step 0.01
}

# the points of a file, a dict of search to a list of {setting v_read v_body rows}, where rows is
# a dict of row to {supply currents} and currents a list of {i_supply i_bitline} in level order
proc adapt::points {path} {
    variable rows
    variable levels
    variable columns
    variable same
    set table [dict create 0 {} 1 {}]
    set count [llength $levels]
    foreach block [wrdata::read $path $columns] {
        if {[llength $block] % $count != 0} {
            error "a sweep of $path holds [llength $block] lines, not a whole number of sweeps of $count levels"
        }

        # a nested sweep is one block, a sweep of the levels for each setting
        for {set start 0} {$start < [llength $block]} {incr start $count} {
            set sweep [lrange $block $start [expr {$start + $count - 1}]]
            lassign [lindex $sweep 0] where ohm row search vread vbody supply
            if {$search != 0 && $search != 1} {
                error "$where names search $search, not 0 or 1"
            }
            if {$row != round($row) || $row < 0 || $row >= $rows} {
                error "$where names row $row, not a row of 0 to [expr {$rows - 1}]"
            }
            if {$supply <= 0} {
                error "$where gives a supply of $supply V"
            }
            set search [expr {int($search)}]
            set row [expr {int(round($row))}]
            set currents {}
            foreach entry $sweep expected $levels {
                lassign $entry at level index kind read body voltage current bitline
                if {abs($level - $expected) > 1e-6 * $expected} {
                    error "$at holds level $level ohm where $expected ohm belongs"
                }
                if {$index != $row || $kind != $search || $read != $vread || $body != $vbody || $voltage != $supply} {
                    error "$at changes its row, search or bias inside the sweep that starts at $where"
                }
                lappend currents [list $current $bitline]
            }

            set setting [expr {$search == 0 ? $vread : $vbody}]
            set points [dict get $table $search]
            set found -1
            for {set k 0} {$k < [llength $points]} {incr k} {
                if {abs([lindex $points $k 0] - $setting) < $same} {
                    set found $k
                    break
                }
            }
            if {$found < 0} {
                lappend points [list $setting $vread $vbody {}]
                set found [expr {[llength $points] - 1}]
            }
            lassign [lindex $points $found] known knownread knownbody table_rows
            if {abs($knownread - $vread) >= $same || abs($knownbody - $vbody) >= $same} {
                error "$where reads row $row at v_read $vread V and body $vbody V, where the other rows of the setting have $knownread V and $knownbody V"
            }
            if {[dict exists $table_rows $row]} {
                error "$where repeats row $row at the setting $setting V of search $search"
            }
            dict set table_rows $row [list $supply $currents]
            lset points $found 3 $table_rows
            dict set table $search $points
        }
    }

    dict for {search points} $table {
        if {[llength $points] < 2} {
            error "$path holds [llength $points] points of search $search, not at least 2"
        }
        foreach point $points {
            lassign $point setting vread vbody table_rows
            set missing {}
            for {set row 0} {$row < $rows} {incr row} {
                if {![dict exists $table_rows $row]} {
                    lappend missing $row
                }
            }
            if {$missing ne ""} {
                error [format "search %d of %s lacks row %s at the setting %.4f V" \
                    $search $path [join $missing ", "] $setting]
            }
        }
        dict set table $search [lsort -real -index 0 $points]
    }
    return $table
}

# smallest step over every row and its row, largest power at 5 kOhm and its row, and whether
# the point counts, with the reason where it does not
proc adapt::judge {table_rows} {
    variable budget_uw
    variable rounding
    set smallest ""
    set power ""
    set rising 0
    set falling 0
    set steps 0
    foreach row [lsort -integer [dict keys $table_rows]] {
        lassign [dict get $table_rows $row] supply currents
        for {set k 0} {$k < [llength $currents] - 1} {incr k} {
            set step [expr {[lindex $currents $k 1] - [lindex $currents $k+1 1]}]
            incr steps
            if {$step > 0} {
                incr falling
            } elseif {$step < 0} {
                incr rising
            }
            if {$smallest eq "" || abs($step) < $smallest} {
                set smallest [expr {abs($step)}]
                set step_row $row
            }
        }
        lassign [lindex $currents 0] current bitline
        set drawn [expr {$supply * ($current + $bitline) * 1e6}]
        if {$power eq "" || $drawn > $power} {
            set power $drawn
            set power_row $row
        }
    }
    set reasons {}
    if {$falling != $steps && $rising != $steps} {
        lappend reasons "$falling steps fall and $rising rise"
    }
    if {$power > $budget_uw * (1 + $rounding)} {
        lappend reasons [format "%.4f uW in row %d, over the budget" $power $power_row]
    }
    return [dict create step [expr {$smallest * 1e9}] step_row $step_row power $power power_row $power_row \
        counted [expr {$reasons eq ""}] reason [join $reasons ", "]]
}

# gain of one search: the largest smallest step of the counted points over that of the nominal setting
proc adapt::gain {points nominal} {
    variable same
    set base ""
    set best ""
    set lines {}
    foreach point $points {
        lassign $point setting vread vbody table_rows
        set judged [judge $table_rows]
        dict with judged {
            lappend lines [format "v_read %.4f V, body %+.4f V: smallest step %.4f nA (row %d), %.4f uW (row %d), %s" \
                $vread $vbody $step $step_row $power $power_row [expr {$counted ? "counted" : "not counted ($reason)"}]]
            if {abs($setting - $nominal) < $same} {
                if {!$counted} {
                    error [format "the nominal point (%.4f V) does not count: %s" $setting $reason]
                }
                set base [list $step $step_row]
            }
            if {$counted && ($best eq "" || $step > [lindex $best 1])} {
                set best [list $setting $step $step_row]
            }
        }
    }
    if {$base eq ""} {
        error [format "the search holds no point at its nominal setting of %.4f V" $nominal]
    }
    if {[lindex $base 0] <= 0} {
        error "the nominal point has a smallest step of [lindex $base 0] nA"
    }
    lassign $best setting step row
    set ends [list [lindex $points 0 0] [lindex $points end 0]]
    set at_end [expr {abs($setting - [lindex $ends 0]) < $same || abs($setting - [lindex $ends 1]) < $same}]
    return [dict create gain [expr {100.0 * ($step / [lindex $base 0] - 1)}] best $setting step $step row $row \
        base [lindex $base 0] base_row [lindex $base 1] at_end $at_end ends $ends lines $lines]
}

proc adapt::figures {path} {
    variable same
    variable span_step
    set table [points $path]
    set vreads [lsort -unique -real [lmap point [dict get $table 1] {lindex $point 1}]]
    if {[llength $vreads] != 1} {
        error "the body search of $path runs at v_read [join $vreads {, }] V, not at one bias"
    }
    set supplies {}
    foreach search {0 1} {
        foreach point [dict get $table $search] {
            if {$search == 0 && [lindex $point 2] != 0} {
                error "the v_read search of $path has the body at [lindex $point 2] V, not 0 V"
            }
            dict for {row entry} [lindex $point 3] {
                lappend supplies [lindex $entry 0]
            }
        }
    }
    set supplies [lsort -unique -real $supplies]
    if {[llength $supplies] != 1} {
        error "$path holds the supplies [join $supplies {, }] V, not one"
    }

    # the v_read search must reach the supply, or the best setting at its top end says nothing
    set supply [lindex $supplies 0]
    set top [lindex [dict get $table 0] end 0]
    if {$top > $supply + $same || $top < $supply - $span_step - $same} {
        error [format "the v_read search of %s ends at %.4f V, not within %.0f mV under the supply of %.4f V" \
            $path $top [expr {$span_step * 1000}] $supply]
    }
    return [dict create trim [gain [dict get $table 0] [lindex $vreads 0]] body [gain [dict get $table 1] 0.0]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/adapt.tcl adapt.dat"
        exit 2
    }
    if {[catch {adapt::figures [lindex $argv 0]} result]} {
        puts stderr "adapt: $result"
        exit 1
    }
    foreach {search setting} {trim best_vread body best_body} {
        set figures [dict get $result $search]
        foreach line [dict get $figures lines] {
            puts $line
        }
        puts [format "%s: smallest step %.4f nA (row %d) at the nominal setting, %.4f nA (row %d) at the best, span %.4f to %.4f V" \
            $search [dict get $figures base] [dict get $figures base_row] [dict get $figures step] [dict get $figures row] \
            {*}[dict get $figures ends]]
        puts [format "%s_gain_pct = %.4f" $search [dict get $figures gain]]
        puts [format "%s_v = %.4f" $setting [dict get $figures best]]
        puts [format "%s_at_end = %d" $setting [dict get $figures at_end]]
    }
}
