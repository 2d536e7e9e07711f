# square-law parameters fitted to single-device sweeps of the kit's sg13_hv models

package require math::optimize

namespace eval fit {
    variable geometries {
        nmos {widths {0.5 1 2 4 8 10} lengths {0.45 0.5 1 2 3 4 6 8}}
        pmos {widths {0.5 1 2 4 8} lengths {0.4 0.5 0.7 1 1.4 2}}
    }
    # gate sweep {first last step}, drain and body biases, as magnitudes
    variable sweep {
        gate {0.5 1.3 0.05}
        drains {0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1.0 1.3}
        bodies {0 0.3 0.6 -0.3}
    }
    # the mismatch is taken from derivatives along the gate sweep, and a 50 mV step overstates
    # the slope of a square law by 8 % at 0.1 V of overdrive
    variable mismatch_sweep {
        gate {0.5 1.3 0.01}
        drains {0.02 0.05 0.1 0.2 0.3 0.6 1.0 1.3}
        bodies {0}
    }

    # points from this far above the estimated threshold are fitted
    variable margin 0.1
    # drain voltages up to this belong to the low set, where MN2 and MP1 work
    variable low_drain 0.3
    variable iterations 400
    variable largest_phi 3.0

    variable mismatch_sizes {{1 1} {4 4}}
    variable samples 40
    variable seeds {nmos 1 pmos 2}
    variable passes 4
}

proc fit::library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    if {![file readable $path]} {
        error "no hv MOS corner library at $path"
    }
    return $path
}

# nmos sources and bulks sit at 0 V; a pmos is swept with negative gate and drain
proc fit::sign {kind} {
    switch -- $kind {
        nmos {return 1}
        pmos {return -1}
    }
    error "device kind $kind is not nmos or pmos"
}

# one deck of parallel devices on common gate, drain and bulk, each drain through its own source
proc fit::deck {kind section temp devices sweep {extra {}} {draws 0}} {
    set sign [sign $kind]
    set lines [list "* single sg13_hv_$kind devices at $section and [format %g $temp] C, written by pausense fit"]
    lappend lines ".lib [library] $section" {*}$extra ".temp [format %g $temp]"
    lappend lines "vg g 0 0" "vd d 0 0" "vb b 0 0"
    set names {vg vd vb}
    set index 0
    foreach device $devices {
        lassign $device w l
        incr index
        lappend lines "vd$index d d$index 0" "xd$index d$index g 0 b sg13_hv_$kind w=${w}u l=${l}u"
        lappend names i_$index
    }
    set bulk_values {}
    foreach body [dict get $sweep bodies] {
        lappend bulk_values [expr {-$sign * $body}]
    }
    set drain_values {}
    foreach drain [dict get $sweep drains] {
        lappend drain_values [expr {$sign * $drain}]
    }
    lassign [dict get $sweep gate] first last step
    lappend lines .control "set numdgt=10" \
        "foreach bulk $bulk_values" "alter vb dc=\$bulk" \
        "foreach drain $drain_values" "alter vd dc=\$drain" \
        "dc vg [expr {$sign * $first}] [expr {$sign * $last}] [expr {$sign * $step}]" \
        "let point = 0" "while point < length(v(g))" \
        "let vg = v(g)\[point\]" "let vd = v(d)\[point\]" "let vb = v(b)\[point\]"
    for {set index 1} {$index <= [llength $devices]} {incr index} {
        lappend lines "let i_$index = i(vd$index)\[point\]"
    }
    lappend lines "print $names" "let point = point + 1" end "destroy all" end end

    # the threshold shift and mobility factor that each mismatch instance drew
    if {$draws} {
        for {set index 1} {$index <= [llength $devices]} {incr index} {
            lappend lines "let delvto_$index = @n.xd$index.nsg13_hv_$kind\[delvto\]" \
                "let factuo_$index = @n.xd$index.nsg13_hv_$kind\[factuo\]" \
                "print delvto_$index factuo_$index"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# points {vgs vds vsb current} of each device printed by a deck, as magnitudes
proc fit::points {values kind count sweep {extras {}}} {
    set sign [sign $kind]
    lassign [dict get $sweep gate] first last step
    set expected [expr {(round(($last - $first) / $step) + 1) * [llength [dict get $sweep drains]] \
        * [llength [dict get $sweep bodies]]}]
    set names {vg vd vb}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names i_$index
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the deck printed no $name"
        }
        set printed [llength [dict get $values $name]]
        if {$printed != $expected} {
            error "the deck printed [pausense::count $printed value] of $name, not $expected"
        }
    }
    dict for {name list} $values {
        if {$name ni $names && $name ni $extras} {
            error "the deck printed $name, which it should not"
        }
        # runs::values lets nan and inf through
        foreach value $list {
            if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value] \
                    || abs($value) > 1e30} {
                error "the deck printed $name = $value, which is not a finite number"
            }
        }
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        set device {}
        foreach vg [dict get $values vg] vd [dict get $values vd] vb [dict get $values vb] \
                current [dict get $values i_$index] {
            set current [expr {$sign * $current}]
            if {$current <= 0} {
                error "device $index carries [format %g $current] A at V_G [format %g $vg] V, V_D [format %g $vd] V, V_B [format %g $vb] V"
            }
            lappend device [list [expr {$sign * $vg}] [expr {$sign * $vd}] [expr {-$sign * $vb}] $current]
        }
        lappend result $device
    }
    return $result
}

