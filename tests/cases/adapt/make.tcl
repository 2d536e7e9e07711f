#!/usr/bin/env tclsh
# writes the made-up runs of tests/adapt.test beside this script

set here [file dirname [file normalize [info script]]]
set columns {res-sweep row search v_read v_body v_supply i_supply i_bitline}

# v_read 1 V nominal, the v_read search at 0.98 V up to the supply of 1.02 V and the body search
# at -0.1 to +0.1 V; each point is {setting smallest_step_na power_uw}
set trim {{0.98 250 30} {0.99 210 30} {1.00 200 30} {1.01 230 30} {1.02 240 30}}
set body {{-0.1 215 28} {-0.05 212 29} {0.0 200 30} {0.05 190 31} {0.1 180 32}}

# row r has (7 - r) nA more than the point's smallest step and 0.1 r uW less than its power,
# so row 7 has the smallest step and row 0 the largest power unless a change says otherwise
set defaults {supply 1.02 vread 1.0 body_at 0.0 extra {7 6 5 4 3 2 1 0} power_less 0.1 changes {}}

proc header {} {
    global columns
    set text ""
    foreach name $columns {
        append text [format " %-17s" $name]
    }
    return "$text\n"
}

proc line {values} {
    set text ""
    foreach value $values {
        append text " [format %.12g $value]"
    }
    return "$text\n"
}

# 16 levels from 16 uA, falling by step + k nA at step k, so the first step is the smallest;
# flip makes step 7 rise instead
proc sweep {row search vread vbody supply step power flip levels} {
    set text ""
    set current 16e-6
    set drawn [expr {$power * 1e-6 / $supply - $current}]
    for {set k 0} {$k < $levels} {incr k} {
        append text [line [list [expr {5000 + 1000 * $k}] $row $search $vread $vbody $supply $drawn $current]]
        set change [expr {($step + $k) * 1e-9}]
        if {$flip && $k == 7} {
            set change [expr {-$change}]
        }
        set current [expr {$current - $change}]
    }
    return $text
}

# a whole run, one nested sweep for each row and search as the bench writes it. options:
# changes, a list of {search setting row key value} with key step (nA), power (uW), flip, levels,
# supply, vread, vbody or drop; supply, vread and body_at for every point; extra and power_less
proc run {trim body args} {
    global defaults
    set options [dict merge $defaults $args]
    set text "* adapt of a made-up column, written by tests/cases/adapt/make.tcl\n"
    for {set row 0} {$row < 8} {incr row} {
        foreach {search points} [list 0 $trim 1 $body] {
            if {$points eq ""} {
                continue
            }
            append text [header]
            foreach point $points {
                lassign $point setting step power
                set values [dict create \
                    step [expr {$step + [lindex [dict get $options extra] $row]}] \
                    power [expr {$power - [dict get $options power_less] * $row}] \
                    flip 0 levels 16 supply [dict get $options supply] drop 0]
                if {$search == 0} {
                    dict set values vread $setting
                    dict set values vbody [dict get $options body_at]
                } else {
                    dict set values vread [dict get $options vread]
                    dict set values vbody $setting
                }
                foreach change [dict get $options changes] {
                    lassign $change where at number key value
                    if {$where == $search && abs($at - $setting) < 1e-9 && $number == $row} {
                        dict set values $key $value
                    }
                }
                if {[dict get $values drop]} {
                    continue
                }
                dict with values {
                    append text [sweep $row $search $vread $vbody $supply $step $power $flip $levels]
                }
            }
        }
    }
    return $text
}

proc write {name text} {
    global here
    set channel [open [file join $here $name.dat] w]
    puts -nonewline $channel $text
    close $channel
}

# sets the step of one point of a search
proc with_step {points index step} {
    lset points $index 1 $step
    return $points
}

# clean runs, the best point at either end of each search and inside it
write base [run $trim $body]
write trim_best_last [run [with_step $trim 0 220] $body]
write trim_best_inside [run [with_step $trim 1 260] $body]
write body_best_last [run $trim [with_step $body 4 220]]
write body_best_inside [run $trim [with_step $body 1 218]]

# the worst row: row 0 instead of row 7, a different row at the best and the nominal point,
# and one weak row at the best point, first or last
write worst_row_first [run $trim $body extra {0 1 2 3 4 5 6 7}]
write worst_row_moves [run $trim $body changes {{0 0.98 7 step 260} {0 0.98 0 step 250}}]
write weak_first_row [run $trim $body changes {{0 0.98 0 step 205}}]
write weak_last_row [run $trim $body changes {{0 0.98 7 step 205}}]

# the power budget and the sign, in the first and the last row
write power_at_limit [run $trim $body changes {{0 0.98 0 power 40.0}}]
write power_past_limit [run $trim $body changes {{0 0.98 0 power 40.01}}]
write power_past_limit_last_row [run $trim $body changes {{0 0.98 7 power 40.01}}]
write body_power_past_limit [run $trim $body changes {{1 -0.1 0 power 40.01}}]
write step_flipped [run $trim $body changes {{0 0.98 0 flip 1}}]
write step_flipped_last_row [run $trim $body changes {{0 0.98 7 flip 1}}]
write body_step_flipped [run $trim $body changes {{1 -0.1 3 flip 1}}]
write nominal_past_limit [run $trim $body changes {{0 1.00 5 power 40.01}}]
write nominal_flipped [run $trim $body changes {{1 0.0 2 flip 1}}]

# the top of the v_read search against the supply
write span_at_limit [run $trim $body supply 1.03]
write span_short [run $trim $body supply 1.0301]
write span_over [run $trim $body supply 1.0199]

# garbled runs
write no_nominal [run [lreplace $trim 2 2] $body]
write no_body_zero [run $trim [lreplace $body 2 2]]
write missing_row [run $trim $body changes {{0 0.99 4 drop 1}}]
write repeated_row [run $trim $body changes {{0 0.99 4 vread 1.00}}]
write other_body [run $trim $body changes {{1 0.05 6 vread 1.01}}]
write two_supplies [run $trim $body changes {{0 0.99 5 supply 1.021}}]
write fifteen_levels [run $trim $body changes {{0 0.99 1 levels 15}}]
write body_not_zero [run $trim $body body_at 0.05]
write one_search [run $trim {}]
write empty ""
set text [run $trim $body]
write cut_short [string range $text 0 end-20]
write not_a_number [regsub {\n 5000 0 0 0.98 0 1.02 } $text "\n 5000 0 0 0.98 0 1.O2 "]
write search_two [regsub {\n 5000 0 0 } $text "\n 5000 0 2 "]
write row_eight [regsub {\n 5000 7 0 } $text "\n 5000 8 0 "]
write row_fraction [regsub {\n 5000 2 0 } $text "\n 5000 2.5 0 "]
write no_header [join [lrange [split $text \n] 2 end] \n]
write wrong_level [regsub {\n 6000 } $text "\n 6500 "]
write bias_changes [regsub {\n 6000 0 0 0.98 } $text "\n 6000 0 0 0.99 "]
write row_changes [regsub {\n 6000 0 0 0.98 } $text "\n 6000 1 0 0.98 "]
