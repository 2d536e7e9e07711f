package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv

# the bench runs its main only as the main script, and argv0 here names this file
source [file join $root benches dac_column.tcl]
set cases [file join $root tests cases dac_column]

# a choice table at 0, 27 and 85 C, every code at a step of 100 nA, 30 uW and 1 V
proc choice {codes} {
    set table [dict create]
    foreach temp {0 27 85} {
        foreach code $codes {
            dict set table $temp $code {100e-9 30e-6 1.0}
        }
    }
    return $table
}

# one code's step and power at the given temperatures
proc at {table code step power {temps {0 27 85}}} {
    foreach temp $temps {
        dict set table $temp $code [list $step $power 1.0]
    }
    return $table
}

# v_read of the given codes at 27 C, in the order given
proc outputs {args} {
    set table [choice [dict keys $args]]
    dict for {code vread} $args {
        dict set table 27 $code [list 100e-9 30e-6 $vread]
    }
    return $table
}

# a whole choice run: at code c and temp t, a step of (100 + c + t) nA, (10 + c + t/100) uW
# and 0.9 + c/100 V
proc choice_values {} {
    set values [dict create]
    foreach temp {0 27 85} {
        for {set code 0} {$code < 32} {incr code} {
            dict set values step_t${temp}_c$code [expr {(100 + $code + $temp) * 1e-9}]
            dict set values power_t${temp}_c$code [expr {(10 + $code + $temp / 100.0) * 1e-6}]
            dict set values vread_t${temp}_c$code [expr {0.9 + $code * 0.01}]
        }
    }
    return $values
}

# the values as a run's log prints them, each element of a value a line, read back as the
# bench reads them
proc logged {name values} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder run.log] w]
    dict for {key printed} $values {
        foreach value $printed {
            puts $channel "$key = $value"
        }
    }
    close $channel
    runs::values $folder
}

# a figures run: 160 nA and 35 uW at the nominal code, 200 nA and 30 uW at the held code,
# margins of 30 % and 25 %, then the given values
proc figures_values {args} {
    set values [dict create margin_nominal 30.0 margin_held 25.0]
    foreach tag {nominal held} step {160e-9 200e-9} power {35e-6 30e-6} {
        for {set row 0} {$row < 8} {incr row} {
            dict set values step_${tag}_r$row $step
            dict set values power_${tag}_r$row $power
        }
    }
    dict merge $values $args
}

proc summary {figures} {
    list [format %.4g [expr {[dict get $figures step_nominal] * 1e9}]] \
        [format %.4g [expr {[dict get $figures step_held] * 1e9}]] \
        [format %.4g [expr {[dict get $figures power_nominal] * 1e6}]] \
        [format %.4g [expr {[dict get $figures power_held] * 1e6}]] \
        [format %.4g [dict get $figures margin]] [format %.4g [dict get $figures gain]]
}

proc inputs {code} {
    lmap line [split [string trimright [dac_column::code_lines $code] \n] \n] {lindex $line end}
}

# code inputs
test dac_column-1.1 {code 0 sets every input to 0 and code 31 every input to the supply} -body {
    list [inputs 0] [inputs 31]
} -result {{0 0 0 0 0} {{$supply} {$supply} {$supply} {$supply} {$supply}}}

test dac_column-1.2 {code 1 and code 16 set the lowest and the highest input alone} -body {
    list [inputs 1] [inputs 16]
} -result {{{$supply} 0 0 0 0} {0 0 0 0 {$supply}}}

test dac_column-1.3 {the lines of code 22, one alter an input} -body {
    dac_column::code_lines 22
} -result {alter vcode0 dc = 0
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = 0
alter vcode4 dc = $supply
}

test dac_column-1.4 {a code that is not a whole number fails} -body {
    list [catch {dac_column::code_lines 2.5}] [catch {dac_column::code_lines twelve}] [catch {dac_column::code_lines ""}]
} -result {1 1 1}

test dac_column-1.5 {a code outside 0 to 31 fails} -body {
    list [catch {dac_column::code_lines 32}] [catch {dac_column::code_lines -1}]
} -result {1 1}

# the choice run's values
test dac_column-2.1 {step, power and v_read of every code at every temperature} -body {
    set table [dac_column::table [logged full [choice_values]]]
    list [dict keys $table] [dict size [dict get $table 0]] [dict size [dict get $table 85]] \
        [lmap value [dict get $table 27 5] {format %.4g $value}]
} -result {{0 27 85} 32 32 {1.32e-07 1.527e-05 0.95}}

