package require tcltest
namespace import ::tcltest::*

# the model part of the MN2 size study of the base-size fault; the ngspice parts are not run here
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv

proc study {args} {
    global root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root benches review mn2_steps.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test mn2_steps-1.1 {the worst model step of 8/4 and 0.5/0.5 is that of the fault's scan, and the slope times the node-B step repeats it} -body {
    lassign [study model 8/4 0.5/0.5] status output
    set worsts [lmap {match value} [regexp -all -inline -line {worst +([0-9.]+) nA} $output] {set value}]
    set hand [lmap {match product model} [regexp -all -inline -line {g\*dV_B +([0-9.]+) nA +model +([0-9.]+) nA$} $output] {
        expr {$product == $model}
    }]
    list $status $worsts $hand
} -result {0 {158.7 155.1} {1 1}}

test mn2_steps-1.2 {an unknown command prints the usage} -body {
    lassign [study nokit] status output
    list $status [string match "usage: *" $output]
} -result {2 1}

test mn2_steps-1.3 {a size that is not W/L fails and names it} -body {
    lassign [study model 8x4] status output
    list [expr {$status != 0}] [string match "*MN2 size '8x4' is not W/L in um*" $output]
} -result {1 1}

cleanupTests
