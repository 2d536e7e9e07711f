# square-law sweep of the read stage over one slice of the first-stage grid;
# tclsh lib/pausense/sweep.tcl ROOT SPEC SLICE SLICES OUT, or sourced by size.tcl.
# the constraints are applied by size.tcl, so that corrections can filter again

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

    # ms of the last progress line of a slice
    variable reported 0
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

# points of the whole sweep, those left out included
proc sweep::planned {} {
    variable mp1_widths
    variable mn1_widths
    variable mn1_lengths
    variable mn2_widths
    variable mn2_lengths
    expr {[llength $mp1_widths] * [llength $mn1_widths] * [llength $mn1_lengths] \
        * [llength $mn2_widths] * [llength $mn2_lengths] * [llength [vreads]]}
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

# first stage at every level: {current vb} pairs and MN1's least spare over V_DSAT,
# or "" where MN1 is off or node B collapses
proc sweep::first_numbers {context levels} {
    set mn1 [dict get $context mn1]
    set vread [dict get $context vread]
    if {$vread <= [dict get $mn1 vt] + 0.02} {
        return ""
    }
    set vdsat1 [device::vdsat $mn1 $vread 0.0]
    set vdd [dict get $context vdd]
    set most [device::current [dict get $context mp1] $vdd $vdd 0.0]
    set entries {}
    set spare ""
    foreach resistance $levels {
        set current [model::bisect [list model::balance $context $resistance] 0.0 $most]
        set vb [model::node_b $context $resistance $current]
        if {$vb eq "" || $vb <= 0} {
            return ""
        }
        if {$spare eq "" || $vb - $vdsat1 < $spare} {
            set spare [expr {$vb - $vdsat1}]
        }
        lappend entries [list $current $vb]
    }
    return [list $entries $spare]
}

# the same, with MN1's saturation judged at the sweep's margin
proc sweep::first_stage {context levels} {
    variable mn1_margin
    set first [first_numbers $context $levels]
    if {$first eq ""} {
        return ""
    }
    lassign $first entries spare
    return [list $entries [expr {$spare >= $mn1_margin}]]
}

# MN2 behind the termination at every level, as model::bitline with the body at the
# source; returns the smallest signed step (falling is positive), the read power at the
# lowest level in uW, MN2's least spare over V_DSAT and node B's least height over MN2's
# threshold
proc sweep::second_numbers {mn2 vdd vbl rbl entries} {
    set n [dict get $mn2 n]
    set lambda [dict get $mn2 lambda]
    set vt [dict get $mn2 vt]
    set beta0 [expr {[dict get $mn2 kp] * [dict get $mn2 w] / [dict get $mn2 l]}]
    set spare ""
    set height ""
    set currents {}
    foreach entry $entries {
        lassign $entry first vb
        set vov [expr {$vb - $vt}]
        if {$height eq "" || $vov < $height} {
            set height $vov
        }
        if {$vov <= 0} {
            lappend currents 0.0
            set spare [expr {$spare eq "" ? -$vbl : min($spare, -$vbl)}]
            continue
        }
        set vds 0.0
        set triode 1
        for {set count 0} {$count < 4} {incr count} {
            set k [expr {$beta0 * (1.0 + $lambda * $vds) * $rbl}]
            set a [expr {$k * $n / 2.0}]
            set b [expr {$k * $vov + 1.0}]
            set discriminant [expr {$b * $b - 4.0 * $a * $vbl}]
            if {$discriminant < 0} {
                set triode 0
                break
            }
            set vds [expr {($b - sqrt($discriminant)) / (2.0 * $a)}]
        }
        if {!$triode || $vds > $vov / $n} {
            set saturated [expr {$beta0 * $vov * $vov / (2.0 * $n)}]
            set vds [expr {($vbl - $saturated * $rbl) / (1.0 + $saturated * $rbl * $lambda)}]
        }
        lappend currents [expr {($vbl - $vds) / $rbl}]
        set margin [expr {$vov / $n - $vds}]
        if {$spare eq "" || $margin < $spare} {
            set spare $margin
        }
    }
    set smallest ""
    for {set k 0} {$k < [llength $currents] - 1} {incr k} {
        set step [expr {[lindex $currents $k] - [lindex $currents $k+1]}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
        }
    }
    set power [expr {1e6 * $vdd * ([lindex $entries 0 0] + [lindex $currents 0])}]
    return [list $smallest $power $spare $height]
}

# figures over every corner and temperature, each {step power mn1_spare mn2_spare height}:
# the least step, the greatest power and the least spares and height
proc sweep::combine {figures} {
    lassign [lindex $figures 0] worst power mn1_spare mn2_spare height
    foreach entry [lrange $figures 1 end] {
        lassign $entry step drawn mn1 mn2 over
        set worst [expr {min($worst, $step)}]
        set power [expr {max($power, $drawn)}]
        set mn1_spare [expr {min($mn1_spare, $mn1)}]
        set mn2_spare [expr {min($mn2_spare, $mn2)}]
        set height [expr {min($height, $over)}]
    }
    return [list $worst $power $mn1_spare $mn2_spare $height]
}

# V_READ of the sweep and the neighbours that the objective reads
proc sweep::grid {trim} {
    set result {}
    foreach vread [vreads] {
        foreach offset [list 0 -$trim $trim] {
            lappend result [format %.3f [expr {$vread + $offset}]]
        }
    }
    return [lsort -real -unique $result]
}

# one slice of the grid; every point that can be drawn within the area limit and whose
# first stage solves at every corner and temperature, as a line of numbers:
# mp1_w mn1_w mn1_l mn2_w mn2_l vread objective worst power mn1_spare mn2_spare height reference area.
# worst is the least step at V_READ, objective the least over V_READ and its neighbours
# at the trim span (no step where a neighbour does not solve), reference the step at the
# reference corner and temperature. The last line counts the points left out.
# report, if given, is called with the points done and planned of the slice.
proc sweep::slice {root devices spec slice slices {report ""}} {
    variable mp1_widths
    variable mp1_length
    variable mn1_widths
    variable mn1_lengths
    variable mn2_widths
    variable mn2_lengths

    set levels [dict get $spec levels]
    set limit [dict get $spec area_um2]
    set trim [dict get $spec trim]
    set vbl [dict get $spec vbl]
    set rbl [dict get $spec rbl]
    set points [points $spec]
    set reference [lsearch -exact $points [list [size::reference_corner $spec] [size::reference_temp $spec]]]
    set grid [grid $trim]
    set wanted [vreads]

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

    set geometries [dict size $mn2_table]
    set index 0
    set planned 0
    foreach mp1_w $mp1_widths {
        foreach mn1_w $mn1_widths {
            foreach mn1_l $mn1_lengths {
                if {[incr index] % $slices == $slice} {
                    incr planned [expr {$geometries * [llength $wanted]}]
                }
            }
        }
    }
    set done 0
    if {$report ne ""} {
        {*}$report $done $planned
    }

    set results {}
    set undrawable 0
    set unsolved 0
    set index 0
    foreach mp1_w $mp1_widths {
        foreach mn1_w $mn1_widths {
            foreach mn1_l $mn1_lengths {
                if {[incr index] % $slices != $slice} {
                    continue
                }
                set sizing [dict create mp1_w $mp1_w mp1_l $mp1_length mn1_w $mn1_w mn1_l $mn1_l \
                    mn2_w [lindex $mn2_widths 0] mn2_l [lindex $mn2_lengths 0]]
                set areas [dict create]
                dict for {geometry mn2s} $mn2_table {
                    lassign $geometry mn2_w mn2_l
                    set area [model::area $root [dict replace $sizing mn2_w $mn2_w mn2_l $mn2_l]]
                    if {$area eq "" || $area > $limit} {
                        incr undrawable [llength $wanted]
                    } else {
                        dict set areas $geometry $area
                    }
                }

                # every V_READ of the grid, with its neighbours
                set worsts [dict create]
                set lines [dict create]
                foreach vread $grid {
                    set firsts {}
                    foreach point $points {
                        lassign $point corner temp
                        set context [model::context $devices $spec $sizing $corner $temp $vread]
                        set first [first_numbers $context $levels]
                        if {$first eq ""} {
                            break
                        }
                        lappend firsts [list {*}$first [dict get $context vdd]]
                    }
                    if {[llength $firsts] != [llength $points]} {
                        if {$vread in $wanted} {
                            incr unsolved [dict size $areas]
                        }
                    } else {
                        dict for {geometry area} $areas {
                            set figures {}
                            foreach first $firsts mn2 [dict get $mn2_table $geometry] {
                                lassign $first entries mn1_spare vdd
                                lassign [second_numbers $mn2 $vdd $vbl $rbl $entries] step power mn2_spare height
                                lappend figures [list $step $power $mn1_spare $mn2_spare $height]
                            }
                            lassign [combine $figures] worst power mn1_spare mn2_spare height
                            dict set worsts $geometry $vread $worst
                            if {$vread in $wanted} {
                                dict set lines $geometry $vread [list $worst $power $mn1_spare $mn2_spare $height \
                                    [lindex $figures $reference 0] $area]
                            }
                        }
                    }
                    if {$vread in $wanted} {
                        incr done $geometries
                        if {$report ne ""} {
                            {*}$report $done $planned
                        }
                    }
                }

                dict for {geometry entries} $lines {
                    lassign $geometry mn2_w mn2_l
                    dict for {vread entry} $entries {
                        set objective [lindex $entry 0]
                        foreach offset [list -$trim $trim] {
                            set neighbour [format %.3f [expr {$vread + $offset}]]
                            set step 0.0
                            if {[dict exists $worsts $geometry $neighbour]} {
                                set step [dict get $worsts $geometry $neighbour]
                            }
                            set objective [expr {min($objective, $step)}]
                        }
                        lassign $entry worst power mn1_spare mn2_spare height step area
                        lappend results [format "%g %g %g %g %g %s %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g" \
                            $mp1_w $mn1_w $mn1_l $mn2_w $mn2_l $vread $objective $worst $power \
                            $mn1_spare $mn2_spare $height $step $area]
                    }
                }
            }
        }
    }
    lappend results [list left_out $undrawable $unsolved]
    return $results
}

# points done on stdout, for size::sweep, at most once a second and at the end
proc sweep::report {done planned} {
    variable reported
    set now [clock milliseconds]
    if {$done == $planned || $done == 0 || $now - $reported >= 1000} {
        puts "progress $done $planned"
        flush stdout
        set reported $now
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    lassign $argv root spec_path slice slices out
    foreach library {common spec device model size} {
        source [file join $root lib pausense $library.tcl]
    }
    if {[catch {
        set spec [spec::load $spec_path]
        set devices [device::load [file join $root model params.tcl]]
        set results [sweep::slice $root $devices $spec $slice $slices sweep::report]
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