# points split by body bias, keyed by V_SB rounded to the millivolt
proc fit::by_body {points} {
    set groups [dict create]
    foreach point $points {
        # adding 0.0 turns -0.0 into 0.0
        dict lappend groups [format %.3f [expr {[lindex $point 2] + 0.0}]] $point
    }
    return $groups
}

# threshold from the steepest segment of sqrt(I_D) against V_GS at the largest V_DS
proc fit::estimate {points} {
    set top [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    set sweep [lsort -real -index 0 [lmap point $points {
        if {abs([lindex $point 1] - $top) > 1e-6} continue
        set point
    }]]
    if {[llength $sweep] < 3} {
        error "too few gate points at V_DS $top V to estimate a threshold"
    }
    set steepest 0.0
    foreach below [lrange $sweep 0 end-1] above [lrange $sweep 1 end] {
        lassign $below gate_low - - current_low
        lassign $above gate_high - - current_high
        set slope [expr {(sqrt($current_high) - sqrt($current_low)) / ($gate_high - $gate_low)}]
        if {$slope > $steepest} {
            set steepest $slope
            set threshold [expr {($gate_low + $gate_high - (sqrt($current_low) + sqrt($current_high)) / $slope) / 2.0}]
        }
    }
    if {$steepest <= 0} {
        error "sqrt(I_D) never rises with V_GS at V_DS $top V"
    }
    return $threshold
}

# points at least the margin above a threshold, weighted so that the low and high drain sets
# count the same
proc fit::region {points threshold} {
    variable margin
    variable low_drain
    set low {}
    set high {}
    foreach point $points {
        if {[lindex $point 0] < $threshold + $margin - 1e-9} {
            continue
        }
        if {[lindex $point 1] <= $low_drain + 1e-9} {
            lappend low $point
        } else {
            lappend high $point
        }
    }
    if {[llength $low] < 4 || [llength $high] < 4} {
        error "the region above [format %.3f $threshold] V holds [llength $low] low and [llength $high] high drain points, fewer than 4"
    }
    set weights {}
    foreach point $low {
        lappend weights [expr {0.5 / [llength $low]}]
    }
    foreach point $high {
        lappend weights [expr {0.5 / [llength $high]}]
    }
    list [concat $low $high] $weights
}

# nelderMead stops on a relative spread of costs, which a perfect fit reaches only after hundreds
# of iterations. the floor of 1e-6 makes the test absolute there and moves no minimum
proc fit::floored {objective args} {
    expr {[{*}$objective {*}$args] + 1e-6}
}

proc fit::minimize {what objective start scale} {
    variable iterations
    set result [math::optimize::nelderMead [list fit::floored $objective] $start -scale $scale \
        -ftol 1e-9 -maxiter $iterations]
    if {[dict get $result status] ne "ok"} {
        error "the fit of $what did not converge within $iterations iterations"
    }
    return [dict get $result x]
}

# weighted squared relative error, with beta and beta*lambda solved in closed form for a
# threshold and slope factor; returns {cost beta lambda}
proc fit::project {points weights threshold slope} {
    set unit [dict create vt $threshold kp 1.0 n $slope lambda 0.0 gamma 0.0 phi 1.0 w 1.0 l 1.0]
    set suu 0.0
    set suv 0.0
    set svv 0.0
    set su 0.0
    set sv 0.0
    set sw 0.0
    foreach point $points weight $weights {
        lassign $point vgs vds - current
        set u [expr {[device::current $unit $vgs $vds 0.0] / $current}]
        set v [expr {$u * $vds}]
        set suu [expr {$suu + $weight * $u * $u}]
        set suv [expr {$suv + $weight * $u * $v}]
        set svv [expr {$svv + $weight * $v * $v}]
        set su [expr {$su + $weight * $u}]
        set sv [expr {$sv + $weight * $v}]
        set sw [expr {$sw + $weight}]
    }
    set determinant [expr {$suu * $svv - $suv * $suv}]
    if {$determinant <= 1e-12 * $suu * $svv} {
        return {1e9 0 0}
    }
    set a [expr {($su * $svv - $sv * $suv) / $determinant}]
    set b [expr {($suu * $sv - $suv * $su) / $determinant}]
    if {$a <= 0} {
        return {1e9 0 0}
    }
    set cost [expr {$a * $a * $suu + 2 * $a * $b * $suv + $b * $b * $svv - 2 * $a * $su - 2 * $b * $sv + $sw}]
    list $cost $a [expr {$b / $a}]
}

proc fit::project_cost {points weights threshold slope} {
    if {$slope < 0.5 || $slope > 5.0} {
        return 1e9
    }
    lindex [project $points $weights $threshold $slope] 0
}

# vt, kp, n and lambda of one device at zero body bias
proc fit::square_law {what points weights w l start} {
    lassign [minimize $what [list fit::project_cost $points $weights] [list $start 1.4] {0.05 0.1}] \
        threshold slope
    lassign [project $points $weights $threshold $slope] cost beta lambda
    if {$cost >= 1e9} {
        error "the fit of $what found no positive current factor"
    }
    if {$slope < 0.51 || $slope > 4.9} {
        error "the fit of $what put the slope factor at [format %.3f $slope], on its bound"
    }
    dict create vt $threshold kp [expr {$beta * $l / $w}] n $slope lambda $lambda
}

# threshold at one body bias with the current factor, slope factor and lambda held
proc fit::shifted_cost {points weights params threshold} {
    dict set params vt $threshold
    set cost 0.0
    foreach point $points weight $weights {
        lassign $point vgs vds - current
        set cost [expr {$cost + $weight * ([device::current $params $vgs $vds 0.0] / $current - 1.0) ** 2}]
    }
    return $cost
}

# gamma solved in closed form for a phi; returns {cost gamma}
proc fit::body_gamma {shifts phi} {
    set sxx 0.0
    set sxy 0.0
    set syy 0.0
    dict for {vsb shift} $shifts {
        set x [expr {sqrt($phi + $vsb) - sqrt($phi)}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $shift}]
        set syy [expr {$syy + $shift * $shift}]
    }
    list [expr {$syy - $sxy * $sxy / $sxx}] [expr {$sxy / $sxx}]
}

