package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fit]
set scratch [file join $root build tests fit]
foreach library {common spec runs device fit} {
    source [file join $root lib pausense $library.tcl]
}
# sweep and parameters of the made-up logs
source [file join $cases make_cases.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# values as a fit deck of several devices prints them, made by device::current
proc printed {kind devices sweep {noise 0.0}} {
    set sign [fit::sign $kind]
    lassign [dict get $sweep gate] first last step
    set values [dict create vg {} vd {} vb {}]
    expr {srand(11)}
    foreach body [dict get $sweep bodies] {
        foreach drain [dict get $sweep drains] {
            for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
                set vgs [expr {$first + $index * $step}]
                dict lappend values vg [expr {$sign * $vgs}]
                dict lappend values vd [expr {$sign * $drain}]
                dict lappend values vb [expr {-$sign * $body + 0.0}]
                set number 0
                foreach params $devices {
                    incr number
                    set current [expr {max([device::current $params $vgs $drain $body], 1e-13)}]
                    set current [expr {$current * (1.0 + $noise * (2.0 * rand() - 1.0))}]
                    dict lappend values i_$number [expr {$sign * $current}]
                }
            }
        }
    }
    return $values
}

proc recovered {params expected tolerance} {
    set result {}
    foreach key {vt kp n lambda gamma phi} {
        if {![near [dict get $params $key] [dict get $expected $key] $tolerance]} {
            lappend result "$key [dict get $params $key]"
        }
    }
    return $result
}

set known {vt 0.55 kp 1.2e-4 n 1.45 lambda 0.08 gamma 0.6 phi 0.9 w 4.0 l 2.0}

# recovery of known parameters
test fit-1.1 {parameters back from their own currents} -body {
    set points [lindex [fit::points [printed nmos [list $known] $fit::sweep] nmos 1 $fit::sweep] 0]
    recovered [dict get [fit::transistor test $points 4.0 2.0] params] $known 1e-5
} -result {}

# 1 % of noise on every current, uniform and with a fixed seed
test fit-1.2 {parameters back from noisy currents} -body {
    set points [lindex [fit::points [printed nmos [list $known] $fit::sweep 0.01] nmos 1 $fit::sweep] 0]
    set params [dict get [fit::transistor test $points 4.0 2.0] params]
    list [near [dict get $params vt] 0.55 0.01] [near [dict get $params kp] 1.2e-4 0.02] \
        [near [dict get $params n] 1.45 0.02] [near [dict get $params lambda] 0.08 0.1] \
        [near [dict get $params gamma] 0.6 0.05] [near [dict get $params phi] 0.9 0.1]
} -result {1 1 1 1 1 1}

test fit-1.3 {a made-up nmos log} -body {
    set points [lindex [fit::points [runs::values [file join $cases good]] nmos 1 $cases::sweep] 0]
    recovered [dict get [fit::transistor test $points 4.0 2.0] params] $cases::params 1e-5
} -result {}

test fit-1.4 {a made-up pmos log, printed with negative gate, drain and current} -body {
    set points [lindex [fit::points [runs::values [file join $cases pmos_good]] pmos 1 $cases::sweep] 0]
    recovered [dict get [fit::transistor test $points 4.0 2.0] params] $cases::params 1e-5
} -result {}

test fit-1.5 {errors of an exact model are nil} -body {
    set points [lindex [fit::points [printed nmos [list $known] $fit::sweep] nmos 1 $fit::sweep] 0]
    set result [fit::transistor test $points 4.0 2.0]
    set worst {}
    foreach group {low high body} {
        lappend worst [expr {[lindex [fit::summary [dict get $result $group]] 0 0] < 1e-5}]
    }
    set worst
} -result {1 1 1}

# logs that must fail
test fit-2.1 {missing log} -body {
    runs::values [file join $cases no_such_run]
} -returnCodes error -match glob -result {no log in *no_such_run}

foreach {number name message} {
    2 empty "the deck printed no vg"
    3 cut_short "the deck printed 179 values of i_1, not 180"
    4 cut_at_print "the deck printed 179 values of vg, not 180"
    5 not_a_number "* printed i_1 = nan, which is not a number"
    6 overflow "* printed vg = 1.0e+999, which is not a number"
    7 no_current "the deck printed no i_1"
    8 wrong_sign "device 1 carries -1e-06 A at V_G 0.5 V, V_D 0.02 V, V_B 0 V"
    9 extra_name "the deck printed i_2, which it should not"
} {
    test fit-2.$number "$name log fails" -body {
        fit::points [runs::values [file join $cases $name]] nmos 1 $cases::sweep
    } -returnCodes error -match glob -result $message
}