test dac_column-2.2 {a value the run did not print fails} -body {
    set values [choice_values]
    dict unset values power_t27_c13
    dac_column::table [logged unprinted $values]
} -returnCodes error -result {the choice run did not print power_t27_c13 once}

test dac_column-2.3 {a value printed twice fails} -body {
    set values [choice_values]
    dict lappend values vread_t0_c31 1.21
    dac_column::table [logged twice $values]
} -returnCodes error -result {the choice run did not print vread_t0_c31 once}

test dac_column-2.4 {a run without 85 C fails} -body {
    set values [dict filter [choice_values] script {name value} {expr {![string match *_t85_* $name]}}]
    dac_column::table [logged no_85 $values]
} -returnCodes error -result {the choice run did not print step_t85_c0 once}

test dac_column-2.5 {a value that is not a number fails} -body {
    set values [choice_values]
    dict set values step_t0_c4 1,04e-07
    dac_column::table [logged garbled $values]
} -returnCodes error -match glob -result {*garbled printed step_t0_c4 = 1,04e-07, which is not a number}

# code 29 is the last under 40 uW at 85 C, and code 11 gives 1.01 V
test dac_column-2.6 {the held and the nominal code of a whole run} -body {
    set table [dac_column::table [logged whole [choice_values]]]
    list [dac_column::held $table 40e-6] [dac_column::nearest $table 27 1.01]
} -result {{29 1} 11}

# held code
test dac_column-3.1 {the holding code of the largest smallest step, as the lowest and as the highest code} -body {
    list [dac_column::held [at [choice {3 4 5}] 3 150e-9 30e-6] 40e-6] \
        [dac_column::held [at [choice {3 4 5}] 5 150e-9 30e-6] 40e-6]
} -result {{3 1} {5 1}}

test dac_column-3.2 {the smallest step over the temperatures counts, at 0 C and at 85 C} -body {
    set table [at [at [choice {3 4 5}] 5 120e-9 30e-6] 4 200e-9 30e-6]
    list [dac_column::held $table 40e-6] \
        [dac_column::held [at $table 4 90e-9 30e-6 0] 40e-6] \
        [dac_column::held [at $table 4 90e-9 30e-6 85] 40e-6]
} -result {{4 1} {5 1} {5 1}}

test dac_column-3.3 {the largest power over the temperatures counts, at 0 C and at 85 C} -body {
    set table [at [at [choice {3 4 5}] 5 120e-9 30e-6] 4 200e-9 30e-6]
    list [dac_column::held [at $table 4 200e-9 41e-6 0] 40e-6] \
        [dac_column::held [at $table 4 200e-9 41e-6 85] 40e-6]
} -result {{5 1} {5 1}}

test dac_column-3.4 {a code at the limit holds and one just over it does not} -body {
    set table [at [choice {3 4 5}] 5 120e-9 30e-6]
    list [dac_column::held [at $table 4 200e-9 40e-6] 40e-6] \
        [dac_column::held [at $table 4 200e-9 [expr {40e-6 * (1 + 1e-9)}] 27] 40e-6]
} -result {{4 1} {5 1}}

# main divides the limit by 1e6, which gives 40e-6 exactly, the power that a deck
# printing 4.000000000e-05 gives; 40 * 1e-6 would lie just under it
test dac_column-3.5 {a code at 40 uW holds against the limit as main takes it from the limits} -body {
    set limit [lindex [accept::limit [accept::rows [file join $root $dac_column::limits]] read_power_dac] 1]
    set table [at [at [choice {3 4 5}] 5 120e-9 30e-6] 4 200e-9 4.000000000e-05]
    dac_column::held $table [expr {$limit / 1e6}]
} -result {4 1}

test dac_column-3.6 {a tie of the smallest step goes to the lower code, in both orders} -body {
    list [dac_column::held [at [at [choice {7 4 9}] 7 150e-9 30e-6] 4 150e-9 30e-6] 40e-6] \
        [dac_column::held [at [at [choice {4 7 9}] 4 150e-9 30e-6] 7 150e-9 30e-6] 40e-6]
} -result {{4 1} {4 1}}

test dac_column-3.7 {where no code holds, the least power with the flag 0, as the lowest and as the highest code} -body {
    set table [at [at [at [choice {3 4 5}] 3 100e-9 50e-6] 4 300e-9 50e-6] 5 100e-9 50e-6]
    list [dac_column::held [at $table 3 100e-9 45e-6] 40e-6] [dac_column::held [at $table 5 100e-9 45e-6] 40e-6]
} -result {{3 0} {5 0}}

