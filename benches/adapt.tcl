#!/usr/bin/env tclsh
# figures of the adapt bench from the adapt.dat of one run

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval adapt {
    variable levels {}
    for {set ohm 5000} {$ohm <= 20000} {incr ohm 1000} {
        lappend levels $ohm
    }
    variable columns {res-sweep search v_read v_body v_supply i_supply i_bitline}

    # the specification's read power budget at 5 kOhm
    variable budget_uw 40

    # the files carry ten digits, so a figure within a millionth of its limit is taken as on it
    variable rounding 1e-6

    # search 0 sweeps v_read with the body at 0 V, search 1 the body at the bias of v_read
    variable searches {0 v_read 1 v_body}
}

# the points of a file, a dict of search to a list of {setting v_read v_body supply currents}
proc adapt::points {path} {
    variable levels
    variable columns
    set table [dict create 0 {} 1 {}]
    foreach block [wrdata::read $path $columns] {
        if {[llength $block] != [llength $levels]} {
            error "a sweep of $path holds [llength $block] levels, not [llength $levels]"
        }
        set first [lindex $block 0]
        lassign $first where ohm search vread vbody supply
        if {$search != 0 && $search != 1} {
            error "$where names search $search, not 0 or 1"
        }
        set search [expr {int($search)}]
        set currents {}
        foreach entry $block expected $levels {
            lassign $entry where ohm index read body voltage current bitline
            if {abs($ohm - $expected) > 1e-6 * $expected} {
                error "$where holds level $ohm ohm where $expected ohm belongs"
            }
            if {$index != $search || $read != $vread || $body != $vbody || $voltage != $supply} {
                error "$where changes its search or bias inside the sweep that starts at [lindex $first 0]"
            }
            lappend currents [list $current $bitline]
        }
        if {$supply <= 0} {
            error "$where gives a supply of $supply V"
        }
        set setting [expr {$search == 0 ? $vread : $vbody}]
        foreach point [dict get $table $search] {
            if {abs([lindex $point 0] - $setting) < 1e-9} {
                error "$where repeats the setting $setting V of search $search"
            }
        }
        dict lappend table $search [list $setting $vread $vbody $supply $currents]
    }
    dict for {search list} $table {
        if {[llength $list] < 2} {
            error "$path holds [llength $list] points of search $search, not at least 2"
        }
    }
    return $table
}

# smallest step, power at 5 kOhm and whether the point counts, with the reason where it does not
proc adapt::judge {supply currents} {
    variable budget_uw
    variable rounding
    set smallest ""
    set rising 0
    set falling 0
    for {set k 0} {$k < [llength $currents] - 1} {incr k} {
        set step [expr {[lindex $currents $k 1] - [lindex $currents $k+1 1]}]
        if {$step > 0} {
            incr falling
        } elseif {$step < 0} {
            incr rising
        }
        if {$smallest eq "" || abs($step) < $smallest} {
            set smallest [expr {abs($step)}]
        }
    }
    lassign [lindex $currents 0] current bitline
    set power [expr {$supply * ($current + $bitline) * 1e6}]
    set steps [expr {[llength $currents] - 1}]
    set reasons {}
    if {$falling != $steps && $rising != $steps} {
        lappend reasons "$falling steps fall and $rising rise"
    }
    if {$power > $budget_uw * (1 + $rounding)} {
        lappend reasons [format "%.4f uW over the budget" $power]
    }
    return [list [expr {$smallest * 1e9}] $power [expr {$reasons eq ""}] [join $reasons ", "]]
}

# gain of one search: the largest smallest step of the counted points over that of the nominal setting
proc adapt::gain {points nominal} {
    set base ""
    set best ""
    set lines {}
    foreach point $points {
        lassign $point setting vread vbody supply currents
        lassign [judge $supply $currents] step power counted reason
        lappend lines [format "v_read %.4f V, body %+.4f V: smallest step %.4f nA, %.4f uW, %s" \
            $vread $vbody $step $power [expr {$counted ? "counted" : "not counted ($reason)"}]]
        if {abs($setting - $nominal) < 1e-9} {
            if {!$counted} {
                error [format "the nominal point (%.4f V) does not count: %s" $setting $reason]
            }
            set base $step
        }
        if {$counted && ($best eq "" || $step > [lindex $best 1])} {
            set best [list $setting $step]
        }
    }
    if {$base eq ""} {
        error [format "the search holds no point at its nominal setting of %.4f V" $nominal]
    }
    if {$base <= 0} {
        error "the nominal point has a smallest step of $base nA"
    }
    lassign $best setting step
    return [dict create gain [expr {100.0 * ($step / $base - 1)}] best $setting step $step base $base lines $lines]
}

proc adapt::figures {path} {
    set table [points $path]
    set vreads [lsort -unique -real [lmap point [dict get $table 1] {lindex $point 1}]]
    if {[llength $vreads] != 1} {
        error "the body search of $path runs at v_read [join $vreads {, }] V, not at one bias"
    }
    foreach point [dict get $table 0] {
        if {[lindex $point 2] != 0} {
            error "the v_read search of $path has the body at [lindex $point 2] V, not 0 V"
        }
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
    foreach {search setting} {trim best_vread_v body best_body_v} {
        set figures [dict get $result $search]
        foreach line [dict get $figures lines] {
            puts $line
        }
        puts [format "%s: smallest step %.4f nA at the nominal setting, %.4f nA at the best" \
            $search [dict get $figures base] [dict get $figures step]]
        puts [format "%s_gain_pct = %.4f" $search [dict get $figures gain]]
        puts [format "%s = %.4f" $setting [dict get $figures best]]
    }
}
