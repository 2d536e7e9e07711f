# pausense dac: the V_READ trim DAC sized from its rows and the adapt bench's best V_READ

namespace eval dac {
    variable limits signoff/vread_dac.limits.toml
    variable adapt build/signoff/read_column/spec/adapt
    variable temperatures {0 27 85}
    variable codes 32

    # targets of the sizing as fractions of each limit, and the distance kept from the
    # range limits, V
    variable margin {step 0.95 current 0.85 resistance 0.85 edge 0.010}

    # the header's and the footer's resistance may move a tap by at most this share of a
    # code step over the corners and temperatures
    variable switch_share 1.0
    variable bar_share 1.0

    # rppd of the string, um; bars are split into segments no longer than segment_max
    variable unit_w 1.0
    variable probe_l {2 20}
    variable segment_max 20.0

    # lengths, least widths and the width grid of the switches, um
    variable selector_l 0.5
    variable switch_l 0.45
    variable least_w 1.0
    variable grid 0.5

    # pull-down and decoder gates, um
    variable pulldown {w 1 l 0.45}
    variable gates {gate_n_w 0.5 gate_p_w 1 gate_l 0.45}

    # cap_cmim: area capacitance of the kit's typical corner (cap_carea), fF/um2, and the
    # least side that its models allow, um
    variable cmim_density 1.5
    variable cmim_least 7.0
}

# rows and corners of the DAC's locked limits
proc dac::limits {path} {
    set rows [accept::rows $path]
    set result [dict create corners [strobe::corners $path]]
    foreach {key name side} {
        lowest lowest_code max  highest highest_code min  step largest_code_step max
        resistance output_resistance max  current enabled_current max  wake wake_time max
    } {
        lassign [accept::limit $rows $name] found value
        if {$found ne $side} {
            error "$path: the row $name has a $found limit, where the sizing takes a $side"
        }
        dict set result $key $value
    }
    dict set result step [expr {[dict get $result step] / 1e3}]
    dict set result resistance [expr {[dict get $result resistance] * 1e3}]
    dict set result current [expr {[dict get $result current] / 1e6}]
    dict set result wake [expr {[dict get $result wake] / 1e9}]
    return $result
}

# the adapt bench's best V_READ at every corner and temperature, from the logs of its
# post script in a signoff run of the column
proc dac::best_vread {folder corners temperatures} {
    set result [dict create]
    dict for {name corner} $corners {
        foreach temp $temperatures {
            set path [file join $folder ${name}_temp_$temp post.log]
            if {![file readable $path]} {
                error "no adapt run at $name and $temp C ($path); run make signoff first"
            }
            set channel [open $path]
            set text [read $channel]
            close $channel
            set found [regexp -all -inline -line {^best_vread_v = (\S+)$} $text]
            if {[llength $found] != 2 || [catch {pausense::decimal [lindex $found 1]} value]} {
                error "$path does not print best_vread_v once as a number"
            }
            dict set result $name $temp $value
        }
    }
    return $result
}

# the string's taps as fractions of the supply, ideal switches: the lowest code as close
# to its limit as the margin lets it at the highest supply, the highest as close to the
# best V_READ as the step allows at the lowest supply
proc dac::fractions {limits best} {
    variable margin
    variable codes
    set supplies [lmap {name corner} [dict get $limits corners] {dict get $corner vdd}]
    set low [tcl::mathfunc::min {*}$supplies]
    set high [tcl::mathfunc::max {*}$supplies]
    set edge [dict get $margin edge]

    set steps [expr {$codes - 1}]
    set span_most [expr {$steps * [dict get $margin step] * [dict get $limits step] / $high}]
    set bottom [expr {([dict get $limits lowest] - $edge) / $high}]
    set top_least [expr {([dict get $limits highest] + $edge) / $low}]
    if {$top_least - $bottom > $span_most} {
        error [format "largest_code_step: codes from %.3f V at %.2f V to %.3f V at %.2f V (lowest_code and highest_code) need steps of %.2f mV, over %.2f of the limit" \
            [expr {$bottom * $high}] $high [expr {$top_least * $low}] $low \
            [expr {1e3 * ($top_least - $bottom) * $high / $steps}] [dict get $margin step]]
    }

    set wanted 0.0
    dict for {name temps} $best {
        set vdd [dict get $limits corners $name vdd]
        dict for {temp value} $temps {
            set wanted [expr {max($wanted, min(1.0, $value / $vdd))}]
        }
    }
    set top [expr {min($bottom + $span_most, max($top_least, $wanted))}]
    return [list $bottom $top]
}