proc fit::body_cost {shifts lowest phi} {
    variable largest_phi
    if {$phi + $lowest < 0.05 || $phi > $largest_phi} {
        return 1e9
    }
    lindex [body_gamma $shifts $phi] 0
}

# gamma and phi from threshold shifts keyed by V_SB; phi stays 50 mV above the most negative V_SB
proc fit::body {what shifts} {
    variable largest_phi
    set shifts [dict remove $shifts 0.0]
    if {[dict size $shifts] < 2} {
        error "the body effect of $what needs shifts at two body biases, not [dict size $shifts]"
    }
    set lowest [tcl::mathfunc::min 0.0 {*}[dict keys $shifts]]
    lassign [minimize "the body effect of $what" [list fit::body_cost $shifts $lowest] 0.8 0.2] phi
    if {$phi + $lowest < 0.06 || $phi > 0.99 * $largest_phi} {
        error "the body effect of $what put phi at [format %.3f $phi] V, on its bound"
    }
    lassign [body_gamma $shifts $phi] cost gamma
    dict create gamma $gamma phi $phi
}

# relative errors {error vgs vds vsb} of a model over points
proc fit::errors {params points} {
    lmap point $points {
        lassign $point vgs vds vsb current
        list [expr {[device::current $params $vgs $vds $vsb] / $current - 1.0}] $vgs $vds $vsb
    }
}

