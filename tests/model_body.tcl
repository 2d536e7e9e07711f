#!/usr/bin/env tclsh
# tclsh tests/model_body.tcl ROOT ?CORNER TEMP ...?: the model against ngspice at a body bias of
# -0.3, 0 and +0.3 V, at the sizing in ROOT/design/sizing.tcl, at the points named or at every
# corner and temperature of the specification. MN2 alone is compared in its current and threshold,
# and the read stage in the change of its smallest end step. Exits 1 on a miss and 2 where the
# comparison cannot run.

set biases {-0.3 0.0 0.3}
set end_levels {5000 6000 19000 20000}

# MN2 alone with its gate at the model's node B at 20 kOhm, where it has the least overdrive,
# and a whole stage at the end levels, both with MN2's body on one source; node B of the stage
# is printed at 20 kOhm
proc body_deck {sizing process vdd temp vb vbl rbl} {
    global env biases end_levels
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    dict with sizing {}
    set text "MN2 and the read stage at three body biases\n"
    append text ".lib $models mos_$process\n.temp [format %g $temp]\n.options gmin=1e-15\n"
    append text "vbody body 0 0\n"
    append text "vbl termination 0 [format %g $vbl]\n"

    append text "vgate gate 0 [format %.10g $vb]\n"
    append text "rterm termination bl [format %g $rbl]\n"
    append text "xmn2 bl gate 0 body sg13_hv_nmos w=[sim::um $mn2_w] l=[sim::um $mn2_l] ng=1 m=1\n"

    append text "vdd vdd 0 [format %g $vdd]\n"
    append text "vread read 0 [format %g $v_read]\n"
    append text "xstage_mp1 stage_a 0 vdd vdd sg13_hv_pmos w=[sim::um $mp1_w] l=[sim::um $mp1_l] ng=1 m=1\n"
    append text "rlevel stage_a stage_b [format %g [lindex $end_levels 0]]\n"
    append text "xstage_mn1 stage_b read 0 0 sg13_hv_nmos w=[sim::um $mn1_w] l=[sim::um $mn1_l] ng=1 m=1\n"
    append text "xstage_mn2 stage_bl stage_b 0 body sg13_hv_nmos w=[sim::um $mn2_w] l=[sim::um $mn2_l] ng=1 m=1\n"
    append text "rstage termination stage_bl [format %g $rbl]\n"

    append text ".control\nset numdgt=10\n"
    set index 0
    foreach bias $biases {
        append text "alter vbody dc=$bias\n"
        set level_index 0
        foreach level $end_levels {
            append text "alter rlevel [format %g $level]\nop\n"
            if {$level_index == 0} {
                append text "let current$index = ([format %g $vbl] - v(bl)) / [format %g $rbl]\n"
                append text "let threshold$index = @n.xmn2.nsg13_hv_nmos\[vth\]\n"
                append text "print current$index threshold$index\n"
            }
            append text "let stage${index}_$level_index = ([format %g $vbl] - v(stage_bl)) / [format %g $rbl]\n"
            append text "print stage${index}_$level_index\n"
            incr level_index
        }
        append text "let node_b$index = v(stage_b)\nprint node_b$index\n"
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

# one printed value of a run, which must appear exactly once
proc printed {values name} {
    if {![dict exists $values $name] || [llength [dict get $values $name]] != 1} {
        error "the run did not print $name once"
    }
    return [dict get $values $name]
}

# smallest magnitude of the steps at the low and the high end, from currents at the end levels
proc end_step {currents} {
    lassign $currents first second last_but_one last
    expr {min(abs($first - $second), abs($last_but_one - $last))}
}

proc ratio_text {label model kit low high} {
    set ratio [expr {$model / $kit}]
    set text [format ", $label ratio %.3f" $ratio]
    if {$ratio < $low || $ratio > $high} {
        append text " misses (outside $low to $high)"
    }
    return $text
}

proc compare {root points} {
    global biases end_levels
    set spec [spec::load [file join $root spec read_path.tcl]]
    set devices [size::devices $root]
    set sizing [netlist::design $root]
    if {$points eq ""} {
        set points [join [sweep::points $spec]]
    }
    if {[llength $points] % 2} {
        error "points come as corner and temperature pairs, not '$points'"
    }

    set jobs {}
    set gates {}
    foreach {corner temp} $points {
        set context [model::context $devices $spec $sizing $corner $temp [dict get $sizing v_read]]
        set vb [dict get [model::level $context 20000] vb]
        set folder [file join $root build tests model_body ${corner}_[format %g $temp]]
        set where [spec::corner $spec $corner]
        lappend jobs $folder [body_deck $sizing [dict get $where process] [dict get $where vdd] $temp \
            $vb [dict get $spec vbl] [dict get $spec rbl]]
        lappend gates $vb
    }
    runs::run $jobs body

    set misses 0
    foreach {corner temp} $points vb $gates {folder deck} $jobs {
        set values [runs::values $folder]
        set context [model::context $devices $spec $sizing $corner $temp [dict get $sizing v_read]]
        set model {}
        set kit {}
        set index 0
        foreach bias $biases {
            dict set context vsb [expr {-$bias}]
            set level [model::level $context 20000]
            set stage {}
            set kit_stage {}
            for {set level_index 0} {$level_index < [llength $end_levels]} {incr level_index} {
                lappend stage [dict get [model::level $context [lindex $end_levels $level_index]] ibl]
                lappend kit_stage [printed $values stage${index}_$level_index]
            }
            lappend model [list [dict get $level ibl] [expr {[dict get $level vb] - [dict get $level vb_over_vt2]}] \
                [end_step $stage]]
            lappend kit [list [printed $values current$index] [printed $values threshold$index] \
                [end_step $kit_stage]]
            incr index
        }

        # changes from 0 V are judged as well, so that a weak body term cannot hide in the
        # tolerance of the current
        set where [format "%s %g C" $corner $temp]
        puts [format "%s: node B at 20 kOhm %.4f V and %.4f V, model and ngspice:" $where $vb \
            [printed $values node_b1]]
        lassign [lindex $model 1] current_zero threshold_zero step_zero
        lassign [lindex $kit 1] kit_current_zero kit_threshold_zero kit_step_zero
        foreach bias $biases entry $model kit_entry $kit {
            lassign $entry current threshold step
            lassign $kit_entry kit_current kit_threshold kit_step
            set line [format "%s body %+.2f V: %.1f nA and %.1f nA" $where $bias [expr {$current * 1e9}] \
                [expr {$kit_current * 1e9}]]
            append line [ratio_text current $current $kit_current 0.9 1.1]
            if {$bias != 0} {
                set change [expr {$current - $current_zero}]
                set kit_change [expr {$kit_current - $kit_current_zero}]
                append line [format ", change from 0 V %+.1f nA and %+.1f nA" [expr {$change * 1e9}] \
                    [expr {$kit_change * 1e9}]]
                append line [ratio_text change $change $kit_change 0.7 1.4]
                set shift [expr {$threshold - $threshold_zero}]
                set kit_shift [expr {$kit_threshold - $kit_threshold_zero}]
                append line [format ", threshold change %+.4f V and %+.4f V" $shift $kit_shift]
                append line [ratio_text threshold $shift $kit_shift 0.7 1.4]
            }
            incr misses [regexp -all {misses} $line]
            puts $line

            set line [format "%s step at body %+.2f V: %.1f nA and %.1f nA" $where $bias [expr {$step * 1e9}] \
                [expr {$kit_step * 1e9}]]
            if {$bias != 0} {
                set gain [expr {$step / $step_zero - 1}]
                set kit_gain [expr {$kit_step / $kit_step_zero - 1}]
                append line [format ", change from 0 V %+.1f %% and %+.1f %%" [expr {$gain * 100}] \
                    [expr {$kit_gain * 100}]]
                append line [ratio_text "step change" $gain $kit_gain 0.7 1.4]
            }
            incr misses [regexp -all {misses} $line]
            puts $line
        }
    }
    return $misses
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [lindex $argv 0]]
    foreach library {common spec runs device model sim sweep size netlist} {
        source [file join $root lib pausense $library.tcl]
    }
    if {[catch {compare $root [lrange $argv 1 end]} misses]} {
        puts stderr "model body effect: $misses"
        exit 2
    }
    exit [expr {$misses > 0}]
}