# deck of single devices at one corner, every temperature in turn: the rppd at two
# lengths, the switches at 10 mV across, the selector at the lowest tap and the gate
# capacitance of the column's two devices on v_read
proc dac::characterise_deck {corner temperatures bottom sizing} {
    global env
    variable unit_w
    variable probe_l
    variable selector_l
    variable switch_l
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set vdd [dict get $corner vdd]
    set process [dict get $corner process]
    set tap [expr {$bottom * $vdd}]
    set text "devices of the V_READ trim DAC at [dict get $corner name]\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_$process\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_$process\n"
    append text ".lib [file join $models cornerRES.lib] res_[dict get $corner res]\n"
    append text "vsupply vdd 0 [format %g $vdd]\n"

    lassign $probe_l short long
    append text "vshort short 0 1\nxshort short 0 0 rppd w=[sim::um $unit_w] l=[sim::um $short] b=0\n"
    append text "vlong long 0 1\nxlong long 0 0 rppd w=[sim::um $unit_w] l=[sim::um $long] b=0\n"

    append text "vheader header 0 [format %g [expr {$vdd - 0.01}]]\n"
    append text "xheader header 0 vdd vdd sg13_hv_pmos w=1u l=[sim::um $switch_l] ng=1 m=1\n"
    append text "vfooter footer 0 0.01\n"
    append text "xfooter footer vdd 0 0 sg13_hv_nmos w=1u l=[sim::um $switch_l] ng=1 m=1\n"
    append text "vtap tap 0 [format %g $tap]\nvout out 0 [format %g [expr {$tap - 0.01}]]\n"
    append text "xselector out 0 tap vdd sg13_lv_pmos w=1u l=[sim::um $selector_l] ng=1 m=1\n"

    set v_read [dict get $sizing v_read]
    append text "vgate gate 0 dc [format %g $v_read] ac 1\n"
    append text "xmn1 0 gate 0 0 sg13_hv_nmos w=[sim::um [dict get $sizing mn1_w]] l=[sim::um [dict get $sizing mn1_l]] ng=1 m=1\n"
    append text "vcomp comp 0 dc [format %g $vdd]\n"
    append text "xcomp comp gate comp 0 sg13_hv_nmos w=[sim::um [dict get $sizing comp_w]] l=[sim::um [dict get $sizing comp_l]] ng=1 m=1\n"

    append text ".control\nset numdgt=10\n"
    foreach temp $temperatures {
        set tag [string map {- m} [format %g $temp]]
        append text "option temp = [format %g $temp]\nop\n"
        append text "let short_$tag = -1/i(vshort)\nlet long_$tag = -1/i(vlong)\n"
        append text "let header_$tag = 0.01/abs(i(vsupply))\nlet footer_$tag = 0.01/abs(i(vfooter))\n"
        append text "let selector_$tag = 0.01/abs(i(vtap))\n"
        append text "print short_$tag long_$tag header_$tag footer_$tag selector_$tag\n"
        append text "ac lin 1 1meg 1meg\n"
        append text "let gate_$tag = abs(imag(i(vgate)))/(2*pi*1e6)\nprint gate_$tag\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# per temperature: rppd length resistance and ends at the unit width, ohm/um and ohm,
# the switches' resistance at 1 um, ohm um, and the gate capacitance of one row on v_read, F
proc dac::characterised {values temperatures} {
    variable probe_l
    lassign $probe_l short long
    set result [dict create]
    foreach temp $temperatures {
        set tag [string map {- m} [format %g $temp]]
        set point [dict create]
        foreach name {short long header footer selector gate} {
            set key ${name}_$tag
            if {![dict exists $values $key] || [llength [dict get $values $key]] != 1} {
                error "the device run did not print $key once"
            }
            set value [dict get $values $key]
            if {$value <= 0} {
                error "the device run printed $key = $value, which is not positive"
            }
            dict set point $name $value
        }
        set per_um [expr {([dict get $point long] - [dict get $point short]) / ($long - $short)}]
        if {$per_um <= 0} {
            error "the rppd at $temp C is no longer for its longer probe"
        }
        dict set result $temp [dict create per_um $per_um \
            ends [expr {[dict get $point short] - $per_um * $short}] \
            header [dict get $point header] footer [dict get $point footer] \
            selector [dict get $point selector] gate [dict get $point gate]]
    }
    return $result
}

# a length on the 5 nm grid of the layout, so the drawn resistor is the one simulated
proc dac::on_grid {value} {
    return [format %.3f [expr {0.005 * round($value / 0.005)}]]
}

proc dac::round_up {value grid} {
    return [expr {$grid * ceil($value / $grid - 1e-9)}]
}

# resistances of the string at its typical point, the widths of the switches and the
# lengths of the rppd; devices is a dict of corner to temperature to characterised values
proc dac::design {limits devices fractions typical sizing} {
    variable margin
    variable codes
    variable switch_share
    variable bar_share
    variable unit_w
    variable segment_max
    variable selector_l
    variable switch_l
    variable least_w
    variable grid
    variable pulldown
    variable gates
    variable cmim_density
    variable cmim_least
    lassign $fractions bottom top
    set steps [expr {$codes - 1}]
    set corners [dict get $limits corners]

    # total resistance: the enabled current at the target where the rppd is lowest
    set nominal [dict get $devices $typical 27]
    set current_least 0.0
    dict for {name temps} $devices {
        dict for {temp point} $temps {
            set ratio [expr {double([dict get $point per_um]) / [dict get $nominal per_um]}]
            set vdd [dict get $corners $name vdd]
            set needed [expr {$vdd / ([dict get $margin current] * [dict get $limits current]) / $ratio}]
            set current_least [expr {max($current_least, $needed)}]
        }
    }
    set total $current_least

    # selector: the rest of the output resistance after the string at the lowest tap
    set target [expr {[dict get $margin resistance] * [dict get $limits resistance]}]
    set selector_w $least_w
    dict for {name temps} $devices {
        dict for {temp point} $temps {
            set ratio [expr {double([dict get $point per_um]) / [dict get $nominal per_um]}]
            set string [expr {$bottom * (1 - $bottom) * $total * $ratio}]
            if {$string >= $target} {
                error [format "output_resistance and enabled_current: the string alone gives %.3f kOhm at its lowest tap at %s and %g C, over the target of %.3f kOhm, where the current leaves it no less than %.3f kOhm" \
                    [expr {$string * 1e-3}] $name $temp [expr {$target * 1e-3}] [expr {$total * 1e-3}]]
            }
            set selector_w [expr {max($selector_w, [dict get $point selector] / ($target - $string))}]
        }
    }
    set selector_w [round_up $selector_w $grid]

    # header and footer: their spread over the points moves a tap by a share of a step,
    # and at their highest they take no more than their bar
    set step [expr {($top - $bottom) * $total / $steps}]
    set widths [dict create]
    foreach switch {header footer} bar [list [expr {(1 - $top) * $total}] [expr {$bottom * $total}]] {
        set values {}
        dict for {name temps} $devices {
            dict for {temp point} $temps {
                lappend values [dict get $point $switch]
            }
        }
        set highest [tcl::mathfunc::max {*}$values]
        set spread [expr {$highest - [tcl::mathfunc::min {*}$values]}]
        set width [expr {max($least_w, $spread / ($switch_share * $step), $highest / ($bar_share * $bar))}]
        dict set widths $switch [round_up $width $grid]
    }

    # the band of gates holds the header in its pmos row and the footer in its nmos row,
    # as fingers of equal width on the 5 nm grid, so a total may grow by a few nm
    set strips [dict create header [expr {3 * [dict get $gates gate_p_w]}] footer [expr {2 * [dict get $gates gate_n_w]}]]
    set fingers [dict create]
    foreach switch {header footer} {
        set wanted [dict get $widths $switch]
        set count [expr {int(ceil($wanted / [dict get $strips $switch] - 1e-9))}]
        set finger [expr {0.005 * ceil($wanted / $count / 0.005 - 1e-9)}]
        dict set fingers $switch $count
        dict set widths $switch [format %.3f [expr {$count * $finger}]]
    }
    set header_typical [expr {[dict get $nominal header] / [dict get $widths header]}]
    set footer_typical [expr {[dict get $nominal footer] / [dict get $widths footer]}]

    # rppd lengths at the typical point
    set per_um [dict get $nominal per_um]
    set ends [dict get $nominal ends]
    set unit_l [expr {($step - $ends) / $per_um}]
    set design [dict create unit_w $unit_w unit_l [on_grid $unit_l]]
    foreach {bar resistance} [list \
            top [expr {(1 - $top) * $total - $header_typical}] \
            bottom [expr {$bottom * $total - $footer_typical}]] {
        set length [expr {($resistance - $ends) / $per_um}]
        set segments [expr {max(1, int(ceil($length / $segment_max)))}]
        set segment_l [expr {($resistance / $segments - $ends) / $per_um}]
        if {$segment_l < 0.5} {
            error [format "highest_code and lowest_code: the %s bar would be %.0f ohm, too short for an rppd after the %s switch" \
                $bar $resistance [expr {$bar eq "top" ? "header" : "footer"}]]
        }
        dict set design ${bar}_segments $segments
        dict set design ${bar}_l [on_grid $segment_l]
    }
    if {$unit_l < 0.5} {
        error [format "largest_code_step: a unit of %.0f ohm is shorter than the rppd allows" $step]
    }

    set side [expr {max($cmim_least, [round_up [expr {sqrt([dict get $corners $typical params cvread] * 1e15 / $cmim_density)}] 0.1])}]
    set design [dict replace $design header_w [dict get $widths header] header_l $switch_l \
        header_fingers [dict get $fingers header] \
        footer_w [dict get $widths footer] footer_l $switch_l footer_fingers [dict get $fingers footer] \
        selector_w $selector_w selector_l $selector_l \
        pulldown_w [dict get $pulldown w] pulldown_l [dict get $pulldown l] \
        cout_w $side cout_l $side]
    return [dict merge $design $gates]
}

# figures of a design at one point from the characterised devices, by the string's divider
proc dac::predict {design point vdd rows} {
    variable codes
    variable cmim_density
    dict with design {}
    set per_um [dict get $point per_um]
    set ends [dict get $point ends]
    set unit [expr {$per_um * $unit_l + $ends}]
    set below [expr {[dict get $point footer] / $footer_w + $bottom_segments * ($per_um * $bottom_l + $ends)}]
    set above [expr {[dict get $point header] / $header_w + $top_segments * ($per_um * $top_l + $ends)}]
    set total [expr {$below + ($codes - 1) * $unit + $above}]
    set selector [expr {[dict get $point selector] / $selector_w}]

    set taps {}
    set resistance 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set lower [expr {$below + $code * $unit}]
        lappend taps [expr {$vdd * $lower / $total}]
        set resistance [expr {max($resistance, $selector + $lower * ($total - $lower) / $total)}]
    }
    set largest 0.0
    set monotonic 1
    for {set code 1} {$code < $codes} {incr code} {
        set step [expr {[lindex $taps $code] - [lindex $taps $code-1]}]
        if {$step <= 0} {
            set monotonic 0
        }
        set largest [expr {max($largest, $step)}]
    }

    # to 1 mV of the highest code through the largest output resistance
    set load [expr {$cout_w * $cout_l * $cmim_density * 1e-15 + ($rows + 1) * [dict get $point gate]}]
    set wake [expr {$resistance * $load * log([lindex $taps end] / 1e-3)}]
    return [dict create lowest [lindex $taps 0] highest [lindex $taps end] step $largest \
        monotonic $monotonic resistance $resistance current [expr {$vdd / $total}] wake $wake taps $taps]
}

# the rows that a prediction misses, each with its figure and limit
proc dac::misses {limits figures where} {
    set result {}
    foreach {key row side unit scale} {
        lowest lowest_code max V 1  highest highest_code min V 1  step largest_code_step max mV 1e3
        resistance output_resistance max kOhm 1e-3  current enabled_current max uA 1e6  wake wake_time max ns 1e9
    } {
        set value [dict get $figures $key]
        set limit [dict get $limits $key]
        if {($side eq "max" && $value > $limit) || ($side eq "min" && $value < $limit)} {
            lappend result [format "%s: %.6g %s at %s, limit %s %.6g %s" $row [expr {$value * $scale}] $unit \
                $where $side [expr {$limit * $scale}] $unit]
        }
    }
    if {![dict get $figures monotonic]} {
        lappend result "code_monotonic: a code step does not rise at $where"
    }
    return $result
}

proc dac::write_design {design source} {
    set text "# widths and lengths in um; bars are rppd segments in series, units one a code step\n\n"
    append text "set dac \[dict create \\\n"
    dict for {key value} $design {
        append text "    $key $value \\\n"
    }
    append text "\]\n"
    return [list "# written by pausense dac from $source; do not edit" $text]
}

proc dac::report {limits design predictions fractions best source} {
    variable codes
    lassign $fractions bottom top
    set text "# V_READ trim DAC sizing\n\n"
    append text "pausense dac sized the string from the rows of the DAC's locked limits and the adapt bench's best V_READ of $source. "
    append text [format "The taps span %.4f to %.4f of the supply, the lowest code as close to its limit as a margin of 10 mV lets it at the highest supply and the highest as close to the best V_READ as the largest step allows. " $bottom $top]
    append text "Each figure below is predicted from single devices in ngspice at the point and the string's divider, before any run of the DAC's benches.\n\n"

    append text "| part | device | size |\n|---|---|---|\n"
    dict with design {}
    append text "| unit, one a code step | rppd | [format %g $unit_w] by [format %g $unit_l] um, [expr {$codes - 1}] in series |\n"
    append text "| top bar | rppd | $top_segments of [format %g $unit_w] by [format %g $top_l] um |\n"
    append text "| bottom bar | rppd | $bottom_segments of [format %g $unit_w] by [format %g $bottom_l] um |\n"
    append text "| header | sg13_hv_pmos | [format %g $header_w]/[format %g $header_l] um in $header_fingers fingers |\n"
    append text "| footer | sg13_hv_nmos | [format %g $footer_w]/[format %g $footer_l] um in $footer_fingers fingers |\n"
    append text "| selectors, $codes | sg13_lv_pmos | [format %g $selector_w]/[format %g $selector_l] um |\n"
    append text "| pull-down | sg13_hv_nmos | [format %g $pulldown_w]/[format %g $pulldown_l] um |\n"
    append text "| output capacitor | cap_cmim | [format %g $cout_w] by [format %g $cout_l] um |\n\n"

    append text "| corner | temperature | lowest code | highest code | largest step | output resistance | enabled current | wake-up |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach {name temp figures} $predictions {
        append text [format "| %s | %g C | %.4f V | %.4f V | %.2f mV | %.2f kOhm | %.2f uA | %.0f ns |\n" $name $temp \
            [dict get $figures lowest] [dict get $figures highest] [expr {1e3 * [dict get $figures step]}] \
            [expr {1e-3 * [dict get $figures resistance]}] [expr {1e6 * [dict get $figures current]}] \
            [expr {1e9 * [dict get $figures wake]}]]
    }
    append text "\nThe limits are lowest code at most [format %g [dict get $limits lowest]] V, highest code at least [format %g [dict get $limits highest]] V, "
    append text "largest step at most [format %g [expr {1e3 * [dict get $limits step]}]] mV, output resistance at most [format %g [expr {1e-3 * [dict get $limits resistance]}]] kOhm, "
    append text "enabled current at most [format %g [expr {1e6 * [dict get $limits current]}]] uA and wake-up at most [format %g [expr {1e9 * [dict get $limits wake]}]] ns. "
    append text "The wake-up is a prediction to 1 mV through the largest output resistance into the output capacitor and the gates of the column's rows and replica on v_read.\n\n"

    append text "| corner | best V_READ at 0, 27 and 85 C |\n|---|---|\n"
    dict for {name temps} $best {
        append text "| $name | [join [lmap {temp value} $temps {format "%.3f V" $value}] {, }] |\n"
    }
    return [list "<!-- written by pausense dac; do not edit -->" $text]
}