# the error of largest magnitude with its point, and the median magnitude
proc fit::summary {errors} {
    if {[llength $errors] == 0} {
        error "no errors to summarize"
    }
    set magnitudes [lmap entry $errors {
        lreplace $entry 0 0 [expr {abs([lindex $entry 0])}]
    }]
    set worst [lindex [lsort -real -decreasing -index 0 $magnitudes] 0]
    list $worst [median [lmap entry $magnitudes {lindex $entry 0}]]
}

# every parameter of one device and the errors of its model in the low, high and body sets
proc fit::transistor {what points w l} {
    variable low_drain
    set groups [by_body $points]
    if {![dict exists $groups 0.000]} {
        error "$what has no points at zero body bias"
    }
    set zero [dict get $groups 0.000]
    set estimate [estimate $zero]
    lassign [region $zero $estimate] fitted weights
    set params [square_law $what $fitted $weights $w $l $estimate]
    dict set params w $w
    dict set params l $l
    dict set params gamma 0.0
    dict set params phi 1.0

    set shifts [dict create 0.0 0.0]
    set body_points {}
    dict for {key group} $groups {
        if {$key eq "0.000"} {
            continue
        }
        set estimate [estimate $group]
        lassign [region $group $estimate] chosen chosen_weights
        lassign [minimize "$what at V_SB $key V" [list fit::shifted_cost $chosen $chosen_weights $params] \
            [list $estimate] 0.02] threshold
        dict set shifts [expr {double($key)}] [expr {$threshold - [dict get $params vt]}]
        lappend body_points {*}$chosen
    }
    set params [dict merge $params [body $what $shifts]]

    set low {}
    set high {}
    foreach entry [errors $params $fitted] {
        if {[lindex $entry 2] <= $low_drain + 1e-9} {
            lappend low $entry
        } else {
            lappend high $entry
        }
    }
    dict create params $params low $low high $high body [errors $params $body_points]
}

# fitted rows {w l vt kp n lambda gamma phi} of one deck, and the errors of every device
proc fit::table {values kind sweep} {
    variable geometries
    set devices {}
    foreach w [dict get $geometries $kind widths] {
        foreach l [dict get $geometries $kind lengths] {
            lappend devices [list $w $l]
        }
    }
    set rows {}
    set errors {low {} high {} body {}}
    foreach device $devices points [points $values $kind [llength $devices] $sweep] {
        lassign $device w l
        set result [transistor "$kind $w/$l" $points $w $l]
        set row [list $w $l]
        foreach column $::device::columns {
            lappend row [format %.6g [dict get $result params $column]]
        }
        lappend rows $row
        foreach group {low high body} {
            foreach entry [dict get $result $group] {
                dict lappend errors $group [linsert $entry 1 $w $l]
            }
        }
    }
    dict create rows $rows errors $errors
}

proc fit::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a deviation needs two values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

proc fit::median {values} {
    set sorted [lsort -real $values]
    if {[llength $sorted] == 0} {
        error "a median needs a value"
    }
    set half [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $half]
    }
    expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}
}

proc fit::key {point} {
    format %.4f,%.4f [lindex $point 0] [lindex $point 1]
}

