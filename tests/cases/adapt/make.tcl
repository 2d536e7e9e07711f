#!/usr/bin/env tclsh
# writes the made-up runs of tests/adapt.test beside this script

set here [file dirname [file normalize [info script]]]
set supply 1.2
set columns {res-sweep search v_read v_body v_supply i_supply i_bitline}

# v_read 1 V nominal, the v_read search at 0.98 to 1.02 V and the body search at -0.1 to +0.1 V;
# each point is {setting smallest_step_na power_uw}
set trim {{0.98 250 30} {0.99 210 30} {1.00 200 30} {1.01 230 30} {1.02 240 30}}
set body {{-0.1 215 28} {-0.05 212 29} {0.0 200 30} {0.05 190 31} {0.1 180 32}}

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
        append text [format " %.10e " $value]
    }
    return "$text\n"
}

# 16 levels from 16 uA, falling by step + k nA at step k, so the first step is the smallest;
# flip makes step 7 rise instead
proc sweep {search vread vbody step power {flip 0} {levels 16}} {
    global supply
    set text [header]
    set current 16e-6
    set drawn [expr {$power * 1e-6 / $supply - $current}]
    for {set k 0} {$k < $levels} {incr k} {
        append text [line [list [expr {5000 + 1000 * $k}] $search $vread $vbody $supply $drawn $current]]
        set change [expr {($step + $k) * 1e-9}]
        if {$flip && $k == 7} {
            set change [expr {-$change}]
        }
        set current [expr {$current - $change}]
    }
    return $text
}

# a whole run from the two searches; options: flip {search setting}, levels {search setting count},
# vread and body_at for the points of the other search
proc run {trim body args} {
    set options [dict merge {flip {} levels {} vread 1.0 body_at 0.0} $args]
    set text "* adapt of a made-up column, written by tests/cases/adapt/make.tcl\n"
    foreach {search points} [list 0 $trim 1 $body] {
        foreach point $points {
            lassign $point setting step power
            set flip [expr {[dict get $options flip] eq [list $search $setting]}]
            set levels 16
            if {[lrange [dict get $options levels] 0 1] eq [list $search $setting]} {
                set levels [lindex [dict get $options levels] 2]
            }
            if {$search == 0} {
                append text [sweep 0 $setting [dict get $options body_at] $step $power $flip $levels]
            } else {
                append text [sweep 1 [dict get $options vread] $setting $step $power $flip $levels]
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

# swaps the step of two points of a search
proc swap {points first second} {
    set a [lindex $points $first 1]
    lset points $first 1 [lindex $points $second 1]
    lset points $second 1 $a
    return $points
}

# clean runs, the best point first and last in the file
write base [run $trim $body]
write trim_best_last [run [swap $trim 0 4] $body]
write body_best_last [run $trim [swap $body 0 4]]

# the power budget and the sign
write power_at_limit [run [lreplace $trim 0 0 {0.98 250 40.0}] $body]
write power_past_limit [run [lreplace $trim 0 0 {0.98 250 40.01}] $body]
write body_power_past_limit [run $trim [lreplace $body 0 0 {-0.1 215 40.01}]]
write step_flipped [run $trim $body flip {0 0.98}]
write body_step_flipped [run $trim $body flip {1 -0.1}]
write nominal_past_limit [run [lreplace $trim 2 2 {1.00 200 40.01}] $body]
write nominal_flipped [run $trim $body flip {1 0.0}]

# garbled runs
write no_nominal [run [lreplace $trim 2 2] $body]
write no_body_zero [run $trim [lreplace $body 2 2]]
write fifteen_levels [run $trim $body levels {0 0.99 15}]
write body_not_zero [run $trim $body body_at 0.05]
write repeated [run [lreplace $trim 1 1 {1.00 210 30}] $body]
write one_search [run $trim {}]
write empty ""
set text [run $trim $body]
write cut_short [string range $text 0 end-20]
write not_a_number [string map {" 1.2000000000e+00 " " 1.2O00000000e+00 "} $text]
write search_two [regsub {\n( 5.0+e\+03 ) 0.0+e\+00 } $text "\n\\1 2.0000000000e+00 "]
write no_header [join [lrange [split $text \n] 2 end] \n]
write wrong_level [regsub { 6.0+e\+03 } $text { 6.5000000000e+03 }]
write bias_changes [regsub {(\n 6.0+e\+03  0.0+e\+00 ) 9.80+e-01 } $text "\\1 9.9000000000e-01 "]