proc dac::main {root} {
    variable limits
    variable adapt
    variable temperatures
    set limits_path [file join $root $limits]
    set rows [dac::limits $limits_path]
    set corners [dict get $rows corners]
    set typical ""
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "tt"} {
            set typical $name
        }
    }
    if {$typical eq ""} {
        error "$limits_path holds no typical corner"
    }
    set best [best_vread [file join $root $adapt] $corners $temperatures]
    set fractions [fractions $rows $best]
    set sizing [netlist::design $root]

    set folder [file join $root build pausense dac]
    file delete -force $folder
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [file join $folder $name] [characterise_deck $corner $temperatures [lindex $fractions 0] $sizing]
    }
    runs::run $jobs "device runs"
    set devices [dict create]
    dict for {name corner} $corners {
        dict set devices $name [characterised [runs::values [file join $folder $name]] $temperatures]
    }

    set design [design $rows $devices $fractions $typical $sizing]
    set predictions {}
    set problems {}
    dict for {name temps} $devices {
        dict for {temp point} $temps {
            set figures [predict $design $point [dict get $corners $name vdd] [dict get $sizing rows]]
            lappend predictions $name $temp $figures
            lappend problems {*}[misses $rows $figures "$name and $temp C"]
        }
    }
    if {[llength $problems] > 0} {
        error "the sizing misses [join $problems {; }]"
    }

    set source [pausense::relative $root $limits_path]
    lassign [write_design $design $source] first text
    lassign [report $rows $design $predictions $fractions $best [pausense::relative $root [file join $root $adapt]]] report_first report_text
    pausense::write_files [list \
        [list [file join $root design dac.tcl] $first $text] \
        [list [file join $root doc dac.md] $report_first $report_text]]
    puts "design/dac.tcl and doc/dac.md written"
}
