# square-law model of one read stage: MP1 in triode, MN1 saturated, MN2 in triode behind the termination

namespace eval model {
    variable bisections 60
    variable tolerance 1e-13
}

# root of a decreasing or increasing function on [lo, hi]; no sign change is an error.
# false position keeps the bracket, and halving the value of an end that stays twice
# in a row (Illinois) moves both ends, so the bracket shrinks in about a tenth of the
# steps of plain halving
proc model::bisect {function lo hi} {
    variable bisections
    variable tolerance
    set f_lo [{*}$function $lo]
    set f_hi [{*}$function $hi]
    if {$f_lo == 0.0} {
        return $lo
    }
    if {$f_hi == 0.0} {
        return $hi
    }
    if {($f_lo > 0) == ($f_hi > 0)} {
        error "bisection on \[$lo, $hi\] has no sign change ($f_lo and $f_hi)"
    }
    set kept 0
    for {set count 0} {$count < $bisections && $hi - $lo > $tolerance} {incr count} {
        set middle [expr {($lo * $f_hi - $hi * $f_lo) / ($f_hi - $f_lo)}]
        if {!($middle > $lo && $middle < $hi)} {
            set middle [expr {($lo + $hi) / 2.0}]
        }
        set f_middle [{*}$function $middle]
        if {$f_middle == 0.0} {
            return $middle
        }
        if {($f_middle > 0) == ($f_lo > 0)} {
            set lo $middle
            set f_lo $f_middle
            if {$kept == 1} {
                set f_hi [expr {$f_hi / 2.0}]
            }
            set kept 1
        } else {
            set hi $middle
            set f_hi $f_middle
            if {$kept == -1} {
                set f_lo [expr {$f_lo / 2.0}]
            }
            set kept -1
        }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# device parameters and bias of one sizing at one corner and temperature
proc model::context {devices spec sizing corner temp vread} {
    set vdd [dict get [spec::corner $spec $corner] vdd]
    set context [dict create vdd $vdd vread $vread vbl [dict get $spec vbl] rbl [dict get $spec rbl] \
        vsb 0.0 corner $corner temp $temp]
    foreach {name kind} {mp1 pmos mn1 nmos mn2 nmos} {
        dict set context $name [device::at $devices $kind $corner $temp \
            [dict get $sizing ${name}_w] [dict get $sizing ${name}_l]]
    }
    return $context
}

# V_SD of MP1 that carries current; MP1's gate is at 0 V and its source at vdd.
# returns "" where MP1 cannot carry it below vsd = vdd
proc model::mp1_drop {context current} {
    set p [dict get $context mp1]
    set vdd [dict get $context vdd]
    set beta [expr {[dict get $p kp] * [dict get $p w] / [dict get $p l]}]
    set n [dict get $p n]
    set lambda [dict get $p lambda]
    set vov [expr {$vdd - [dict get $p vt]}]
    if {$vov <= 0} {
        error "MP1 is off at a supply of $vdd V"
    }
    if {$current <= 0} {
        return 0.0
    }

    # triode, with channel-length modulation by a fixed count of substitutions
    set vsd 0.0
    for {set count 0} {$count < 4} {incr count} {
        set reduced [expr {$current / (1.0 + $lambda * $vsd)}]
        set discriminant [expr {$vov * $vov - 2.0 * $n * $reduced / $beta}]
        if {$discriminant < 0} {
            break
        }
        set vsd [expr {($vov - sqrt($discriminant)) / $n}]
    }
    if {$discriminant >= 0} {
        return $vsd
    }

    # saturated; at the edge the triode branch runs out just below V_DSAT, so the
    # drop is held at V_DSAT there to keep it continuous
    set saturated [expr {$beta * $vov * $vov / (2.0 * $n)}]
    set vsd [expr {$vov / $n}]
    if {$lambda > 0 && $current > $saturated} {
        set vsd [expr {max($vsd, ($current / $saturated - 1.0) / $lambda)}]
    }
    if {$vsd > $vdd} {
        return ""
    }
    return $vsd
}

# node B for a first-stage current, or "" where MP1 cannot carry it
proc model::node_b {context resistance current} {
    set drop [mp1_drop $context $current]
    if {$drop eq ""} {
        return ""
    }
    return [expr {[dict get $context vdd] - $drop - $current * $resistance}]
}

# MN1's current less the first-stage current, which falls as the current rises
proc model::balance {context resistance current} {
    set vb [node_b $context $resistance $current]
    if {$vb eq "" || $vb <= 0} {
        return [expr {-$current}]
    }
    set drawn [device::current [dict get $context mn1] [dict get $context vread] $vb 0.0]
    return [expr {$drawn - $current}]
}

# bitline current of MN2 behind the termination, closed form with a fixed count of
# substitutions for channel-length modulation; returns {current vds saturated}.
# a context with clamp 1 holds the bitline at vbl instead
proc model::bitline {context vb} {
    set p [dict get $context mn2]
    set vbl [dict get $context vbl]
    set rbl [dict get $context rbl]
    set vsb [dict get $context vsb]
    set n [dict get $p n]
    set lambda [dict get $p lambda]
    set beta0 [expr {[dict get $p kp] * [dict get $p w] / [dict get $p l]}]
    set vov [expr {$vb - [device::threshold $p $vsb]}]
    if {[dict exists $context clamp] && [dict get $context clamp]} {
        set current [device::current $p $vb $vbl $vsb]
        return [list $current $vbl [expr {$vov > 0 && $vbl >= $vov / $n}]]
    }
    if {$vov <= 0} {
        return [list 0.0 $vbl 0]
    }
    # no real root of the triode branch means that MN2 is saturated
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
    if {$triode && $vds <= $vov / $n} {
        return [list [expr {($vbl - $vds) / $rbl}] $vds 0]
    }

    # saturated: beta vov^2/(2n) (1 + lambda vds) = (vbl - vds)/rbl
    set saturated [expr {$beta0 * $vov * $vov / (2.0 * $n)}]
    set vds [expr {($vbl - $saturated * $rbl) / (1.0 + $saturated * $rbl * $lambda)}]
    return [list [expr {($vbl - $vds) / $rbl}] $vds 1]
}

# one level: first-stage current by bisection, then node voltages and the bitline current
proc model::level {context resistance} {
    set mn1 [dict get $context mn1]
    set vread [dict get $context vread]
    if {$vread <= [dict get $mn1 vt]} {
        error "MN1 is off at V_READ $vread V"
    }
    set vdd [dict get $context vdd]
    set most [device::current [dict get $context mp1] $vdd $vdd 0.0]
    set current [bisect [list model::balance $context $resistance] 0.0 $most]
    set vb [node_b $context $resistance $current]
    if {$vb eq "" || $vb <= 0} {
        error "node B collapses at [format %g $resistance] ohm"
    }
    lassign [bitline $context $vb] bitline vds saturated
    set vdsat1 [device::vdsat $mn1 $vread 0.0]
    set vt2 [device::threshold [dict get $context mn2] [dict get $context vsb]]
    set vdsat2 [device::vdsat [dict get $context mn2] $vb [dict get $context vsb]]
    return [dict create i1 $current vb $vb ibl $bitline vds2 $vds mn2_saturated $saturated \
        mn1_spare [expr {$vb - $vdsat1}] mn2_spare [expr {$vdsat2 - $vds}] vb_over_vt2 [expr {$vb - $vt2}] \
        power [expr {$vdd * ($current + $bitline)}]]
}

# every level of the specification; returns the levels' results and the figures
proc model::levels {context levels} {
    set results {}
    foreach resistance $levels {
        lappend results [level $context $resistance]
    }
    return [list $results [figures $results]]
}

# smallest signed step between neighbouring currents, positive where the current falls,
# and 1 when every step has the same sign
proc model::steps {currents} {
    set smallest ""
    set rising 0
    set falling 0
    for {set k 0} {$k < [llength $currents] - 1} {incr k} {
        set step [expr {[lindex $currents $k] - [lindex $currents $k+1]}]
        if {$step > 0} {
            incr falling
        } elseif {$step < 0} {
            incr rising
        }
        if {$smallest eq "" || abs($step) < abs($smallest)} {
            set smallest $step
        }
    }
    set steps [expr {[llength $currents] - 1}]
    return [list $smallest [expr {$falling == $steps || $rising == $steps}]]
}

# smallest step, sign, read power at the lowest level and the worst margins
proc model::figures {results} {
    lassign [steps [lmap result $results {dict get $result ibl}]] smallest same_sign
    set mn1_spare ""
    set mn2_spare ""
    set vb_over_vt2 ""
    foreach result $results {
        foreach key {mn1_spare mn2_spare vb_over_vt2} {
            set value [dict get $result $key]
            if {[set $key] eq "" || $value < [set $key]} {
                set $key $value
            }
        }
    }
    return [dict create min_step $smallest same_sign $same_sign \
        power [dict get [lindex $results 0] power] i_first [dict get [lindex $results 0] ibl] \
        i_last [dict get [lindex $results end] ibl] \
        mn1_spare $mn1_spare mn2_spare $mn2_spare vb_over_vt2 $vb_over_vt2]
}

# bounding box of the drawn read stage in um2, or "" where the layout cannot draw it;
# the wells and implants overhang the drawing by 0.43 um below and 0.77 um above
proc model::area {root sizing} {
    if {[info commands ::row::stage_size] eq ""} {
        uplevel #0 [list source [file join $root layout row.tcl]]
    }
    if {[catch {row::stage_size $sizing} size]} {
        return ""
    }
    lassign $size width height
    return [expr {$width * ($height + 1.2)}]
}