test dac_column-3.8 {where no code holds, the worst power over the temperatures counts} -body {
    set table [at [at [at [choice {3 4 5}] 3 100e-9 45e-6] 4 300e-9 50e-6] 5 100e-9 46e-6]
    list [dac_column::held [at $table 3 100e-9 48e-6 0] 40e-6] [dac_column::held [at $table 3 100e-9 48e-6 85] 40e-6] \
        [dac_column::held $table 40e-6]
} -result {{5 0} {5 0} {3 0}}

test dac_column-3.9 {a tie of the least power goes to the lower code, in both orders} -body {
    list [dac_column::held [at [at [at [choice {6 2 9}] 9 100e-9 50e-6] 6 100e-9 45e-6] 2 100e-9 45e-6] 40e-6] \
        [dac_column::held [at [at [at [choice {2 6 9}] 9 100e-9 50e-6] 2 100e-9 45e-6] 6 100e-9 45e-6] 40e-6]
} -result {{2 0} {2 0}}

test dac_column-3.10 {a code missing at a later temperature fails} -body {
    set table [choice {3 4 5}]
    dict unset table 85 4
    dac_column::held $table 40e-6
} -returnCodes error -result {no figures of code 4 at 85 C}

test dac_column-3.11 {a code missing at the first temperature fails} -body {
    set table [at [choice {3 4 5}] 4 200e-9 30e-6]
    dict unset table 0 4
    dac_column::held $table 40e-6
} -returnCodes error -result {no figures of code 4 at 0 C}

test dac_column-3.12 {a table without 85 C fails} -body {
    set table [at [choice {3 4 5}] 4 200e-9 41e-6 85]
    dac_column::held [dict remove $table 85] 40e-6
} -returnCodes error -match glob -result {*85 C*}

# nominal code
test dac_column-4.1 {the code nearest the nominal, as the first and as the last of the table} -body {
    list [dac_column::nearest [outputs 3 1.005 4 0.98 5 0.95] 27 1.01] \
        [dac_column::nearest [outputs 3 0.95 4 0.98 5 1.005] 27 1.01]
} -result {3 5}

test dac_column-4.2 {v_read at the given temperature counts} -body {
    set table [outputs 3 0.95 4 1.005 5 1.05]
    dict set table 0 3 {100e-9 30e-6 1.01}
    list [dac_column::nearest $table 27 1.01] [dac_column::nearest $table 0 1.01] [dac_column::nearest $table 27.0 1.01]
} -result {4 3 4}

test dac_column-4.3 {a tie goes to the lower code, in both orders} -body {
    list [dac_column::nearest [outputs 3 1.03125 4 0.9 6 0.96875] 27 1.0] \
        [dac_column::nearest [outputs 6 0.96875 4 0.9 3 1.03125] 27 1.0]
} -result {3 3}

test dac_column-4.4 {a temperature the table does not hold fails} -body {
    dac_column::nearest [outputs 3 1.0 4 1.01] 40 1.01
} -returnCodes error -result {no figures at 40 C}

# figures run
test dac_column-5.1 {the smallest steps, the largest powers, the lesser margin and the trim gain} -body {
    summary [dac_column::figures [figures_values]]
} -result {160 200 35 30 25 25}

test dac_column-5.2 {the smallest step and the largest power from row 0 and from row 7} -body {
    list [summary [dac_column::figures [figures_values step_held_r0 150e-9 power_nominal_r7 38e-6]]] \
        [summary [dac_column::figures [figures_values step_nominal_r7 150e-9 power_held_r0 33e-6]]]
} -result {{160 150 38 30 25 -6.25} {150 200 35 33 25 33.33}}

test dac_column-5.3 {the lesser margin, at the nominal and at the held code} -body {
    list [dict get [dac_column::figures [figures_values margin_nominal 12.0]] margin] \
        [dict get [dac_column::figures [figures_values margin_held 31.0 margin_nominal 30.5]] margin]
} -result {12.0 30.5}

test dac_column-5.4 {a step or a margin the run did not print fails} -body {
    set values [figures_values]
    list [catch {dac_column::figures [dict remove $values step_held_r3]} message] $message \
        [catch {dac_column::figures [dict remove $values margin_held]} message] $message
} -result {1 {the figures run did not print step_held_r3 once} 1 {the figures run did not print margin_held once}}

