# square-law sweep of the read stage over one slice of the first-stage grid;
# tclsh lib/pausense/sweep.tcl ROOT SPEC SLICE SLICES OUT, or sourced by size.tcl

namespace eval sweep {
    # search space, um and V
    variable mp1_widths {0.5 1 2 3 4}
    variable mp1_length 0.5
    variable mn1_widths {1 2 3 4 6 8 10 12}
    variable mn1_lengths {0.5 1 2 3 4 6}
    variable mn2_widths {0.5 1 2 3 4 6 8}
    variable mn2_lengths {0.5 1 2 3 4 6 8}
    variable vread_low 0.55
    variable vread_high 1.20
    variable vread_step 0.01

    # margins of the constraints, V
    variable mn1_margin 0.05
    variable mn2_margin 0.05
    variable vt2_margin 0.10
}

proc sweep::vreads {} {
    variable vread_low
    variable vread_high
    variable vread_step
    set result {}
    set count [expr {int(round(($vread_high - $vread_low) / $vread_step))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [format %.3f [expr {$vread_low + $k * $vread_step}]]
    }
    return $result
}

# every corner and temperature of the specification, as {corner temp} pairs
proc sweep::points {spec} {
    set result {}
    foreach corner [dict get $spec corners] {
        foreach temp [dict get $spec temperatures] {
            lappend result [list $corner $temp]
        }
    }
    return $result
}

# first stage at every level: {current vb} pairs and whether MN1 stays saturated
# with margin, or "" where MN1 is off
proc sweep::first_stage {context levels} {
    variable mn1_margin
    set mn1 [dict get $context mn1]
    set vread [dict get $context vread]
    if {$vread <= [dict get $mn1 vt] + 0.02} {
        return ""
    }
    set vdsat1 [device::vdsat $mn1 $vread 0.0]
    set vdd [dict get $context vdd]
    set most [device::current [dict get $context mp1] $vdd $vdd 0.0]
    set entries {}
    set saturated 1
    foreach resistance $levels {
        set current [model::bisect [list model::balance $context $resistance] 0.0 $most]
        set vb [model::node_b $context $resistance $current]
        if {$vb eq "" || $vb <= 0} {
            return ""
        }
        if {$vb - $vdsat1 < $mn1_margin} {
            set saturated 0
        }
        lappend entries [list $current $vb]
    }
    return [list $entries $saturated]
}

# smallest step (signed, falling is positive), power at the lowest level in uW, and
# whether MN2's constraints and the budget hold at this corner
proc sweep::second_stage {context entries budget} {
    variable mn2_margin
    variable vt2_margin
    set p [dict get $context mn2]
    set vdd [dict get $context vdd]
    set ok 1
    set currents {}
    foreach entry $entries {
        lassign $entry current vb
        lassign [model::bitline $context $vb] bitline vds saturated
        if {$saturated || [device::vdsat $p $vb 0.0] - $vds < $mn2_margin} {
            set ok 0
        }
        lappend currents $bitline
    }
    set power [expr {1e6 * $vdd * ([lindex $entries 0 0] + [lindex $currents 0])}]
    if {$power > $budget || [lindex $entries end 1] - [dict get $p vt] < $vt2_margin} {
        set ok 0
    }
    set smallest ""
    for {set k 0} {$k < [llength $currents] - 1} {incr k} {
        set step [expr {[lindex $currents $k] - [lindex $currents $k+1]}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
    }
    return [list $smallest $power $ok]
}

# one slice of the grid: {sizing vread worst_step power} for every point that meets
# the constraints at every corner and temperature
proc sweep::slice {devices spec slice slices} {
    variable mp1_widths
    variable mp1_length
    variable mn1_widths
    variable mn1_lengths
    variable mn2_widths
    variable mn2_lengths

    set levels [dict get $spec levels]
    set budget [dict get $spec budget_uw]
    set points [points $spec]

    # MN2 at every corner and temperature, once
    set mn2_table [dict create]
    foreach mn2_w $mn2_widths {
        foreach mn2_l $mn2_lengths {
            foreach point $points {
                lassign $point corner temp
                dict lappend mn2_table [list $mn2_w $mn2_l] [device::at $devices nmos $corner $temp $mn2_w $mn2_l]
            }
        }
    }

    set results {}
    set index 0
    foreach mp1_w $mp1_widths {
        foreach mn1_w $mn1_widths {
            foreach mn1_l $mn1_lengths {
                foreach vread [vreads] {
                    if {[incr index] % $slices != $slice} {
                        continue
                    }
                    set sizing [dict create mp1_w $mp1_w mp1_l $mp1_length mn1_w $mn1_w mn1_l $mn1_l \
                        mn2_w [lindex $mn2_widths 0] mn2_l [lindex $mn2_lengths 0]]

                    # first stage at every corner and temperature, within the budget alone
                    set firsts {}
                    set contexts {}
                    foreach point $points {
                        lassign $point corner temp
                        set context [model::context $devices $spec $sizing $corner $temp $vread]
                        set first [first_stage $context $levels]
                        if {$first eq ""} {
                            break
                        }
                        lassign $first entries saturated
                        set drawn [expr {1e6 * [dict get $context vdd] * [lindex $entries 0 0]}]
                        if {!$saturated || $drawn > $budget} {
                            break
                        }
                        lappend firsts $entries
                        lappend contexts $context
                    }
                    if {[llength $firsts] != [llength $points]} {
                        continue
                    }

                    dict for {geometry mn2s} $mn2_table {
                        lassign $geometry mn2_w mn2_l
                        set worst ""
                        set power 0.0
                        foreach entries $firsts context $contexts mn2 $mn2s {
                            dict set context mn2 $mn2
                            lassign [second_stage $context $entries $budget] step drawn holds
                            if {!$holds || $step <= 0} {
                                set worst ""
                                break
                            }
                            if {$worst eq "" || $step < $worst} {
                                set worst $step
                            }
                            set power [expr {max($power, $drawn)}]
                        }
                        if {$worst ne ""} {
                            lappend results [list [dict replace $sizing mn2_w $mn2_w mn2_l $mn2_l] \
                                $vread $worst $power]
                        }
                    }
                }
            }
        }
    }
    return $results
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    lassign $argv root spec_path slice slices out
    foreach library {common spec device model} {
        source [file join $root lib pausense $library.tcl]
    }
    if {[catch {
        set spec [spec::load $spec_path]
        set devices [device::load [file join $root model params.tcl]]
        set results [sweep::slice $devices $spec $slice $slices]
        set channel [open $out.tmp w]
        foreach result $results {
            puts $channel $result
        }
        close $channel
        file rename -force $out.tmp $out
    } message]} {
        puts stderr "sweep slice $slice: $message"
        exit 1
    }
}
