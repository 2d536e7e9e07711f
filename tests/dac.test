package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common runs sim netlist accept strobe dac} {
    source [file join $root lib pausense $library.tcl]
}
set scratch [makeDirectory dac_cases]
set cases [file join $root tests cases dac]
set limits_path [file join $root signoff vread_dac.limits.toml]
set limits [dac::limits $limits_path]
testConstraint pdk [info exists env(PDK_ROOT)]
testConstraint ngspice [expr {[info exists env(PDK_ROOT)] && [auto_execok ngspice] ne ""}]
testConstraint cells [file readable [file join $root cells vread_dac.spice]]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# limits of the sizing

test dac-1.1 {the rows of the DAC's limits, in V, V, V, ohm, A and s} -body {
    lmap key {lowest highest step resistance current wake} {format %.6g [dict get $limits $key]}
} -result {0.95 1.1 0.01 20000 2.5e-05 1e-06}

test dac-1.2 {the corners come with the limits} -body {
    lmap name [dict keys [dict get $limits corners]] {
        list $name [dict get $limits corners $name process] [dict get $limits corners $name vdd]
    }
} -result {{typical tt 1.2} {slow ss 1.14} {fast ff 1.26}}

test dac-1.3 {a row with its limit on the wrong side fails and is named} -body {
    dac::limits [file join $cases wrong_side.limits.toml]
} -returnCodes error -match glob -result {*wrong_side.limits.toml: the row highest_code has a max limit, where the sizing takes a min}

test dac-1.4 {limits without a row the sizing takes fail} -body {
    regsub {\[\[spec\]\]\nname = "wake_time"\n} [slurp $limits_path] "\[\[spec\]\]\nname = \"settle_time\"\n" text
    dac::limits [write no_wake.limits.toml $text]
} -returnCodes error -result {the limits hold no row wake_time}

test dac-1.5 {missing limits fail} -body {
    dac::limits [file join $cases none.toml]
} -returnCodes error -match glob -result {cannot read the limits *none.toml}

# best V_READ of the adapt runs