test dac_column-5.5 {a value printed twice fails} -body {
    dac_column::figures [figures_values power_nominal_r7 {35e-6 35e-6}]
} -returnCodes error -result {the figures run did not print power_nominal_r7 once}

test dac_column-5.6 {a smallest nominal step of zero fails and one just above it gives a gain} -body {
    list [catch {dac_column::figures [figures_values step_nominal_r4 0.0]} message] $message \
        [expr {[dict get [dac_column::figures [figures_values step_nominal_r4 1e-15]] gain] > 1e9}]
} -result {1 {the smallest step at the nominal code is 0.0 nA, so no trim gain can be taken} 1}

# nominal V_READ
test dac_column-6.1 {v_read_bias of a bias file and of the committed cells} -body {
    list [dac_column::nominal_bias [file join $cases bias]] [string is double -strict [dac_column::nominal_bias $root]]
} -result {1.02 1}

test dac_column-6.2 {a bias file without v_read_bias fails} -body {
    dac_column::nominal_bias [file join $cases no_bias]
} -returnCodes error -match glob -result {*/no_bias/cells/bias.spice does not set v_read_bias once as a number}

test dac_column-6.3 {a garbled v_read_bias fails} -body {
    dac_column::nominal_bias [file join $cases garbled_bias]
} -returnCodes error -match glob -result {*/garbled_bias/cells/bias.spice does not set v_read_bias once as a number}

test dac_column-6.4 {a folder without a bias file fails} -body {
    dac_column::nominal_bias [makeDirectory no_cells]
} -returnCodes error -match glob -result {cannot read */no_cells/cells/bias.spice}

# ngspice takes the last of two .param lines of one name, and nominal_bias the first
test dac_column-6.5 {a bias file that sets v_read_bias twice fails} -body {
    dac_column::nominal_bias [file join $cases bias_twice]
} -returnCodes error -match glob -result {*bias_twice/cells/bias.spice *v_read_bias*}


# the row of the choice
test dac_column-7.1 {the row that the choice run printed} -body {
    list [dac_column::choice_row {choice_row 0}] [dac_column::choice_row {choice_row 7}]
} -result {0 7}

test dac_column-7.2 {a missing, repeated, garbled or outside row fails} -body {
    lmap values {{} {choice_row {0 0}} {choice_row 0.5} {choice_row 8} {choice_row -1}} {
        catch {dac_column::choice_row $values}
    }
} -result {1 1 1 1 1}

proc outputs_of {step} {
    set values {}
    foreach temp {0 27 85} {
        for {set code 0} {$code < 32} {incr code} {
            lappend values output_t${temp}_c$code [expr {0.9 + $step * $code + $temp * 1e-5}]
        }
    }
    dac_column::outputs $values
}

test dac_column-7.3 {the choice deck finds the busiest row at the coldest, highest output and sweeps it at every output} -body {
    set deck [dac_column::choice_deck header.spice cells.spice [outputs_of 0.01]]
    list [regexp -all {alter vrb[0-7] dc = 0\nop\n} $deck] [regexp {echo "choice_row = \$row"} $deck] \
        [regexp -all {dc rlev\$row 5k 20k 1k} $deck] [regexp {option temp = 0\nalter vforce dc = 1.21\n} $deck] \
        [regexp {xdac} $deck] [regexp -all {alter vforce dc = 1.21085\ndc rlev} $deck]
} -result {8 1 96 1 0 1}

test dac_column-7.4 {the outputs of every code and temperature, and a missing one fails} -body {
    set outputs [outputs_of 0.01]
    set values {}
    foreach temp {0 27 85} {
        for {set code 0} {$code < 32} {incr code} {
            if {$temp != 85 || $code != 9} {
                lappend values output_t${temp}_c$code 1.0
            }
        }
    }
    list [dict get $outputs 27 3] [catch {dac_column::outputs $values} message] $message
} -result {0.93027 1 {the output run did not print output_t85_c9 once}}


test dac_column-7.5 {the output deck sweeps the two low bits from each fourth code and names every code once} -body {
    set deck [dac_column::output_deck header.spice cells.spice]
    set names [regexp -all -inline {print (output_t\d+_c\d+)} $deck]
    list [regexp -all {dc vcode0 0 \$supply \$supply vcode1 0 \$supply \$supply} $deck] \
        [llength [lsort -unique [lmap {match name} $names {set name}]]] \
        [regexp {let output_t85_c31 = v\(output\)\[3\]} $deck] [regexp {\nop\n} $deck]
} -result {24 96 1 0}

cleanupTests