# first and second derivatives of ln(I_D) along each gate sweep, {slope curvature} by key;
# the ends take one-sided slopes and the curvature of their neighbour
proc fit::sensitivity {points} {
    set sweeps [dict create]
    foreach point $points {
        dict lappend sweeps [format %.4f [lindex $point 1]] $point
    }
    set result [dict create]
    dict for {drain sweep} $sweeps {
        set sweep [lsort -real -index 0 $sweep]
        set last [expr {[llength $sweep] - 1}]
        if {$last < 2} {
            error "the gate sweep at V_DS $drain V holds fewer than three points"
        }
        for {set index 0} {$index <= $last} {incr index} {
            set below [lindex $sweep [expr {max($index - 1, 0)}]]
            set above [lindex $sweep [expr {min($index + 1, $last)}]]
            set slope [expr {log([lindex $above 3] / [lindex $below 3]) / ([lindex $above 0] - [lindex $below 0])}]
            set middle [expr {min(max($index, 1), $last - 1)}]
            lassign [lindex $sweep $middle-1] gate_low - - current_low
            lassign [lindex $sweep $middle] gate - - current
            lassign [lindex $sweep $middle+1] gate_high - - current_high
            set curvature [expr {(log($current_high / $current) / ($gate_high - $gate) \
                - log($current / $current_low) / ($gate - $gate_low)) / (($gate_high - $gate_low) / 2.0)}]
            dict set result [key [lindex $sweep $index]] [list $slope $curvature]
        }
    }
    return $result
}

# every sample against the mean of its size, ln(I / I_mean) = ln(1 + dbeta/beta) - s dvt + c dvt^2 / 2
# with s and c the slope and curvature of ln(I_mean) along V_GS, solved by weighted least squares
# over the region of use of the mean, with the square term taken from the previous pass. a square
# law fitted to each sample was tried first and traded part of the threshold shift for current factor
proc fit::spread {what samples w l} {
    variable passes
    set count [llength $samples]
    set mean [lindex $samples 0]
    for {set index 0} {$index < [llength $mean]} {incr index} {
        set sum 0.0
        foreach points $samples {
            set sum [expr {$sum + [lindex $points $index 3]}]
        }
        lset mean $index 3 [expr {$sum / $count}]
    }
    lassign [region $mean [estimate $mean]] chosen weights
    set derivatives [sensitivity $mean]
    set positions [dict create]
    set index 0
    foreach point $mean {
        dict set positions [key $point] $index
        incr index
    }

    set thresholds {}
    set betas {}
    foreach points $samples {
        set shift 0.0
        for {set pass 0} {$pass < $passes} {incr pass} {
            set s11 0.0
            set s12 0.0
            set s22 0.0
            set y1 0.0
            set y2 0.0
            foreach point $chosen weight $weights {
                set key [key $point]
                set index [dict get $positions $key]
                lassign [dict get $derivatives $key] slope curvature
                set x [expr {-$slope}]
                set y [expr {log([lindex $points $index 3] / [lindex $mean $index 3]) - $curvature * $shift * $shift / 2.0}]
                set s11 [expr {$s11 + $weight}]
                set s12 [expr {$s12 + $weight * $x}]
                set s22 [expr {$s22 + $weight * $x * $x}]
                set y1 [expr {$y1 + $weight * $y}]
                set y2 [expr {$y2 + $weight * $x * $y}]
            }
            set determinant [expr {$s11 * $s22 - $s12 * $s12}]
            if {$determinant <= 1e-12 * $s11 * $s22} {
                error "the mismatch of $what cannot separate threshold and current factor"
            }
            set factor [expr {($y1 * $s22 - $y2 * $s12) / $determinant}]
            set shift [expr {($s11 * $y2 - $s12 * $y1) / $determinant}]
        }
        lappend betas [expr {exp($factor) - 1.0}]
        lappend thresholds $shift
    }
    lassign [deviation $thresholds] - sigma_vt
    lassign [deviation $betas] - sigma_beta
    if {$sigma_vt <= 0 || $sigma_beta <= 0} {
        error "the samples of $what do not differ"
    }
    set root [expr {sqrt($w * $l)}]
    dict create avt [expr {$sigma_vt * $root}] abeta [expr {$sigma_beta * $root}] \
        sigma_vt $sigma_vt sigma_beta $sigma_beta
}

