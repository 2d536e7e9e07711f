package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {common runs netlist} {
    source [file join $root lib pausense $library.tcl]
}
set deck [file join $root benches ramp.sp]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# benches/ramp.sp on a stand-in column at tt, 1.2 V and 27 C, with the header that signoff would
# put in; returns the exit status, the figures and the lines of each ramp
proc ramp {name column} {
    global env root deck
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set lines [split [slurp $deck] \n]
    set text "[lindex $lines 0]\n"
    append text ".lib $models mos_tt\n.temp 27\n"
    append text ".param vdd=1.2 vbl=0.3 rbl=10000 cbl=1e-13 rvread=20000 cvread=5e-13 vbody=0\n"
    append text ".subckt read_column vdd_read vss v_read"
    foreach prefix {v_readb mem_a mem_b} {
        for {set row 0} {$row < 8} {incr row} {
            append text " $prefix$row"
        }
    }
    append text " bl body rep_readb strobe\n$column\nrstrobe_dc strobe vss 1e12\n"
    for {set row 0} {$row < 8} {incr row} {
        append text "rmem$row mem_a$row vss 1e9\nrmemb$row mem_b$row vss 1e9\n"
    }
    append text "rbl bl vss 1e9\nrbody body vss 1e9\nrread v_read vss 1e9\n.ends read_column\n"
    append text [join [lrange $lines 1 end] \n]

    set folder [file join $root build tests ramp $name]
    set status [catch {runs::run [list $folder $text] ramp} message]
    set figures {}
    set ramps {}
    if {!$status} {
        set values [runs::values $folder]
        foreach figure {strobe_ramp_v ramp_supply_v receiver_threshold_v receiver_threshold_final_v ramp_headroom_v} {
            dict set figures $figure [expr {[dict exists $values $figure] ? [lindex [dict get $values $figure] 0] : "none"}]
        }
        set number {([-+0-9.eE]+)}
        foreach {line ramp_ns peak supply threshold headroom} [regexp -all -inline -line \
                "^ramp of (\\d+) ns: strobe at most $number V with the supply at $number V, receiver threshold $number V there, headroom $number V" \
                [slurp [file join $folder run.log]]] {
            lappend ramps [list $ramp_ns $peak $supply $threshold $headroom]
        }
    }
    return [list $status $figures $ramps]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# the strobe coupled from the supply through 1 pF onto 10 kOhm, so that it peaks at the end of
# each ramp at (1.2 V / T) * 10 ns * (1 - exp(-T / 10 ns)): 0.75854 V for 10 ns, 0.12 V for
# 100 ns and 0.012 V for 1 us, the first the highest
set coupled "ccouple vdd_read strobe 1p\nrcouple strobe vss 10k"

# the strobe following the supply through 300 kOhm onto 1 pF, so that it is highest at the stop
# of the slowest ramp
set follower "rfollow vdd_read strobe 300k\ncfollow strobe vss 1p"

test ramp-1.1 {the highest strobe and its supply against the hand calculation} -body {
    lassign [ramp coupled $coupled] status figures ramps
    list $status [near [dict get $figures strobe_ramp_v] 0.758545 0.002] [near [dict get $figures ramp_supply_v] 1.2 1e-6] \
        [llength $ramps]
} -result {0 1 1 3}

test ramp-1.2 {each ramp's peak against the hand calculation} -body {
    lassign [ramp coupled $coupled] status figures ramps
    set result {}
    foreach one $ramps {
        lassign $one ramp_ns peak
        set expected [expr {1.2 * 10.0 / $ramp_ns * (1 - exp(-$ramp_ns / 10.0))}]
        lappend result $ramp_ns [near $peak $expected [expr {0.003 * $expected}]]
    }
    list $status $result
} -result {0 {10 1 100 1 1000 1}}

# the first and the last ramp highest
test ramp-2.1 {the highest peak and the least headroom from the first ramp} -body {
    lassign [ramp coupled $coupled] status figures ramps
    list $status [lindex $ramps 0 0] [dict get $figures strobe_ramp_v] [lindex $ramps 0 1] \
        [dict get $figures ramp_headroom_v] [lindex $ramps 0 4] \
        [expr {[dict get $figures strobe_ramp_v] == [tcl::mathfunc::max {*}[lmap one $ramps {lindex $one 1}]]}] \
        [expr {[dict get $figures ramp_headroom_v] == [tcl::mathfunc::min {*}[lmap one $ramps {lindex $one 4}]]}]
} -match glob -result {0 10 * * * * 1 1}

test ramp-2.2 {the highest peak and the least headroom from the last ramp} -body {
    lassign [ramp follower $follower] status figures ramps
    set peaks [lmap one $ramps {lindex $one 1}]
    list $status [lindex $ramps end 0] [expr {[dict get $figures strobe_ramp_v] == [lindex $peaks end]}] \
        [expr {[lindex $peaks end] > [lindex $peaks 0]}] \
        [expr {[dict get $figures ramp_headroom_v] == [tcl::mathfunc::min {*}[lmap one $ramps {lindex $one 4}]]}] \
        [expr {[dict get $figures ramp_headroom_v] == [lindex $ramps end 4]}]
} -result {0 1000 1 1 1 1}

# the threshold where the receiver's output equals its input, at the supply of the peak
test ramp-3.1 {the threshold lies inside the supply and the headroom is the threshold less the peak} -body {
    lassign [ramp coupled $coupled] status figures ramps
    dict with figures {}
    list $status [expr {$receiver_threshold_v > 0.3 && $receiver_threshold_v < 0.9}] \
        [near $receiver_threshold_v $receiver_threshold_final_v 1e-4] \
        [near $ramp_headroom_v [expr {$receiver_threshold_v - $strobe_ramp_v}] 1e-5]
} -result {0 1 1 1}

# a strobe held at 0 V peaks last, at the corner's supply, where the whole threshold is headroom
test ramp-4.1 {a strobe held at 0 V} -body {
    lassign [ramp held "rhold strobe vss 1"] status figures ramps
    dict with figures {}
    list $status $strobe_ramp_v [near $ramp_supply_v 1.2 1e-6] [near $ramp_headroom_v $receiver_threshold_final_v 1e-5]
} -result {0 0 1 1}

# the peak at the stop of the run is found too
test ramp-4.2 {a strobe that is highest at the stop} -body {
    lassign [ramp follower $follower] status figures ramps
    set log [slurp [file join $root build tests ramp follower run.log]]
    regexp {ramp of 1000 ns: .* strobe (\S+) V at the stop} $log -> last
    list $status [expr {[dict get $figures strobe_ramp_v] >= $last}]
} -result {0 1}

# the receiver of the deck is an inverter of the chain's gates
test ramp-5.1 {the receiver's widths and length are those of design/replica.tcl} -body {
    set replica [netlist::read_dict [file join $root design replica.tcl] replica]
    set text [slurp $deck]
    set found {}
    foreach {device key} {xreceiver_p logic_p_w xreceiver_n logic_n_w} {
        if {![regexp -line "^$device \\S+ \\S+ \\S+ \\S+ \\S+ w=(\\S+)u l=(\\S+)u " $text -> width length]} {
            lappend found "no $device"
            continue
        }
        lappend found [expr {$width == [dict get $replica $key] && $length == [dict get $replica logic_l]}]
    }
    set found
} -result {1 1}

cleanupTests
