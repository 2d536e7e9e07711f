package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {common spec runs device model sim sweep size netlist} {
    source [file join $root lib pausense $library.tcl]
}
set spec [spec::load [file join $root spec read_path.tcl]]
set devices [size::devices $root]
set levels [dict get $spec levels]
set sizing [netlist::design $root]
set vread [dict get $sizing v_read]
set samples 40

proc deviation {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# 40 copies of the chosen stage in one deck, each drawing its own mismatch, fixed seed
proc mismatch_run {} {
    global root sizing vread samples spec levels
    set where [spec::corner $spec [size::reference_corner $spec]]
    set stages [lrepeat $samples [dict merge $sizing [dict create vread $vread]]]
    set folder [file join $root build tests mismatch]
    set ends [list [lindex $levels 0] [lindex $levels end]]
    runs::run [list $folder [sim::deck $stages [dict get $where process] [dict get $where vdd] \
        [size::reference_temp $spec] [dict get $spec vbl] [dict get $spec rbl] $ends 1 11]] mismatch
    set low {}
    set high {}
    foreach stage [sim::read $folder $samples $ends] {
        lappend low [dict get [lindex $stage 0] ibl]
        lappend high [dict get [lindex $stage 1] ibl]
    }
    return [list [deviation $low] [deviation $high]]
}

set context [model::context $devices $spec $sizing [size::reference_corner $spec] [size::reference_temp $spec] $vread]
set predicted_low [size::sigma $devices $context [lindex $levels 0]]
set predicted_high [size::sigma $devices $context [lindex $levels end]]
lassign [mismatch_run] measured_low measured_high
puts [format "sigma at %g ohm: predicted %.2f nA, measured %.2f nA over %d samples" [lindex $levels 0] \
    [expr {$predicted_low * 1e9}] [expr {$measured_low * 1e9}] $samples]
puts [format "sigma at %g ohm: predicted %.2f nA, measured %.2f nA over %d samples" [lindex $levels end] \
    [expr {$predicted_high * 1e9}] [expr {$measured_high * 1e9}] $samples]

test mismatch-1.1 {predicted sigma at the lowest level against the mismatch run} -body {
    set ratio [expr {$predicted_low / $measured_low}]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 1

test mismatch-1.2 {predicted sigma at the highest level against the mismatch run} -body {
    set ratio [expr {$predicted_high / $measured_high}]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 1

# the copies really differ
test mismatch-1.3 {the samples spread} -body {
    expr {$measured_low > 0 && $measured_high > $measured_low}
} -result 1

# four times the area of every device, at the same W/L, about halves the predicted sigma
test mismatch-2.1 {sigma falls with the square root of the devices' area} -body {
    set probe {mp1_w 2 mp1_l 0.5 mn1_w 2 mn1_l 2 mn2_w 2 mn2_l 2}
    set doubled {mp1_w 4 mp1_l 1 mn1_w 4 mn1_l 4 mn2_w 4 mn2_l 4}
    set corner [size::reference_corner $spec]
    set temp [size::reference_temp $spec]
    set small [size::sigma $devices [model::context $devices $spec $probe $corner $temp 0.9] [lindex $levels 0]]
    set large [size::sigma $devices [model::context $devices $spec $doubled $corner $temp 0.9] [lindex $levels 0]]
    set ratio [expr {$large / $small}]
    expr {$ratio > 0.3 && $ratio < 0.8}
} -result 1

cleanupTests