test fit-2.10 {a log of fewer devices than the deck holds} -body {
    fit::points [runs::values [file join $cases good]] nmos 2 $cases::sweep
} -returnCodes error -result {the deck printed no i_2}

test fit-2.11 {no hv corner library in a kit that is not there} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
} -body {
    fit::library
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {no hv MOS corner library at */nokit/ihp-sg13g2/*/cornerMOShv.lib}

# worst, median and threshold
test fit-3.1 {worst error by magnitude, in both orders} -body {
    set errors {{0.1 a} {-0.3 b} {0.2 c} {0.29 d}}
    list [fit::summary $errors] [fit::summary [lreverse $errors]]
} -result {{{0.3 b} 0.245} {{0.3 b} 0.245}}

test fit-3.2 {median of odd and even counts} -body {
    list [fit::summary {{0.1 a} {-0.05 b} {0.4 c}}] [fit::median {3 1 2}] [fit::median {4 1 3 2}]
} -result {{{0.4 c} 0.1} 2 2.5}

test fit-3.3 {no errors to summarize} -body {
    fit::summary {}
} -returnCodes error -result {no errors to summarize}

# sqrt(I) = 0.01 * (V_GS - 0.6) above 0.6 V, given in rising and in falling order
test fit-3.4 {threshold from the steepest sqrt(I), in both orders} -body {
    set points {}
    foreach vgs {0.5 0.6 0.7 0.8 0.9 1.0} {
        lappend points [list $vgs 1.3 0.0 [expr {max(1e-4 * ($vgs - 0.6) ** 2, 1e-14)}]]
    }
    list [near [fit::estimate $points] 0.6] [near [fit::estimate [lreverse $points]] 0.6]
} -result {1 1}

test fit-3.5 {threshold from the last segment when it is the steepest} -body {
    set points {}
    foreach vgs {0.5 0.6 0.7} current {1e-8 4e-8 1e-6} {
        lappend points [list $vgs 1.3 0.0 $current]
    }
    # (0.65 - (sqrt(4e-8) + sqrt(1e-6)) / 2 / 0.008) = 0.575
    near [fit::estimate $points] 0.575
} -result 1

test fit-3.6 {threshold from the first segment when it is the steepest} -body {
    set points {}
    foreach vgs {0.5 0.6 0.7} current {1e-8 1e-6 1.5e-6} {
        lappend points [list $vgs 1.3 0.0 $current]
    }
    # (0.55 - (sqrt(1e-8) + sqrt(1e-6)) / 2 / 0.009) = 0.48889
    near [fit::estimate $points] 0.488888889
} -result 1

# the margin is 0.1 V, a point exactly on it is fitted and one 1 mV below is not
test fit-3.7 {region of use starts at the margin} -body {
    set points {}
    foreach vgs {0.699 0.7 0.8 0.9 1.0} {
        foreach vds {0.1 0.3 0.4 1.3} {
            lappend points [list $vgs $vds 0.0 1e-6]
        }
    }
    lassign [fit::region $points 0.6] chosen weights
    list [llength $chosen] [lsort -unique -real [lmap point $chosen {lindex $point 0}]] \
        [near [tcl::mathop::+ {*}$weights] 1.0] [lsort -unique $weights]
} -result {16 {0.7 0.8 0.9 1.0} 1 0.0625}

# 0.3 V belongs to the low set and 0.4 V to the high one, 2 low points against 6 high points
test fit-3.8 {low and high drain sets weigh the same} -body {
    set points {}
    foreach vgs {0.7 0.8 0.9 1.0} {
        lappend points [list $vgs 0.3 0.0 1e-6] [list $vgs 0.4 0.0 1e-6] [list $vgs 1.3 0.0 1e-6]
    }
    lappend points {0.7 0.2 0.0 1e-6} {0.8 0.2 0.0 1e-6}
    lassign [fit::region $points 0.6] chosen weights
    list [llength $chosen] [near [lindex $weights 0] [expr {0.5 / 6}]] [near [lindex $weights end] [expr {0.5 / 8}]]
} -result {14 1 1}

test fit-3.9 {too few points above the threshold} -body {
    set points {}
    foreach vgs {0.5 0.6 0.7 0.8 0.9} {
        lappend points [list $vgs 0.1 0.0 1e-6] [list $vgs 1.3 0.0 1e-6]
    }
    fit::region $points 0.6
} -returnCodes error -result {the region above 0.600 V holds 3 low and 3 high drain points, fewer than 4}

test fit-3.10 {four points of each set are enough} -body {
    set points {}
    foreach vgs {0.5 0.6 0.7 0.8 0.9 1.0} {
        lappend points [list $vgs 0.1 0.0 1e-6] [list $vgs 1.3 0.0 1e-6]
    }
    llength [lindex [fit::region $points 0.6] 0]
} -result 8

test fit-3.11 {a fit that does not converge within its count fails} -setup {
    set saved $fit::iterations
    set fit::iterations 3
} -body {
    set points [lindex [fit::points [printed nmos [list $known] $fit::sweep] nmos 1 $fit::sweep] 0]
    fit::transistor test $points 4.0 2.0
} -cleanup {
    set fit::iterations $saved
} -returnCodes error -result {the fit of test did not converge within 3 iterations}

# the cost is held above 1e9 outside 0.5 to 5, where a device of n 6 drives the fit
test fit-3.12 {a slope factor on its bound fails} -body {
    set steep [dict merge $known {n 6.0}]
    set points [lindex [fit::points [printed nmos [list $steep] $fit::sweep] nmos 1 $fit::sweep] 0]
    fit::transistor test $points 4.0 2.0
} -returnCodes error -match glob -result {the fit of test put the slope factor at *, on its bound}

# body effect
test fit-4.1 {gamma and phi back from their shifts} -body {
    set shifts {}
    foreach vsb {0.3 0.6 -0.3} {
        dict set shifts $vsb [expr {0.45 * (sqrt(0.7 + $vsb) - sqrt(0.7))}]
    }
    set result [fit::body test $shifts]
    list [near [dict get $result gamma] 0.45 1e-4] [near [dict get $result phi] 0.7 1e-4]
} -result {1 1}

test fit-4.2 {one body bias is too few} -body {
    fit::body test {0.0 0.0 0.3 0.05}
} -returnCodes error -result {the body effect of test needs shifts at two body biases, not 1}

# shifts in proportion to V_SB want phi without bound
test fit-4.3 {phi on its bound fails} -body {
    fit::body test {0.3 0.03 0.6 0.06 -0.3 -0.03}
} -returnCodes error -match glob -result {the body effect of test put phi at * V, on its bound}

# mismatch
# ten samples of known threshold and current-factor shifts, at 2/2 um
test fit-5.1 {sigma of threshold and current factor from samples} -body {
    set shifts {-0.006 0.002 0.0045 -0.0015 0.0005 0.0075 -0.0035 0.001 -0.005 0.003}
    set factors {0.004 -0.006 0.002 0.008 -0.001 -0.009 0.003 0.005 -0.004 0.0}
    set devices {}
    foreach shift $shifts factor $factors {
        lappend devices [dict merge $known [list vt [expr {0.55 + $shift}] kp [expr {1.2e-4 * (1 + $factor)}] \
            w 2.0 l 2.0 lambda 0.0]]
    }
    set samples [fit::points [printed nmos $devices $fit::mismatch_sweep] nmos 10 $fit::mismatch_sweep]
    set samples [lmap points $samples {dict get [fit::by_body $points] 0.000}]
    set spread [fit::spread test $samples 2.0 2.0]
    lassign [fit::deviation $shifts] - sigma_vt
    lassign [fit::deviation $factors] - sigma_beta
    list [near [dict get $spread sigma_vt] $sigma_vt 0.01] [near [dict get $spread sigma_beta] $sigma_beta 0.03] \
        [near [dict get $spread avt] [expr {2 * $sigma_vt}] 0.01]
} -result {1 1 1}

# the offsets of each sample against the mean of the samples, as fit::spread hands them to
# fit::deviation, beside those worked by hand from the drawn shifts and factors; the fit's own
# bias from the curvature of the mean curve stays below 5 % of the drawn spread
test fit-5.6 {each sample's threshold and current-factor offsets from the mean of the samples} -setup {
    rename fit::deviation fit::deviation_kept
    proc fit::deviation {values} {
        lappend ::deviations $values
        fit::deviation_kept $values
    }
    set ::deviations {}
} -body {
    set shifts {-0.006 0.002 0.0045 -0.0015 0.0005 0.0075 -0.0035 0.001 -0.005 0.003}
    set factors {0.004 -0.006 0.002 0.008 -0.001 -0.009 0.003 0.005 -0.004 0.0}
    set devices {}
    foreach shift $shifts factor $factors {
        lappend devices [dict merge $known [list vt [expr {0.55 + $shift}] kp [expr {1.2e-4 * (1 + $factor)}] \
            w 2.0 l 2.0 lambda 0.0]]
    }
    set samples [fit::points [printed nmos $devices $fit::mismatch_sweep] nmos 10 $fit::mismatch_sweep]
    set samples [lmap points $samples {dict get [fit::by_body $points] 0.000}]
    set spread [fit::spread test $samples 2.0 2.0]
    if {[llength $::deviations] != 2} {
        error "fit::spread took [llength $::deviations] deviations, not those of the thresholds and current factors"
    }
    lassign $::deviations fitted_shifts fitted_betas

    set mean_shift [expr {[tcl::mathop::+ {*}$shifts] / 10.0}]
    set mean_factor [expr {[tcl::mathop::+ {*}$factors] / 10.0}]
    set hand_shifts [lmap shift $shifts {expr {$shift - $mean_shift}}]
    set hand_betas [lmap factor $factors {expr {(1 + $factor) / (1 + $mean_factor) - 1}}]
    lassign [fit::deviation_kept $hand_shifts] - sigma_vt
    lassign [fit::deviation_kept $hand_betas] - sigma_beta
    set far {}
    foreach fitted $fitted_shifts hand $hand_shifts {
        if {abs($fitted - $hand) > 0.05 * $sigma_vt} {
            lappend far "shift $fitted for $hand"
        }
    }
    foreach fitted $fitted_betas hand $hand_betas {
        if {abs($fitted - $hand) > 0.05 * $sigma_beta} {
            lappend far "current factor $fitted for $hand"
        }
    }
    list $far [near [dict get $spread abeta] [expr {2 * $sigma_beta}] 0.01] [near [dict get $spread avt] [expr {2 * $sigma_vt}] 0.01]
} -cleanup {
    rename fit::deviation {}
    rename fit::deviation_kept fit::deviation
} -result {{} 1 1}

test fit-5.2 {samples that do not differ} -body {
    set samples [fit::points [printed nmos [lrepeat 3 $known] $fit::mismatch_sweep] nmos 3 $fit::mismatch_sweep]
    set samples [lmap points $samples {dict get [fit::by_body $points] 0.000}]
    fit::spread test $samples 4.0 2.0
} -returnCodes error -result {the samples of test do not differ}

# three samples at each size, the 1/1 ones 6 mV apart and the 4/4 ones 1.5 mV apart, which is the
# same coefficient of 6 mV um, and with current factors 0.2 % apart
proc samples {} {
    global known
    set devices {}
    foreach size {{1 1} {4 4}} step {0.006 0.0015} {
        lassign $size w l
        foreach index {-1 0 1} {
            lappend devices [dict merge $known [list vt [expr {0.55 + $index * $step}] \
                kp [expr {1.2e-4 * (1 - $index * 0.002)}] w $w l $l lambda 0.0]]
        }
    }
    set values [printed nmos $devices $fit::mismatch_sweep]
    for {set index 1} {$index <= 6} {incr index} {
        dict set values delvto_$index [expr {$index * 0.001}]
        dict set values factuo_$index 1.0
    }
    return $values
}

test fit-5.4 {Pelgrom coefficients over both sizes, with the draws beside them} -setup {
    set saved $fit::samples
    set fit::samples 3
} -body {
    set result [fit::pelgrom [samples] nmos $fit::mismatch_sweep]
    lassign [dict get $result sizes] small large
    list [near [dict get $result avt] 0.006 0.01] [near [dict get [lindex $small 2] sigma_vt] 0.006 0.01] \
        [near [dict get [lindex $large 2] sigma_vt] 0.0015 0.01] [near [dict get [lindex $small 2] drawn_delvto] 0.001] \
        [near [dict get [lindex $large 2] drawn_delvto] 0.004]
} -cleanup {
    set fit::samples $saved
} -result {1 1 1 1 1}

test fit-5.5 {a draw that was not printed} -setup {
    set saved $fit::samples
    set fit::samples 3
} -body {
    fit::pelgrom [dict remove [samples] factuo_5] nmos $fit::mismatch_sweep
} -cleanup {
    set fit::samples $saved
} -returnCodes error -result {the mismatch deck of nmos printed no single factuo_5}

test fit-5.3 {a deviation needs two values} -body {
    fit::deviation {0.1}
} -returnCodes error -result {a deviation needs two values, not 1}

# decks
test fit-6.1 {nmos deck} -body {
    set sweep {gate {0.5 1.3 0.05} drains {0.1 1.3} bodies {0 0.3}}
    set deck [split [fit::deck nmos mos_ss 85 {{2 0.5} {4 8}} $sweep] \n]
    list [lindex $deck 0] [string match "*cornerMOShv.lib mos_ss" [lindex $deck 1]] [lindex $deck 2] \
        [lsearch -all -inline $deck x*] [lsearch -inline $deck "foreach bulk*"] [lsearch -inline $deck "foreach drain*"] \
        [lsearch -inline $deck "dc *"] [lsearch -inline $deck "let delvto*"]
} -result {{* single sg13_hv_nmos devices at mos_ss and 85 C, written by pausense fit} 1 {.temp 85}\
    {{xd1 d1 g 0 b sg13_hv_nmos w=2u l=0.5u} {xd2 d2 g 0 b sg13_hv_nmos w=4u l=8u}} {foreach bulk 0 -0.3}\
    {foreach drain 0.1 1.3} {dc vg 0.5 1.3 0.05} {}}

test fit-6.2 {pmos deck sweeps below its source and prints its draws} -body {
    set sweep {gate {0.5 1.3 0.01} drains {0.05 1.3} bodies {0 0.3}}
    set deck [split [fit::deck pmos mos_tt_mismatch 27 {{1 1}} $sweep {".param mm_ok=1" ".options seed=2"} 1] \n]
    list [lrange $deck 2 3] [lsearch -inline $deck "foreach bulk*"] [lsearch -inline $deck "foreach drain*"] \
        [lsearch -inline $deck "dc *"] [lsearch -inline $deck "let delvto_1*"]
} -result {{{.param mm_ok=1} {.options seed=2}} {foreach bulk 0 0.3} {foreach drain -0.05 -1.3}\
    {dc vg -0.5 -1.3 -0.01} {let delvto_1 = @n.xd1.nsg13_hv_pmos[delvto]}}

# table and model file of a 2 by 2 geometry grid on the short sweep
test fit-7.1 {fitted rows in geometry order, written and read back} -setup {
    set saved $fit::geometries
    set fit::geometries {nmos {widths {1 4} lengths {1 4}} pmos {widths {1 4} lengths {1 4}}}
} -body {
    set model [dict create]
    set worsts [dict create]
    foreach kind {nmos pmos} {
        set devices {}
        set offset 0.0
        foreach geometry {{1 1} {1 4} {4 1} {4 4}} {
            lassign $geometry w l
            lappend devices [dict merge $known [list vt [expr {0.50 + $offset}] w $w l $l]]
            set offset [expr {$offset + 0.01}]
        }
        set result [fit::table [printed $kind $devices $cases::sweep] $kind $cases::sweep]
        dict set model $kind [dict create widths {1 4} lengths {1 4} columns $device::columns \
            pelgrom {avt 0.007 abeta 0.005} tables [dict create typical [dict create 27 [dict get $result rows]]]]
        foreach group {low high body} {
            dict set worsts $kind typical 27 $group [lindex [fit::summary [dict get $result errors $group]] 0]
        }
    }
    set path [file join $scratch params.tcl]
    pausense::write_file $path "# written by tests/fit.test" [fit::text $model {} $worsts {}]
    set loaded [device::load $path]
    set params [device::at $loaded nmos typical 27 4 1]
    list [near [dict get $params vt] 0.52 1e-5] [near [dict get $params kp] 1.2e-4 1e-5] \
        [near [dict get [device::at $loaded pmos typical 27 1 4] vt] 0.51 1e-5] \
        [near [dict get [device::at $loaded nmos typical 27 2 4] vt] 0.52 1e-5]
} -cleanup {
    set fit::geometries $saved
} -result {1 1 1 1}

# the header names the body biases of the sweep other than zero, in their order
test fit-7.2 {the written header names the body biases other than 0 V} -body {
    set text [fit::text {nmos {widths {} lengths {} columns {} pelgrom {} tables {}} pmos {widths {} lengths {} columns {} pelgrom {} tables {}}} {} {} {}]
    lindex [split $text \n] 2
} -result {# without body bias, and at V_SB 0.3, 0.6, -0.3 V over both (body)}

test fit-7.3 {the committed model names the same body biases} -body {
    set channel [open [file join $root model params.tcl]]
    set lines [split [read $channel] \n]
    close $channel
    lindex $lines 3
} -result {# without body bias, and at V_SB 0.3, 0.6, -0.3 V over both (body)}

# the fitted model in the working tree
set model_path [file join $root model params.tcl]

test fit-8.1 {model/params.tcl names its generator} -body {
    set channel [open $model_path]
    set line [gets $channel]
    close $channel
    set line
} -result {# written by pausense fit from spec/read_path.tcl; do not edit}

test fit-8.2 {model/params.tcl holds every corner and temperature of the specification} -body {
    set model [device::load $model_path]
    set spec [spec::load [file join $root spec read_path.tcl]]
    set missing {}
    foreach kind {nmos pmos} {
        foreach corner [dict get $spec corners] {
            foreach temp [dict get $spec temperatures] {
                if {[catch {device::at $model $kind $corner $temp 1 0.5}]} {
                    lappend missing "$kind $corner $temp"
                }
            }
        }
    }
    set missing
} -result {}

# the kit draws 7 and 4.5 mV um, and 0.5 and 0.4 %um of mobility to which the 3 nm width and length
# mismatch adds, so the current factor may come out higher
test fit-8.3 {Pelgrom coefficients near the kit's} -body {
    set model [device::load $model_path]
    set result {}
    foreach kind {nmos pmos} avt {0.007 0.0045} abeta {0.005 0.004} {
        lassign [device::pelgrom $model $kind] measured_avt measured_abeta
        set ratio_avt [expr {$measured_avt / $avt}]
        set ratio_abeta [expr {$measured_abeta / $abeta}]
        lappend result [expr {$ratio_avt > 0.7 && $ratio_avt < 1.4}] [expr {$ratio_abeta > 0.7 && $ratio_abeta < 2.0}]
    }
    set result
} -result {1 1 1 1}

# one fresh operating point of each read-stage device at typical and 27 C, against the model:
# MN1 3/1.5 saturated between fitted geometries, MN2 4/4 in triode with its body 0.3 V below
# its source, MP1 2/0.5 in triode
test fit-9.1 {fitted model against a fresh ngspice run} -body {
    set folder [file join $scratch fresh]
    set deck [join [list "* fresh operating points against model/params.tcl, written by tests/fit.test" \
        ".lib [fit::library] mos_tt" ".temp 27" \
        "vg1 g1 0 0.9" "vd1 d1 0 0.8" "xmn1 d1 g1 0 0 sg13_hv_nmos w=3u l=1.5u" \
        "vg2 g2 0 1.0" "vd2 d2 0 0.2" "vb2 b2 0 -0.3" "xmn2 d2 g2 0 b2 sg13_hv_nmos w=4u l=4u" \
        "vs3 s3 0 1.2" "vd3 d3 0 1.1" "xmp1 d3 0 s3 s3 sg13_hv_pmos w=2u l=0.5u" \
        .control "set numdgt=10" op "let i_mn1 = -i(vd1)" "let i_mn2 = -i(vd2)" "let i_mp1 = -i(vs3)" \
        "print i_mn1 i_mn2 i_mp1" .endc .end] \n]
    runs::run [list $folder $deck\n] "fit test"
    set values [runs::values $folder]
    set model [device::load $model_path]
    set mn1 [device::at $model nmos typical 27 3 1.5]
    set mn2 [device::at $model nmos typical 27 4 4]
    set mp1 [device::at $model pmos typical 27 2 0.5]
    set ratios [list \
        [expr {[device::current $mn1 0.9 0.8 0.0] / [dict get $values i_mn1]}] \
        [expr {[device::current $mn2 1.0 0.2 0.3] / [dict get $values i_mn2]}] \
        [expr {[device::current $mp1 1.2 0.1 0.0] / [dict get $values i_mp1]}]]
    set regions [list [expr {0.8 >= [device::vdsat $mn1 0.9 0.0]}] [expr {0.2 < [device::vdsat $mn2 1.0 0.3]}] \
        [expr {0.1 < [device::vdsat $mp1 1.2 0.0]}]]
    list $regions [lmap ratio $ratios {expr {$ratio > 0.75 && $ratio < 1.25}}]
} -result {{1 1 1} {1 1 1}}

cleanupTests