# Pelgrom coefficients over the mismatch sizes as the rms of each size's, with those of the
# threshold shift and mobility factor that the instances drew beside them
proc fit::pelgrom {values kind sweep} {
    variable mismatch_sizes
    variable samples
    set count [expr {$samples * [llength $mismatch_sizes]}]
    set extras {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend extras delvto_$index factuo_$index
    }
    set all [points $values $kind $count $sweep $extras]
    set all [lmap points $all {dict get [by_body $points] 0.000}]
    set result [dict create sizes {}]
    set squares {avt {} abeta {}}
    set first 0
    foreach size $mismatch_sizes {
        lassign $size w l
        set spread [spread "$kind $w/$l" [lrange $all $first [expr {$first + $samples - 1}]] $w $l]
        set root [expr {sqrt($w * $l)}]
        foreach name {delvto factuo} {
            set drawn {}
            for {set index [expr {$first + 1}]} {$index <= $first + $samples} {incr index} {
                if {![dict exists $values ${name}_$index] || [llength [dict get $values ${name}_$index]] != 1} {
                    error "the mismatch deck of $kind printed no single ${name}_$index"
                }
                lappend drawn [dict get $values ${name}_$index]
            }
            lassign [deviation $drawn] - sigma
            dict set spread drawn_$name [expr {$sigma * $root}]
        }
        incr first $samples
        dict lappend result sizes [list $w $l $spread]
        foreach name {avt abeta} {
            dict lappend squares $name [expr {[dict get $spread $name] ** 2}]
        }
    }
    foreach name {avt abeta} {
        set list [dict get $squares $name]
        dict set result $name [expr {sqrt([tcl::mathop::+ {*}$list] / [llength $list])}]
    }
    return $result
}

proc fit::folder {root name} {
    file join $root build pausense fit $name
}

proc fit::percent {value} {
    format %.1f [expr {100.0 * $value}]
}

proc fit::where {entry} {
    lassign $entry - w l vgs vds vsb
    format "%s/%s at %.2f, %.2f, %.2f V" $w $l $vgs $vds [expr {$vsb + 0.0}]
}

# the model file as text, after its first line
proc fit::text {model notes worsts pelgrom_notes} {
    variable samples
    variable sweep
    variable margin
    variable low_drain
    set gate [lindex [dict get $sweep gate] 1]
    set drains [dict get $sweep drains]
    set bodies [lmap body [dict get $sweep bodies] {
        if {$body == 0} continue
        set body
    }]
    set text ""
    append text "# relative error of the square law (%) over V_GS from $margin V above the threshold to $gate V,\n"
    append text "# worst and median, at V_DS [lindex $drains 0] to $low_drain V (low) and above to [lindex $drains end] V (high)\n"
    append text "# without body bias, and at V_SB [join $bodies {, }] V over both (body)\n"
    append text "#                        low         high        body\n"
    foreach line $notes {
        append text "# $line\n"
    }
    append text "#\n# worst points (w/l, V_GS, V_DS, V_SB)\n"
    dict for {kind corners} $worsts {
        dict for {corner temperatures} $corners {
            dict for {temp groups} $temperatures {
                set places {}
                foreach group {low high body} {
                    lappend places "$group [where [dict get $groups $group]]"
                }
                append text [format "# %-5s %-8s %4s C  %s\n" $kind $corner $temp [join $places {, }]]
            }
        }
    }
    append text "#\n# mismatch over [pausense::count $samples sample] each at mos_tt_mismatch and 27 C, sigma of vt and beta,\n"
    append text "# the coefficients measured and those of the drawn delvto and factuo\n"
    foreach line $pelgrom_notes {
        append text "# $line\n"
    }

    append text "\nset model {\n"
    foreach kind {nmos pmos} {
        append text "    $kind {\n"
        foreach key {widths lengths columns pelgrom} {
            append text "        $key {[dict get $model $kind $key]}\n"
        }
        append text "        tables {\n"
        dict for {corner temperatures} [dict get $model $kind tables] {
            append text "            $corner {\n"
            dict for {temp rows} $temperatures {
                append text "                $temp {\n"
                foreach row $rows {
                    append text "                    {$row}\n"
                }
                append text "                }\n"
            }
            append text "            }\n"
        }
        append text "        }\n"
        append text "    }\n"
    }
    append text "}\n"
}

