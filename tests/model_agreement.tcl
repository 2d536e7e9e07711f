#!/usr/bin/env tclsh
# tclsh tests/model_agreement.tcl ROOT: the model's smallest step against ngspice at the
# sizing in ROOT/design/sizing.tcl, at every corner and temperature; exits 1 on a miss

set root [file normalize [lindex $argv 0]]
foreach library {common spec runs device model sim sweep size netlist} {
    source [file join $root lib pausense $library.tcl]
}

proc agreement {root} {
    set spec [spec::load [file join $root spec read_path.tcl]]
    set devices [size::devices $root]
    set sizing [netlist::design $root]
    set stage [dict merge $sizing [dict create vread [dict get $sizing v_read]]]
    set levels [dict get $spec levels]

    set jobs {}
    foreach point [sweep::points $spec] {
        lassign $point corner temp
        set where [spec::corner $spec $corner]
        lappend jobs [file join $root build tests agreement ${corner}_[format %g $temp]] \
            [sim::deck [list $stage] [dict get $where process] [dict get $where vdd] $temp \
                [dict get $spec vbl] [dict get $spec rbl] $levels]
    }
    runs::run $jobs agreement

    set misses 0
    foreach {folder deck} $jobs point [sweep::points $spec] {
        lassign $point corner temp
        set vdd [dict get [spec::corner $spec $corner] vdd]
        set simulated [dict get [sim::figures [lindex [sim::read $folder 1 $levels] 0] $vdd] min_step]
        set context [model::context $devices $spec $sizing $corner $temp [dict get $sizing v_read]]
        set predicted [dict get [lindex [model::levels $context $levels] 1] min_step]
        set ratio [expr {$predicted / $simulated}]
        set verdict holds
        if {$ratio < 0.7 || $ratio > 1.4} {
            set verdict "misses (ratio outside 0.7 to 1.4)"
            incr misses
        }
        puts [format "%s %g C: model %.2f nA, ngspice %.2f nA, ratio %.3f, %s" $corner $temp \
            [expr {$predicted * 1e9}] [expr {$simulated * 1e9}] $ratio $verdict]
    }
    return $misses
}

if {[catch {agreement $root} misses]} {
    puts stderr "model agreement: $misses"
    exit 2
}
exit [expr {$misses > 0}]
