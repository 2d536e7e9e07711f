package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fit]
source [file join $root lib pausense device.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# beta = 100 uA/V2 * 2 / 1 = 200 uA/V2
set params {vt 0.5 kp 1e-4 n 1.5 lambda 0.1 gamma 0.5 phi 0.8 w 2.0 l 1.0}
set small [device::load [file join $cases model_small.tcl]]

# current
# V_OV 0.5 V, V_DSAT 0.333 V; 200u * (0.5 * 0.1 - 1.5 * 0.1^2 / 2) * (1 + 0.1 * 0.1) = 8.585 uA
test device-1.1 {triode current} -body {
    near [device::current $params 1.0 0.1 0] 8.585e-6
} -result 1

# 200u * 0.5^2 / (2 * 1.5) * (1 + 0.1 * 0.5) = 17.5 uA
test device-1.2 {saturated current} -body {
    near [device::current $params 1.0 0.5 0] 17.5e-6
} -result 1

# at V_DSAT = 1/3 V both forms give 200u * 0.25 / 3 * (1 + 0.1 / 3) = 17.2222 uA
test device-1.3 {current is continuous at V_DSAT} -body {
    set vdsat [device::vdsat $params 1.0 0]
    list [near $vdsat [expr {0.5 / 1.5}]] \
        [near [device::current $params 1.0 [expr {$vdsat - 1e-9}] 0] 17.2222222e-6 1e-6] \
        [near [device::current $params 1.0 [expr {$vdsat + 1e-9}] 0] 17.2222222e-6 1e-6]
} -result {1 1 1}

test device-1.4 {no current at and below threshold} -body {
    list [device::current $params 0.5 0.1 0] [device::current $params 0.45 0.5 0] \
        [device::vdsat $params 0.5 0] [expr {[device::current $params 0.5001 0.1 0] > 0}]
} -result {0.0 0.0 0.0 1}

# vt 0.5 + 0.5 * (sqrt(1.1) - sqrt(0.8)) = 0.577191 V, V_OV 0.422809 V, V_DSAT 0.281873 V
# 200u * (0.422809 * 0.1 - 0.0075) * 1.01 = 7.025745 uA
test device-1.5 {body effect} -body {
    list [near [device::current $params 1.0 0.1 0.3] 7.025745263e-6] \
        [near [device::vdsat $params 1.0 0.3] 0.2818727809]
} -result {1 1}

# gamma 0.8 and phi 0.5: vt 0.5 + 0.8 * (sqrt(0.8) - sqrt(0.5)) = 0.649856 V, 5.557902 uA
test device-1.6 {gamma and phi swapped give another current} -body {
    set swapped [dict merge $params {gamma 0.8 phi 0.5}]
    near [device::current $swapped 1.0 0.1 0.3] 5.557902177e-6
} -result 1

# vt 0.5 + 0.5 * (sqrt(0.5) - sqrt(0.8)) = 0.406 V, 200u * (0.594 * 0.1 - 0.0075) * 1.01 = 10.4769 uA
test device-1.7 {forward body bias} -body {
    near [device::current $params 1.0 0.1 -0.3] 10.47693614e-6
} -result 1

test device-1.8 {width over length, not length over width} -body {
    set square [dict merge $params {w 1.0 l 2.0}]
    near [expr {[device::current $params 1.0 0.5 0] / [device::current $square 1.0 0.5 0]}] 4.0
} -result 1

# n 1.2 and lambda 0.1 against n 0.1 and lambda 1.2 at V_DS 0.5 V, saturated at 200u * 0.25 / 2.4 * 1.05
# = 21.875 uA, and in triode below V_DSAT = 5 V at 200u * (0.5 * 0.5 - 0.1 * 0.5^2 / 2) * 1.6 = 76 uA
test device-1.9 {slope factor and lambda in their places} -body {
    list [near [device::current [dict merge $params {n 1.2 lambda 0.1}] 1.0 0.5 0] 21.875e-6] \
        [near [device::current [dict merge $params {n 0.1 lambda 1.2}] 1.0 0.5 0] 76e-6]
} -result {1 1}

test device-1.10 {gate and drain in their places} -body {
    list [near [device::current $params 1.0 0.1 0] 8.585e-6] [device::current $params 0.1 1.0 0]
} -result {1 0.0}

test device-1.11 {negative V_DS is an error} -body {
    device::current $params 1.0 -0.01 0
} -returnCodes error -result {V_DS of -0.01 V is negative}

test device-1.12 {V_SB below -phi is an error} -body {
    device::current $params 1.0 0.1 -0.81
} -returnCodes error -match glob -result {V_SB of -0.81 V is below -phi*}

# table
test device-2.1 {a fitted geometry returns its own row} -body {
    device::at $small nmos typical 27 4 1
} -result {vt 0.52 kp 0.00011 n 1.5 lambda 0.18 gamma 0.55 phi 0.85 w 4.0 l 1.0}

# 2 um lies halfway between 1 and 4 um in log scale
test device-2.2 {halfway in width} -body {
    set params [device::at $small nmos typical 27 2 1]
    list [near [dict get $params vt] 0.51] [near [dict get $params kp] 1.05e-4] [near [dict get $params lambda] 0.19]
} -result {1 1 1}

test device-2.3 {halfway in length} -body {
    set params [device::at $small nmos typical 27 1 2]
    list [near [dict get $params vt] 0.52] [near [dict get $params kp] 0.95e-4] [near [dict get $params lambda] 0.125]
} -result {1 1 1}

test device-2.4 {halfway in both} -body {
    set params [device::at $small nmos typical 27 2 2]
    list [near [dict get $params vt] 0.53] [near [dict get $params n] 1.3875] [near [dict get $params phi] 0.875] \
        [dict get $params w] [dict get $params l]
} -result {1 1 1 2.0 2.0}

# 1.5 um is log(1.5) / log(4) = 0.2925 of the way from 1 um
test device-2.5 {a quarter of the way in log scale} -body {
    set params [device::at $small pmos typical 27 1 1.5]
    near [dict get $params vt] [expr {0.60 + 0.04 * log(1.5) / log(4)}]
} -result 1

test device-2.6 {a width above the largest takes the largest width's values} -body {
    set wide [device::at $small nmos typical 27 8 4]
    set largest [device::at $small nmos typical 27 4 4]
    list [expr {[dict remove $wide w] eq [dict remove $largest w]}] [dict get $wide w]
} -result {1 8.0}

test device-2.7 {the table's edges are inside} -body {
    list [dict get [device::at $small nmos typical 27 1 4] vt] [dict get [device::at $small nmos typical 27.0 1 1] vt]
} -result {0.54 0.5}

test device-2.8 {a width below the smallest} -body {
    device::at $small nmos typical 27 0.99 1
} -returnCodes error -result {width 0.99 um is below the smallest fitted nmos width of 1 um}

test device-2.9 {a length below the smallest} -body {
    device::at $small nmos typical 27 1 0.99
} -returnCodes error -result {length 0.99 um is below the smallest fitted nmos length of 1 um}

test device-2.10 {a length above the largest} -body {
    device::at $small pmos typical 27 1 4.04
} -returnCodes error -result {length 4.04 um is above the largest fitted pmos length of 4 um}

test device-2.11 {a corner that was not fitted} -body {
    device::at $small nmos slow 27 1 1
} -returnCodes error -result {corner slow was not fitted for nmos}

test device-2.12 {a temperature that was not fitted} -body {
    device::at $small nmos typical 85 1 1
} -returnCodes error -result {temperature 85 C was not fitted for nmos at typical}

test device-2.13 {an unknown kind} -body {
    device::at $small jfet typical 27 1 1
} -returnCodes error -result {device kind jfet is not one of nmos, pmos}

test device-2.14 {Pelgrom coefficients} -body {
    list [device::pelgrom $small nmos] [device::pelgrom $small pmos]
} -result {{0.007 0.005} {0.0045 0.004}}

# model files that must fail
test device-3.1 {missing model} -body {
    device::load [file join $cases no_such_model.tcl]
} -returnCodes error -match glob -result {cannot read the device model *no_such_model.tcl}

foreach {number name message} {
    2 model_empty.tcl "*does not load: can't read \"model\"*"
    3 model_short_row.tcl "*nmos typical 27 C has a row of 7 values"
    4 model_not_a_number.tcl "*row 1/4 is 'nan', not a number"
    5 model_swapped_rows.tcl "*has the row of 4/1 where 1/4 belongs"
    6 model_no_pelgrom.tcl "*pmos has no pelgrom"
    7 model_garbled.tcl "*does not load: missing close-brace"
} {
    test device-3.$number "$name fails" -body {
        device::load [file join $cases $name]
    } -returnCodes error -match glob -result $message
}

cleanupTests