proc fit::main {root spec spec_path} {
    variable geometries
    variable sweep
    variable mismatch_sweep
    variable mismatch_sizes
    variable samples
    variable seeds

    # decks
    set jobs {}
    set plan {}
    foreach kind {nmos pmos} {
        set devices {}
        foreach w [dict get $geometries $kind widths] {
            foreach l [dict get $geometries $kind lengths] {
                lappend devices [list $w $l]
            }
        }
        foreach corner [dict get $spec corners] {
            set section mos_[dict get [spec::corner $spec $corner] process]
            foreach temp [dict get $spec temperatures] {
                set folder [folder $root ${kind}_${corner}_[format %g $temp]]
                lappend jobs $folder [deck $kind $section $temp $devices $sweep]
                lappend plan $kind $corner $temp $folder
            }
        }
        set devices {}
        foreach size $mismatch_sizes {
            lappend devices {*}[lrepeat $samples $size]
        }
        set folder [folder $root mismatch_$kind]
        lappend jobs $folder [deck $kind mos_tt_mismatch 27 $devices $mismatch_sweep \
            [list ".param mm_ok=1" ".options seed=[dict get $seeds $kind]"] 1]
        dict set mismatch $kind $folder
    }
    runs::run $jobs "pausense fit"

    # square law at every corner and temperature
    set model [dict create]
    foreach kind {nmos pmos} {
        dict set model $kind widths [dict get $geometries $kind widths]
        dict set model $kind lengths [dict get $geometries $kind lengths]
        dict set model $kind columns $::device::columns
    }
    set notes {}
    set worsts [dict create]
    foreach {kind corner temp folder} $plan {
        set result [table [runs::values $folder] $kind $sweep]
        set temp [format %g $temp]
        dict set model $kind tables $corner $temp [dict get $result rows]
        set line [format "%-5s %-8s %4s C" $kind $corner $temp]
        foreach group {low high body} {
            lassign [summary [dict get $result errors $group]] worst median
            append line [format "  %5s %4s" [percent [lindex $worst 0]] [percent $median]]
            dict set worsts $kind $corner $temp $group $worst
        }
        lappend notes $line
    }

    # mismatch
    set pelgrom_notes {}
    foreach kind {nmos pmos} {
        set result [pelgrom [runs::values [dict get $mismatch $kind]] $kind $mismatch_sweep]
        dict set model $kind pelgrom [dict create \
            avt [format %.4g [dict get $result avt]] abeta [format %.4g [dict get $result abeta]]]
        foreach entry [dict get $result sizes] {
            lassign $entry w l spread
            lappend pelgrom_notes [format "%-5s %s/%s  %5.2f mV %6.3f %%  %5.2f mV um %6.3f %%um  drawn %5.2f mV um %6.3f %%um" \
                $kind $w $l [expr {1e3 * [dict get $spread sigma_vt]}] [expr {1e2 * [dict get $spread sigma_beta]}] \
                [expr {1e3 * [dict get $spread avt]}] [expr {1e2 * [dict get $spread abeta]}] \
                [expr {1e3 * [dict get $spread drawn_delvto]}] [expr {1e2 * [dict get $spread drawn_factuo]}]]
        }
        lappend pelgrom_notes [format "%-5s rms of both sizes       %5.2f mV um %6.3f %%um" $kind \
            [expr {1e3 * [dict get $result avt]}] [expr {1e2 * [dict get $result abeta]}]]
    }
    device::check $model

    set path [file join $root model params.tcl]
    pausense::write_file $path "# written by pausense fit from [pausense::relative $root $spec_path]; do not edit" \
        [text $model $notes $worsts $pelgrom_notes]
    puts "pausense fit: wrote [pausense::relative $root $path]"
}
