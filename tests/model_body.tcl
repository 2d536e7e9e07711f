#!/usr/bin/env tclsh
# tclsh tests/model_body.tcl ROOT: the model's MN2 current against one sg13_hv_nmos in ngspice
# at a body bias of -0.3, 0 and +0.3 V, at the sizing in ROOT/design/sizing.tcl, typical and 27 C;
# exits 1 on a miss

set root [file normalize [lindex $argv 0]]
foreach library {common spec runs device model sim sweep size netlist} {
    source [file join $root lib pausense $library.tcl]
}

set biases {-0.3 0.0 0.3}

# the gate sits at the model's node B at 20 kOhm, where MN2 has the least overdrive
proc body_deck {sizing vb vdd vbl rbl} {
    global env biases
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set text "MN2 of the read stage at three body biases\n"
    append text ".lib $models mos_tt\n.temp 27\n.options gmin=1e-15\n"
    append text "vgate gate 0 [format %.10g $vb]\n"
    append text "vbody body 0 0\n"
    append text "vbl termination 0 [format %g $vbl]\n"
    append text "rterm termination bl [format %g $rbl]\n"
    append text "xmn2 bl gate 0 body sg13_hv_nmos w=[sim::um [dict get $sizing mn2_w]] l=[sim::um [dict get $sizing mn2_l]] ng=1 m=1\n"
    append text ".control\nset numdgt=10\n"
    set index 0
    foreach bias $biases {
        append text "alter vbody dc=$bias\nop\n"
        append text "let current$index = ([format %g $vbl] - v(bl)) / [format %g $rbl]\nprint current$index\n"
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

proc compare {root} {
    global biases
    set spec [spec::load [file join $root spec read_path.tcl]]
    set devices [size::devices $root]
    set sizing [netlist::design $root]
    set context [model::context $devices $spec $sizing typical 27 [dict get $sizing v_read]]
    set vb [dict get [model::level $context 20000] vb]
    set vdd [dict get [spec::corner $spec typical] vdd]

    set folder [file join $root build tests model_body]
    runs::run [list $folder [body_deck $sizing $vb $vdd [dict get $spec vbl] [dict get $spec rbl]]] body
    set values [runs::values $folder]

    set model {}
    set kit {}
    set index 0
    foreach bias $biases {
        dict set context vsb [expr {-$bias}]
        lappend model [lindex [model::bitline $context $vb] 0]
        lappend kit [lindex [dict get $values current$index] 0]
        incr index
    }

    # the change from 0 V is judged as well, so that a weak body term cannot hide in the
    # tolerance of the current
    set misses 0
    puts [format "gate at %.4f V, model and ngspice:" $vb]
    foreach bias $biases current $model simulated $kit {
        set ratio [expr {$current / $simulated}]
        set line [format "body %+.2f V: %.2f nA and %.2f nA, ratio %.4f" $bias [expr {$current * 1e9}] \
            [expr {$simulated * 1e9}] $ratio]
        if {abs($ratio - 1) > 0.1} {
            append line ", misses (ratio outside 0.9 to 1.1)"
            incr misses
        }
        if {$bias != 0} {
            set change [expr {$current - [lindex $model 1]}]
            set kit_change [expr {$simulated - [lindex $kit 1]}]
            set change_ratio [expr {$change / $kit_change}]
            append line [format ", change from 0 V %+.2f nA and %+.2f nA, ratio %.3f" \
                [expr {$change * 1e9}] [expr {$kit_change * 1e9}] $change_ratio]
            if {$change_ratio < 0.7 || $change_ratio > 1.4} {
                append line ", misses (ratio outside 0.7 to 1.4)"
                incr misses
            }
        }
        puts $line
    }
    return $misses
}

if {[catch {compare $root} misses]} {
    puts stderr "model body effect: $misses"
    exit 2
}
exit [expr {$misses > 0}]