proc adapt {name values} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    foreach {point text} $values {
        file mkdir [file join $folder $point]
        set channel [open [file join $folder $point post.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# nine logs of the nine locked points, best V_READ rising by 10 mV a point
proc adapt_logs {} {
    set values {}
    set vread 1.0
    foreach name {typical slow fast} {
        foreach temp {0 27 85} {
            lappend values ${name}_temp_$temp [format "trim_gain_pct = 24.1\nbest_vread_v = %.4f\nbest_vread_at_end = 0\n" $vread]
            set vread [expr {$vread + 0.01}]
        }
    }
    return $values
}

test dac-2.1 {the best V_READ of every corner and temperature} -body {
    dac::best_vread [adapt complete [adapt_logs]] [dict get $limits corners] {0 27 85}
} -result {typical {0 1.0 27 1.01 85 1.02} slow {0 1.03 27 1.04 85 1.05} fast {0 1.06 27 1.07 85 1.08}}

test dac-2.2 {a point without its log fails and is named} -body {
    set folder [adapt missing [adapt_logs]]
    file delete [file join $folder slow_temp_85 post.log]
    dac::best_vread $folder [dict get $limits corners] {0 27 85}
} -returnCodes error -match glob -result {no adapt run at slow and 85 C (*slow_temp_85/post.log); run make signoff first}

test dac-2.3 {a log printing the best V_READ twice fails} -body {
    set values [adapt_logs]
    dict append values fast_temp_27 "best_vread_v = 1.0900\n"
    dac::best_vread [adapt twice $values] [dict get $limits corners] {0 27 85}
} -returnCodes error -match glob -result {*fast_temp_27/post.log does not print best_vread_v once as a number}

test dac-2.4 {a log without the best V_READ fails} -body {
    set values [adapt_logs]
    dict set values typical_temp_0 "trim_gain_pct = 24.1\n"
    dac::best_vread [adapt none $values] [dict get $limits corners] {0 27 85}
} -returnCodes error -match glob -result {*typical_temp_0/post.log does not print best_vread_v once as a number}

test dac-2.5 {a garbled best V_READ fails} -body {
    set values [adapt_logs]
    dict set values slow_temp_0 "best_vread_v = 1,0500\n"
    dac::best_vread [adapt garbled $values] [dict get $limits corners] {0 27 85}
} -returnCodes error -match glob -result {*slow_temp_0/post.log does not print best_vread_v once as a number}

test dac-2.6 {a best V_READ of inf or nan fails} -body {
    set results {}
    foreach word {inf nan} {
        set values [adapt_logs]
        dict set values slow_temp_0 "best_vread_v = $word\n"
        lappend results [catch {dac::best_vread [adapt $word $values] [dict get $limits corners] {0 27 85}}]
    }
    set results
} -result {1 1}

# span of the taps

proc best {typical slow fast} {
    dict create typical [dict create 0 $typical 27 $typical 85 $typical] \
        slow [dict create 0 $slow 27 $slow 85 $slow] fast [dict create 0 $fast 27 $fast 85 $fast]
}

# 0.94 / 1.26 and 1.11 / 1.14: the lowest code 10 mV under its limit at the highest supply,
# the highest 10 mV over its limit at the lowest
test dac-3.1 {a best V_READ under the highest code leaves the span at the two limits and their edge} -body {
    lmap fraction [dac::fractions $limits [best 1.05 1.05 1.05]] {format %.6f $fraction}
} -result {0.746032 0.973684}

test dac-3.2 {the largest step at the highest supply stays within the margin, also with the best V_READ at the supply} -body {
    lmap vread {1.05 1.2} {
        lassign [dac::fractions $limits [best $vread $vread $vread]] bottom top
        expr {($top - $bottom) * 1.26 / 31 <= 0.95 * 0.010 + 1e-12}
    }
} -result {1 1}

test dac-3.3 {the greatest best V_READ sets the top, whichever corner and temperature come first} -body {
    set forward [dict create typical {0 1.05 27 1.06} slow {27 1.05 0 1.113} fast {0 1.15 27 1.10}]
    set backward [dict create fast {27 1.10 0 1.15} slow {0 1.113 27 1.05} typical {27 1.06 0 1.05}]
    lmap best [list $forward $backward] {format %.6f [lindex [dac::fractions $limits $best] 1]}
} -result {0.976316 0.976316}

# 31 steps at 0.95 of the step limit must span 0.94 / 1.26 to 1.11 / 1.14 of a supply of
# 1.26 V, which a step limit of 9.7400 mV just allows
test dac-3.4 {a step limit just under feasibility fails, just over it holds} -body {
    lmap step {9.739e-3 9.741e-3} {
        catch {dac::fractions [dict replace $limits step $step] [best 1.05 1.05 1.05]}
    }
} -result {1 0}

test dac-3.5 {the refusal names largest_code_step} -body {
    dac::fractions [dict replace $limits step 9.739e-3] [best 1.05 1.05 1.05]
} -returnCodes error -result {largest_code_step: codes from 0.940 V at 1.26 V to 1.110 V at 1.14 V (lowest_code and highest_code) need steps of 9.25 mV, over 0.95 of the limit}

# characterised devices from the printed values of a device run

proc printed {temps args} {
    set values [dict create]
    foreach temp $temps {
        set tag [string map {- m} $temp]
        foreach {name value} {short 700.0 long 6100.0 header 3500.0 footer 1500.0 selector 4000.0 gate 3e-14} {
            dict set values ${name}_$tag [list $value]
        }
    }
    foreach {key value} $args {
        dict set values $key $value
    }
    return $values
}

# 700 ohm at 2 um and 6100 ohm at 20 um: 300 ohm/um, ends of 100 ohm
test dac-4.1 {the rppd's resistance per um and its ends from the two probes} -body {
    set devices [dac::characterised [printed {-40 27}] {-40 27}]
    list [dict keys $devices] [dict get $devices -40 per_um] [dict get $devices 27 ends] [dict get $devices 27 selector]
} -result {{-40 27} 300.0 100.0 4000.0}

test dac-4.2 {a value printed twice or not at all fails} -body {
    list [catch {dac::characterised [printed {27} header_27 {3500.0 3400.0}] {27}} first] $first \
        [catch {dac::characterised [dict remove [printed {27}] gate_27] {27}} second] $second
} -result {1 {the device run did not print header_27 once} 1 {the device run did not print gate_27 once}}

test dac-4.3 {a value that is not positive fails} -body {
    dac::characterised [printed {0} footer_0 0.0] {0}
} -returnCodes error -result {the device run printed footer_0 = 0.0, which is not positive}

test dac-4.4 {an rppd no longer at its longer probe fails} -body {
    dac::characterised [printed {85} long_85 700.0] {85}
} -returnCodes error -result {the rppd at 85 C is no longer for its longer probe}

test dac-4.5 {the device deck takes the corner's sections, its supply and every temperature} -constraints pdk -body {
    set sizing {mn1_w 6 mn1_l 6 comp_w 3 comp_l 6 v_read 1.01}
    set text [dac::characterise_deck [dict get $limits corners slow] {0 27 85} 0.75 $sizing]
    list [regexp -line {cornerMOShv.lib mos_ss$} $text] [regexp -line {cornerMOSlv.lib mos_ss$} $text] \
        [regexp -line {cornerRES.lib res_wcs$} $text] [regexp -line {^vsupply vdd 0 1.14$} $text] \
        [regexp -line {^vtap tap 0 0.855$} $text] [llength [regexp -all -inline -line {^option temp = } $text]]
} -result {1 1 1 1 1 3}

# design and prediction from hand-made devices

proc point {per_um header footer selector} {
    dict create per_um $per_um ends 60.0 header $header footer $footer selector $selector gate 3e-14
}

set devices [dict create \
    typical [dict create 0 [point 300.0 3200.0 1400.0 3800.0] 27 [point 320.0 3500.0 1500.0 4000.0] \
        85 [point 350.0 4100.0 1800.0 4600.0]] \
    slow [dict create 0 [point 330.0 4200.0 1900.0 5000.0] 27 [point 350.0 4600.0 2100.0 5400.0] \
        85 [point 380.0 5400.0 2500.0 6200.0]] \
    fast [dict create 0 [point 280.0 2500.0 1100.0 3000.0] 27 [point 300.0 2800.0 1200.0 3200.0] \
        85 [point 330.0 3300.0 1400.0 3700.0]]]
set fractions [dac::fractions $limits [best 1.05 1.05 1.05]]

proc reversed {devices} {
    set result [dict create]
    foreach name [lreverse [dict keys $devices]] {
        set temps [dict get $devices $name]
        foreach temp [lreverse [dict keys $temps]] {
            dict set result $name $temp [dict get $temps $temp]
        }
    }
    return $result
}

proc all_misses {design devices} {
    global limits
    set result {}
    dict for {name temps} $devices {
        dict for {temp point} $temps {
            set figures [dac::predict $design $point [dict get $limits corners $name vdd] 8]
            lappend result {*}[dac::misses $limits $figures "$name and $temp C"]
        }
    }
    return $result
}

test dac-5.1 {a design from the hand-made devices meets every row at every point} -body {
    set design [dac::design $limits $devices $fractions typical {}]
    list [dict get $design selector_w] [dict get $design cout_w] [all_misses $design $devices]
} -result {4.0 18.3 {}}

test dac-5.2 {a written design reads back as the netlist's DAC} -body {
    set design [dac::design $limits $devices $fractions typical {}]
    lassign [dac::write_design $design signoff/vread_dac.limits.toml] first text
    set path [write written/dac.tcl "$first\n$text"]
    expr {[netlist::read_dac $path] eq $design}
} -result 1

# the string takes 1.26 V / 21.25 uA at fast, 0 C, where the rppd is at 280/320 of typical:
# 67.76 kOhm, so 15.25 kOhm at tap 0 where slow, 85 C is at 380/320, over 0.85 of 17.93 kOhm
test dac-5.3 {an output resistance just under what the string alone gives is refused and named} -body {
    dac::design [dict replace $limits resistance 17.93e3] $devices $fractions typical {}
} -returnCodes error -result {output_resistance and enabled_current: the string alone gives 15.247 kOhm at its lowest tap at slow and 85 C, over the target of 15.241 kOhm, where the current leaves it no less than 67.765 kOhm}

test dac-5.4 {just over it the selectors take what is left} -body {
    set design [dac::design [dict replace $limits resistance 17.94e3] $devices $fractions typical {}]
    expr {[dict get $design selector_w] > 1000}
} -result 1

# step 0.227652 * 67.76 kOhm / 31 = 497.6 ohm; header spread 5400 - 2500 ohm um needs
# 5.83 um, more than its highest 5400 ohm um in the top bar of
# (1 - 0.973684) * 67.76 kOhm = 1783 ohm needs (3.03 um); footer spread
# 2500 - 1100 ohm um needs 2.81 um
test dac-5.5 {header and footer take the spread whichever order the points come in} -body {
    set forward [dac::design $limits $devices $fractions typical {}]
    set backward [dac::design $limits [reversed $devices] $fractions typical {}]
    list [dict get $forward header_w] [dict get $forward footer_w] [expr {$forward eq $backward}]
} -result {6.000 3.000 1}

test dac-5.6 {switches that do not move keep the least width} -body {
    set still [dict map {name temps} $devices {
        dict map {temp point} $temps {dict replace $point header 300.0 footer 300.0}
    }]
    set design [dac::design $limits $still $fractions typical {}]
    list [dict get $design header_w] [dict get $design footer_w]
} -result {1.000 1.000}

# a header of 3000 ohm um at every point has no spread, but in the top bar of 1783 ohm
# it needs 1.68 um, 2.0 on the grid, and 1.5 um would leave the bar negative
test dac-5.20 {a still header that would outgrow its bar is widened} -body {
    set still [dict map {name temps} $devices {
        dict map {temp point} $temps {dict replace $point header 3000.0 footer 300.0}
    }]
    dict get [dac::design $limits $still $fractions typical {}] header_w
} -result 2.000

# 350 ohm units; footer 1500/3 + bottom bar 2 x (300 x 10 + 50) = 6600 ohm below tap 0, header
# 2800/4 + top bar 300 x 6 + 50 = 2550 ohm above tap 31, 20 kOhm in all
set divider [dict create unit_w 1.0 unit_l 1.0 top_segments 1 top_l 6.0 bottom_segments 2 bottom_l 10.0 \
    header_w 4.0 header_l 0.45 footer_w 3.0 footer_l 0.45 selector_w 2.0 selector_l 0.5 \
    pulldown_w 1 pulldown_l 0.45 cout_w 10.0 cout_l 10.0 gate_n_w 0.5 gate_p_w 1 gate_l 0.45]
set flat [dict create per_um 300.0 ends 50.0 header 2800.0 footer 1500.0 selector 4000.0 gate 2e-14]

# tap 10: 1.2 V x (6600 + 10 x 350) / 20000 = 0.606 V
test dac-5.7 {the taps by the divider} -body {
    set figures [dac::predict $divider $flat 1.2 8]
    set taps [dict get $figures taps]
    list [llength $taps] [format %.6f [lindex $taps 0]] [format %.6f [lindex $taps 10]] \
        [format %.6f [lindex $taps end]] [format %.6f [dict get $figures step]] [dict get $figures monotonic]
} -result {32 0.396000 0.606000 1.047000 0.021000 1}

# 60 uA; 4000/2 ohm of selector and 10100 || 9900 ohm of string at tap 10; 150 fF of cap_cmim
# and nine gates of 20 fF to 1 mV of 1.047 V: 6999.5 ohm x 330 fF x ln 1047 = 16.06 ns
test dac-5.8 {current, output resistance and wake-up by the divider} -body {
    set figures [dac::predict $divider $flat 1.2 8]
    list [format %.4g [dict get $figures current]] [format %.1f [dict get $figures resistance]] \
        [format %.4g [dict get $figures wake]]
} -result {6e-05 6999.5 1.606e-08}

test dac-5.9 {units without resistance give flat taps, which are not monotonic} -body {
    set figures [dac::predict [dict replace $divider unit_l 0.0] [dict replace $flat ends 0.0] 1.2 8]
    list [dict get $figures monotonic] [lsearch -inline -glob [dac::misses $limits $figures "typical and 27 C"] code_*]
} -result {0 {code_monotonic: a code step does not rise at typical and 27 C}}

proc inside {args} {
    dict merge [dict create lowest 0.9499 highest 1.1001 step 9.99e-3 resistance 19990.0 current 24.99e-6 \
        wake 999e-9 monotonic 1] $args
}

test dac-5.10 {figures just inside every limit are no miss} -body {
    dac::misses $limits [inside] "slow and 85 C"
} -result {}

foreach {number key value message} {
    11 lowest 0.9501 {lowest_code: 0.9501 V at slow and 85 C, limit max 0.95 V}
    12 highest 1.0999 {highest_code: * V at slow and 85 C, limit min 1.1 V}
    13 step 10.01e-3 {largest_code_step: 10.01 mV at slow and 85 C, limit max 10 mV}
    14 resistance 20010.0 {output_resistance: 20.01 kOhm at slow and 85 C, limit max 20 kOhm}
    15 current 25.01e-6 {enabled_current: 25.01 uA at slow and 85 C, limit max 25 uA}
    16 wake 1001e-9 {wake_time: 1001 ns at slow and 85 C, limit max 1000 ns}
} {
    test dac-5.$number "a $key just past its limit is a miss" -body {
        dac::misses $limits [inside $key $value] "slow and 85 C"
    } -match glob -result [list $message]
}

test dac-5.17 {the misses of one point are all listed} -body {
    llength [dac::misses $limits [inside lowest 0.96 current 30e-6 monotonic 0] "fast and 0 C"]
} -result 3

test dac-5.18 {figures at every limit, in the row's own unit, are no miss} -body {
    dac::misses $limits [inside lowest 0.95 highest 1.10 step 10e-3 resistance 20e3 current 25e-6 wake 1000e-9] \
        "slow and 85 C"
} -result {}

test dac-5.19 {a miss prints its figure apart from its limit} -body {
    dac::misses $limits [inside highest 1.0999] "slow and 85 C"
} -result {{highest_code: 1.0999 V at slow and 85 C, limit min 1.1 V}}

# reading design/dac.tcl

proc variant {name args} {
    global cases
    set dac [netlist::read_dac [file join $cases dac.tcl]]
    foreach {key value} $args {
        if {$value eq "-"} {
            set dac [dict remove $dac $key]
        } else {
            dict set dac $key $value
        }
    }
    write variants/$name.tcl "[list set dac $dac]\n"
}

test dac-6.1 {the design written by pausense dac reads} -body {
    set dac [netlist::read_dac [file join $root design dac.tcl]]
    list [dict size $dac] [string is double -strict [dict get $dac unit_l]] [string is integer -strict [dict get $dac bottom_segments]]
} -result {21 1 1}

test dac-6.2 {a missing key fails} -body {
    netlist::read_dac [variant no_unit_l unit_l -]
} -returnCodes error -match glob -result {*no_unit_l.tcl has no unit_l}

test dac-6.3 {an unknown key fails} -body {
    netlist::read_dac [variant extra unit_m 1.0]
} -returnCodes error -match glob -result {*extra.tcl: unit_m is not a key of the DAC}

test dac-6.4 {a width that is not a number fails} -body {
    list [catch {netlist::read_dac [variant garbled header_w 12,0]} first] $first \
        [catch {netlist::read_dac [variant endless header_w inf]} second] $second
} -match glob -result {1 {*garbled.tcl: header_w is '12,0', not a number} 1 {*endless.tcl: header_w is 'inf', not a number}}

test dac-6.5 {a count of segments that is not a whole number of at least one fails} -body {
    list [catch {netlist::read_dac [variant half bottom_segments 2.5]} first] $first \
        [catch {netlist::read_dac [variant empty top_segments 0]} second] $second
} -match glob -result {1 {*half.tcl: bottom_segments is '2.5', not a whole number of at least 1} 1 {*empty.tcl: top_segments is '0', not a whole number of at least 1}}

test dac-6.6 {a selector at the kit's least width reads, just under it fails} -body {
    list [dict get [netlist::read_dac [variant least selector_w 0.15]] selector_w] \
        [catch {netlist::read_dac [variant narrow selector_w 0.149]} message] $message
} -match glob -result {0.15 1 {*narrow.tcl: selector_w is 0.149 um, under the kit's minimum of 0.15 um}}

test dac-6.7 {a cap_cmim under its least side fails} -body {
    netlist::read_dac [variant small cout_l 6.9]
} -returnCodes error -match glob -result {*small.tcl: cout_l is 6.9 um, under the kit's minimum of 7.0 um}

test dac-6.8 {a missing file fails} -body {
    netlist::read_dac [file join $cases none.tcl]
} -returnCodes error -match glob -result {cannot read the dac *none.tcl}

# the DAC's cells as logic

# cell name to ports and body lines, each line a list of words
proc subcircuits {texts} {
    set cells [dict create]
    foreach text $texts {
        set cell ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set cell [lindex $words 1]
                    set body {}
                    dict set cells $cell ports [lrange $words 2 end]
                }
                .ends {
                    dict set cells $cell lines $body
                    set cell ""
                }
                x* {
                    lappend body $words
                }
            }
        }
    }
    return $cells
}

proc generated {dac} {
    subcircuits [lmap {name content} [netlist::dac_cells $dac design/dac.tcl] {lindex $content 1}]
}

# a gate's output from its devices as switches: the rail that y reaches through the
# devices that conduct, where a device's gate is an input or a rail
proc switch_level {cells type values} {
    set ports [dict get $cells $type ports]
    set output [lindex $ports end]
    set nets [dict create vdd_read 1 vss 0]
    foreach port [lrange $ports 2 end-1] value $values {
        dict set nets $port $value
    }
    set links {}
    foreach words [dict get $cells $type lines] {
        lassign $words name drain gate source bulk model
        switch -- $model {
            sg13_hv_nmos {set on [dict get $nets $gate]}
            sg13_hv_pmos {set on [expr {![dict get $nets $gate]}]}
            default {error "$type holds $name, not a thick-oxide MOS device"}
        }
        if {$on} {
            lappend links [list $drain $source]
        }
    }
    set reached [list $output]
    set grown 1
    while {$grown} {
        set grown 0
        foreach link $links {
            lassign $link one other
            if {($one in $reached) != ($other in $reached)} {
                lappend reached [expr {$one in $reached ? $other : $one}]
                set grown 1
            }
        }
    }
    set up [expr {"vdd_read" in $reached}]
    set down [expr {"vss" in $reached}]
    if {$up == $down} {
        error "$type drives $output to [expr {$up ? "both rails" : "neither rail"}] at $values"
    }
    return $up
}

proc truth {cells type} {
    set inputs [expr {[llength [dict get $cells $type ports]] - 3}]
    set result {}
    for {set index 0} {$index < (1 << $inputs)} {incr index} {
        lappend result [switch_level $cells $type [lmap bit [lrange {0 1 2} 0 $inputs-1] {expr {($index >> $bit) & 1}}]]
    }
    return $result
}

# the decoder's outputs at one code, gates evaluated once their inputs are known
proc decode {cells code} {
    set nets [dict create vdd_read 1 vss 0]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set nets code$bit [expr {($code >> $bit) & 1}]
    }
    set pending [dict get $cells dac_decoder lines]
    while {[llength $pending] > 0} {
        set waiting {}
        foreach words $pending {
            set pins [lrange $words 1 end-1]
            if {[lrange $pins 0 1] ne {vdd_read vss}} {
                error "[lindex $words 0] is not on vdd_read and vss"
            }
            set inputs [lrange $pins 2 end-1]
            set known 1
            foreach input $inputs {
                if {![dict exists $nets $input]} {
                    set known 0
                }
            }
            if {!$known} {
                lappend waiting $words
                continue
            }
            dict set nets [lindex $pins end] \
                [switch_level $cells [lindex $words end] [lmap input $inputs {dict get $nets $input}]]
        }
        if {[llength $waiting] == [llength $pending]} {
            error "gates of the decoder on nets that nothing drives: [lmap words $waiting {lindex $words 0}]"
        }
        set pending $waiting
    }
    set result [dict create]
    foreach port [lrange [dict get $cells dac_decoder ports] 7 end] {
        dict set result $port [dict get $nets $port]
    }
    return $result
}

# for every code the outputs of the decoder that are low, where only the right one is
proc decoder_problems {cells} {
    set problems {}
    for {set code 0} {$code < 32} {incr code} {
        set low [dict keys [dict filter [decode $cells $code] value 0]]
        if {$low ne [list selb$code]} {
            lappend problems "code $code drives {$low} low"
        }
    }
    return $problems
}

# for every code the taps that reach v_read through a selector that conducts
proc selection_problems {cells} {
    set placed [lsearch -inline -index end [dict get $cells vread_dac lines] dac_decoder]
    set ports [dict get $cells dac_decoder ports]
    set problems {}
    for {set code 0} {$code < 32} {incr code} {
        set outputs [decode $cells $code]
        set nets [dict create]
        foreach port $ports net [lrange $placed 1 end-1] {
            if {[dict exists $outputs $port]} {
                dict set nets $net [dict get $outputs $port]
            }
        }
        set taps {}
        foreach words [dict get $cells vread_dac lines] {
            lassign $words name drain gate source bulk model
            if {$model ne "sg13_lv_pmos"} {
                continue
            }
            if {![dict exists $nets $gate]} {
                lappend problems "$name has its gate on $gate, which the decoder does not drive"
            } elseif {![dict get $nets $gate]} {
                lappend taps [expr {$drain eq "v_read" ? $source : "$drain, not v_read"}]
            }
        }
        if {$taps ne [list tap$code]} {
            lappend problems "code $code selects {$taps}"
        }
    }
    return $problems
}

# nets from top to bottom through the rppd of the string
proc string_walk {cells} {
    set resistors [lsearch -all -inline -index 4 [dict get $cells vread_dac lines] rppd]
    set net top
    set walk [list top]
    while {[llength $resistors] > 0} {
        set index [lsearch -index 1 $resistors $net]
        if {$index < 0} {
            break
        }
        set net [lindex $resistors $index 2]
        lappend walk $net
        set resistors [lreplace $resistors $index $index]
    }
    return [list $walk [llength $resistors]]
}

set case_dac [netlist::read_dac [file join $cases dac.tcl]]
set cells [generated $case_dac]

test dac-7.1 {the gates' truth tables from their devices} -body {
    lmap type {gate_inv gate_nand2 gate_nor2 gate_nor3} {list $type [truth $cells $type]}
} -result {{gate_inv {1 0}} {gate_nand2 {1 1 1 0}} {gate_nor2 {1 0 0 0}} {gate_nor3 {1 0 0 0 0 0 0 0}}}

test dac-7.2 {every code drives its own selb low and the other 31 high} -body {
    decoder_problems $cells
} -result {}

test dac-7.3 {every code connects its own tap to v_read and no other} -body {
    selection_problems $cells
} -result {}

test dac-7.4 {32 selectors, each from its tap to v_read with the gate selb of its code} -body {
    set selectors [lsearch -all -inline -index 5 [dict get $cells vread_dac lines] sg13_lv_pmos]
    set wrong {}
    foreach words $selectors {
        lassign $words name drain gate source bulk
        if {![regexp {^xselector(\d+)$} $name -> code] || $drain ne "v_read" || $gate ne "selb$code" \
                || $source ne "tap$code" || $bulk ne "vdd_read"} {
            lappend wrong $words
        }
    }
    list [llength $selectors] $wrong
} -result {32 {}}

test dac-7.5 {the string runs from the header through the top bar, 31 units from tap31 to tap0 and the bottom bar} -body {
    lassign [string_walk $cells] walk left
    list [lrange $walk 0 3] [lrange $walk 2 33] [lrange $walk end-3 end] $left \
        [llength [lsearch -all -index 0 -regexp [dict get $cells vread_dac lines] {^xunit}]]
} -result {{top upper1 tap31 tap30} {tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0} {tap0 lower1 lower2 bottom} 0 31}

test dac-7.6 {the inverter makes enb from en, the header takes enb, the footer en and the pull-down enb} -body {
    set lines [dict get $cells vread_dac lines]
    lmap name {xenable xheader0 xfooter0 xpulldown xcapacitor} {
        lrange [lsearch -inline -index 0 $lines $name] 1 5
    }
} -result {{vdd_read vss en enb gate_inv} {top enb vdd_read vdd_read sg13_hv_pmos} {bottom en vss vss sg13_hv_nmos} {v_read enb vss vss sg13_hv_nmos} {v_read vss cap_cmim w=18.3u l=18.3u}}

test dac-7.6.1 {the header and the footer are their fingers in parallel, each a share of the width} -body {
    set lines [dict get $cells vread_dac lines]
    set header [lsearch -all -inline -index 0 -glob $lines xheader*]
    set footer [lsearch -all -inline -index 0 -glob $lines xfooter*]
    list [llength $header] [lsort -unique [lmap line $header {lrange $line 1 6}]] \
        [llength $footer] [lsort -unique [lmap line $footer {lrange $line 1 6}]]
} -result {4 {{top enb vdd_read vdd_read sg13_hv_pmos w=3u}} 6 {{bottom en vss vss sg13_hv_nmos w=1u}}}

proc swapped {cells cell first second} {
    set lines [dict get $cells $cell lines]
    set one [lsearch -index 0 $lines $first]
    set other [lsearch -index 0 $lines $second]
    lassign [list [lindex $lines $one] [lindex $lines $other]] a b
    lset lines $one 2 [lindex $b 2]
    lset lines $other 2 [lindex $a 2]
    dict set cells $cell lines $lines
    return $cells
}

test dac-7.7 {two selectors with their gates exchanged are caught} -body {
    selection_problems [swapped $cells vread_dac xselector3 xselector4]
} -result {{code 3 selects {tap4}} {code 4 selects {tap3}}}

proc exchanged {cells first second} {
    set lines [dict get $cells dac_decoder lines]
    set one [lsearch -index 0 $lines $first]
    set other [lsearch -index 0 $lines $second]
    set output [lindex $lines $one end-1]
    lset lines $one end-1 [lindex $lines $other end-1]
    lset lines $other end-1 $output
    dict set cells dac_decoder lines $lines
    return $cells
}

test dac-7.8 {two decodes with their outputs exchanged are caught} -body {
    decoder_problems [exchanged $cells xselect9 xselect10]
} -result {{code 9 drives {selb10} low} {code 10 drives {selb9} low}}

test dac-7.9 {the swap planted in the netlist's text is caught too} -body {
    set text [lindex [dict get [netlist::dac_cells $case_dac design/dac.tcl] vread_dac] 1]
    set text [string map {"v_read selb3 tap3" "v_read selb4 tap3" "v_read selb4 tap4" "v_read selb3 tap4"} $text]
    set planted [dict replace $cells vread_dac [dict get [subcircuits [list $text]] vread_dac]]
    selection_problems $planted
} -result {{code 3 selects {tap4}} {code 4 selects {tap3}}}

test dac-7.10 {write_dac writes the six cells and the DAC's CDL, named after their source} -body {
    set out [file join $scratch cells]
    file delete -force $out
    netlist::write_dac $case_dac tests/cases/dac/dac.tcl $out
    set written [lsort [glob -tails -directory $out *]]
    set texts [lmap name [lsort [glob -tails -directory $out *.spice]] {slurp [file join $out $name]}]
    set read_back [subcircuits $texts]
    list $written [lindex [split [lindex $texts end] \n] 0] [decoder_problems $read_back] [selection_problems $read_back]
} -result {{dac_decoder.spice gate_inv.spice gate_nand2.spice gate_nor2.spice gate_nor3.spice vread_dac.cdl vread_dac.spice} {* vread_dac, written by pausense netlist from tests/cases/dac/dac.tcl} {} {}}

test dac-7.11 {the netlists in cells/ decode every code to its own tap} -constraints cells -body {
    set texts [lmap name {gate_inv gate_nand2 gate_nor2 gate_nor3 dac_decoder vread_dac} {
        slurp [file join $root cells $name.spice]
    }]
    set project [subcircuits $texts]
    list [decoder_problems $project] [selection_problems $project] [lindex [string_walk $project] 1]
} -result {{} {} 0}

# the decoder in ngspice

proc decoder_deck {folder codes} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set text "dac_decoder at tt, 27 C\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_tt\n"
    foreach name {gate_inv gate_nand2 gate_nor2 gate_nor3 dac_decoder} {
        append text ".include [file join $folder $name.spice]\n"
    }
    append text ".temp 27\n"

    # at the default gmin the decoder's operating point fails gmin stepping and takes
    # several times as long
    append text ".options gmin=1e-15\n"
    append text "vsupply vdd_read 0 1.2\n"
    set selects {}
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vcode$bit code$bit 0 0\n"
    }
    for {set k 0} {$k < 32} {incr k} {
        lappend selects selb$k
    }
    append text "xdecoder vdd_read 0 code0 code1 code2 code3 code4 [join $selects] dac_decoder\n"

    append text ".control\nset numdgt=6\n"
    foreach code $codes {
        for {set bit 0} {$bit < 5} {incr bit} {
            append text "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? 1.2 : 0}]\n"
        }
        append text "op\n"
        for {set k 0} {$k < 32} {incr k} {
            append text "let code${code}_$k = v(selb$k)\nprint code${code}_$k\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

test dac-8.1 {in ngspice each code pulls its own selb to vss and holds the others at vdd_read} -constraints ngspice -body {
    set out [file join $scratch decoder_cells]
    file delete -force $out
    netlist::write_dac $case_dac tests/cases/dac/dac.tcl $out
    set folder [file join $scratch decoder_run]
    set codes {0 5 18 31}
    runs::run [list $folder [decoder_deck $out $codes]] decoder
    set values [runs::values $folder]
    lmap code $codes {
        set low {}
        for {set k 0} {$k < 32} {incr k} {
            set value [dict get $values code${code}_$k]
            if {$value < 0.05} {
                lappend low selb$k
            } elseif {$value < 1.15} {
                lappend low "selb$k at $value V"
            }
        }
        set low
    }
} -result {selb0 selb5 selb18 selb31}

cleanupTests
