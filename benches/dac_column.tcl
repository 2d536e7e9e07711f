#!/usr/bin/env tclsh
# dac_column: the extracted read_column with v_read from vread_dac, at the corner's held code

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {common runs accept} {
    source [file join $root lib pausense $library.tcl]
}

namespace eval dac_column {
    variable temperatures {0 27 85}
    variable codes 32
    variable rows 8

    # the strobe margin is judged on the far row
    variable far_row 7
    variable limits signoff/vread_dac.limits.toml
}

# a value that a run printed once
proc dac_column::printed {values name run} {
    if {![dict exists $values $name] || [llength [dict get $values $name]] != 1} {
        error "the $run run did not print $name once"
    }
    return [dict get $values $name]
}

# alter lines that set the five code inputs to one code
proc dac_column::code_lines {code} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "no code $code"
    }
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? {$supply} : 0}]\n"
    }
    return $text
}

# the column, with v_read from the DAC or, where forced is set, from a source of its own;
# the DAC has a supply of its own, so that the column's read power leaves its current out
proc dac_column::circuit {header netlist {forced 0}} {
    variable rows
    set text ".include \"$header\"\n.include \"$netlist\"\n"

    # a gmin under the default lets the decoder's DC converge without source stepping
    append text ".options gmin=1e-15\n"
    append text "vdd vdd_read 0 {vdd}\nvbody body 0 {vbody}\n"
    if {$forced} {
        append text "vforce v_read 0 0\n"
    } else {
        append text [dac_circuit v_read]
    }
    set enables {}
    set pins_a {}
    set pins_b {}
    for {set row 0} {$row < $rows} {incr row} {
        append text "vrb$row v_readb$row 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)\n"
        lappend enables v_readb$row
        lappend pins_a mem_a$row
        lappend pins_b mem_b$row
        append text "rlev$row mem_a$row mem_b$row [expr {5 + $row}]k\n"
    }
    append text "vrep rep_readb 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1u 2u)\n"
    append text "vbl termination 0 {vbl}\nrbl termination bl {rbl}\ncbl bl 0 {cbl}\n"
    append text "xdut vdd_read 0 v_read [join $enables] [join $pins_a] [join $pins_b] bl body rep_readb strobe read_column\n"
    return $text
}

proc dac_column::dac_circuit {output} {
    set text "vdac vdd_dac 0 {vdd}\nven en 0 {vdd}\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vcode$bit code$bit 0 0\n"
    }
    append text "xdac vdd_dac 0 en code0 code1 code2 code3 code4 $output vread_dac\n"
    return $text
}

# the DAC's output at every code and temperature, unloaded, which is what the column sees
# at DC since its gates draw no current from v_read
proc dac_column::output_deck {header netlist} {
    variable temperatures
    variable codes
    set text "dac_column outputs of the DAC\n.include \"$header\"\n.include \"$netlist\"\n"
    append text ".options gmin=1e-15\n[dac_circuit output]"
    append text ".control\nset numdgt=10\nlet supply = @vdac\[dc\]\nset supply = \"\$&supply\"\n"

    # four codes a sweep of the two low bits, each point starting from the last, since an
    # operating point of the extracted DAC from nothing needs gmin stepping
    foreach temp $temperatures {
        append text "option temp = $temp\n"
        for {set base 0} {$base < $codes} {incr base 4} {
            append text [code_lines $base]
            append text "dc vcode0 0 \$supply \$supply vcode1 0 \$supply \$supply\n"
            for {set low 0} {$low < 4} {incr low} {
                set name output_t${temp}_c[expr {$base + $low}]
                append text "let $name = v(output)\[$low\]\nprint $name\n"
            }
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# a dict of temperature to code to output, from the printed values
proc dac_column::outputs {values} {
    variable temperatures
    variable codes
    set result [dict create]
    foreach temp $temperatures {
        for {set code 0} {$code < $codes} {incr code} {
            dict set result $temp $code [printed $values output_t${temp}_c$code output]
        }
    }
    return $result
}

# the row that draws the most at the highest code and the lowest temperature, swept over
# its levels at every code's output and every temperature; the rows differ only by their
# wiring, so the busiest row at one point is taken as the busiest at every point
proc dac_column::choice_deck {header netlist outputs} {
    variable temperatures
    variable codes
    variable rows
    set coldest [lindex [lsort -real $temperatures] 0]
    set text "dac_column choice of the held code\n[circuit $header $netlist 1]"
    append text ".control\nset numdgt=10\nlet supply = @vdd\[dc\]\nset supply = \"\$&supply\"\n"
    append text "option temp = $coldest\n"
    append text "alter vforce dc = [dict get $outputs $coldest [expr {$codes - 1}]]\n"
    append text "set row = 0\nset most = 0\n"
    for {set index 0} {$index < $rows} {incr index} {
        append text "alter vrb$index dc = 0\nop\nlet drawn = \$supply*(-i(vdd) - i(vbl))\n"
        append text "if drawn gt \$most\n  set most = \"\$&drawn\"\n  set row = $index\nend\n"
        append text "alter vrb$index dc = \$supply\n"
    }
    append text "echo \"choice_row = \$row\"\n"
    set row {$row}
    append text "alter vrb$row dc = 0\n"
    foreach temp $temperatures {
        append text "option temp = $temp\n"
        for {set code 0} {$code < $codes} {incr code} {
            set name t${temp}_c$code
            append text "alter vforce dc = [dict get $outputs $temp $code]\n"
            append text "dc rlev$row 5k 20k 1k\n"
            append text "let bitline = -i(vbl)\nlet drawn = -i(vdd)\n"
            append text "let steps = bitline\[0,14\] - bitline\[1,15\]\n"
            append text "let step_$name = vecmin(steps)\n"
            append text "let power_$name = supply*(drawn\[0\] + bitline\[0\])\n"
            append text "let vread_$name = v(v_read)\[0\]\n"
            append text "print step_$name power_$name vread_$name\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# a dict of temperature to code to {step power vread}, from the printed values
proc dac_column::table {values} {
    variable temperatures
    variable codes
    set result [dict create]
    foreach temp $temperatures {
        for {set code 0} {$code < $codes} {incr code} {
            set entry [lmap figure {step power vread} {printed $values ${figure}_t${temp}_c$code choice}]
            dict set result $temp $code $entry
        }
    }
    return $result
}

# the row that the choice run swept
proc dac_column::choice_row {values} {
    variable rows
    if {![dict exists $values choice_row] || [llength [dict get $values choice_row]] != 1
            || ![string is integer -strict [dict get $values choice_row]]
            || [dict get $values choice_row] < 0 || [dict get $values choice_row] >= $rows} {
        error "the choice run did not print choice_row once as a row"
    }
    return [dict get $values choice_row]
}

# the code with the largest smallest step over the temperatures among those whose read
# power holds the limit at every temperature, the lower code on a tie; where none holds,
# the code of the least worst power, so that the read power row shows the miss
proc dac_column::held {table limit} {
    variable temperatures
    foreach temp $temperatures {
        if {![dict exists $table $temp]} {
            error "no figures at $temp C"
        }
    }
    set codes {}
    dict for {temp entries} $table {
        foreach code [dict keys $entries] {
            if {$code ni $codes} {
                lappend codes $code
            }
        }
    }
    set best ""
    set least ""
    foreach code [lsort -integer $codes] {
        set step ""
        set power ""
        dict for {temp entries} $table {
            if {![dict exists $entries $code]} {
                error "no figures of code $code at $temp C"
            }
            lassign [dict get $entries $code] at_step at_power
            set step [expr {$step eq "" ? $at_step : min($step, $at_step)}]
            set power [expr {$power eq "" ? $at_power : max($power, $at_power)}]
        }
        if {$least eq "" || $power < [lindex $least 1]} {
            set least [list $code $power]
        }
        if {$power <= $limit && ($best eq "" || $step > [lindex $best 1])} {
            set best [list $code $step]
        }
    }
    if {$best eq ""} {
        return [list [lindex $least 0] 0]
    }
    return [list [lindex $best 0] 1]
}

# the code whose output at temp lies nearest the nominal V_READ, the lower on a tie
proc dac_column::nearest {table temp nominal} {
    set found ""
    foreach key [dict keys $table] {
        if {$key == $temp} {
            set found $key
        }
    }
    if {$found eq ""} {
        error "no figures at $temp C"
    }
    set best ""
    dict for {code entry} [dict get $table $found] {
        set distance [expr {abs([lindex $entry 2] - $nominal)}]
        if {$best eq "" || $distance < [lindex $best 1]
                || ($distance == [lindex $best 1] && $code < [lindex $best 0])} {
            set best [list $code $distance]
        }
    }
    return [lindex $best 0]
}

# every row's levels at both codes, and row 7 read from rest at both codes
proc dac_column::figures_deck {header netlist nominal held} {
    variable rows
    variable far_row
    set text "dac_column at the nominal and held codes\n[circuit $header $netlist]"
    append text ".control\nset numdgt=10\nlet supply = @vdd\[dc\]\nset supply = \"\$&supply\"\n"
    foreach {tag code} [list nominal $nominal held $held] {
        append text [code_lines $code]
        for {set row 0} {$row < $rows} {incr row} {
            append text "alter vrb$row dc = 0\ndc rlev$row 5k 20k 1k\n"
            append text "let bitline = -i(vbl)\nlet drawn = -i(vdd)\n"
            append text "let steps = bitline\[0,14\] - bitline\[1,15\]\n"
            append text "let step_${tag}_r$row = vecmin(steps)\n"
            append text "let power_${tag}_r$row = supply*(drawn\[0\] + bitline\[0\])\n"
            append text "print step_${tag}_r$row power_${tag}_r$row\n"
            append text "alter vrb$row dc = \$supply\nalter rlev$row = [expr {5 + $row}]k\n"
        }

        # the strobe bench's read of the far row at 20 kOhm, the settling against the strobe
        set row $far_row
        append text "alter vrb$row dc = 0\nalter vrep dc = 0\n"
        append text "alter rlev$row = 19k\nop\nlet current = -i(vbl)\nset current_19k = \"\$&current\"\n"
        append text "alter rlev$row = 20k\nop\nlet current = -i(vbl)\nset current_20k = \"\$&current\"\n"
        append text "alter vrb$row dc = \$supply\nalter vrep dc = \$supply\n"
        append text "alter vrb$row pulse = \[ \$supply 0 2n 100p 100p 1u 2u \]\n"
        append text "alter vrep pulse = \[ \$supply 0 2n 100p 100p 1u 2u \]\n"
        append text "tran 50p 80n 0 50p\n"
        append text "let midway = \$supply/2\n"
        append text "let half_step = abs(\$current_19k - \$current_20k)/2\n"
        append text "let miss = abs(-i(vbl) - \$current_20k)\n"
        append text "meas tran t_assert when v(rep_readb)=midway fall=1\n"
        append text "meas tran t_strobe when v(strobe)=midway rise=1\n"
        append text "let band = half_step\nif miss\[length(miss) - 1\] ge half_step\n  let band = -1\nend\n"
        append text "meas tran settled when miss=band cross=last from=2n\n"
        append text "let margin_$tag = 100*((t_strobe - t_assert)/(settled - t_assert) - 1)\n"
        append text "print margin_$tag\n"
        append text "alter vrb$row pulse = \[ \$supply \$supply 0 1n 1n 1u 2u \]\n"
        append text "alter vrep pulse = \[ \$supply \$supply 0 1n 1n 1u 2u \]\n"
        append text "alter rlev$row = [expr {5 + $row}]k\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# figures of the second run: smallest steps, read power at the held code, the lesser margin
# and the trim gain
proc dac_column::figures {values} {
    variable rows
    set result [dict create]
    set margins [lmap name {margin_nominal margin_held} {printed $values $name figures}]
    foreach tag {nominal held} {
        set smallest ""
        set power ""
        for {set row 0} {$row < $rows} {incr row} {
            set step [printed $values step_${tag}_r$row figures]
            set drawn [printed $values power_${tag}_r$row figures]
            set smallest [expr {$smallest eq "" ? $step : min($smallest, $step)}]
            set power [expr {$power eq "" ? $drawn : max($power, $drawn)}]
        }
        dict set result step_$tag $smallest
        dict set result power_$tag $power
    }
    set nominal [dict get $result step_nominal]
    if {$nominal <= 0} {
        error "the smallest step at the nominal code is [expr {$nominal * 1e9}] nA, so no trim gain can be taken"
    }
    dict set result margin [tcl::mathfunc::min {*}$margins]
    dict set result gain [expr {100.0 * ([dict get $result step_held] / $nominal - 1)}]
    return $result
}

proc dac_column::main {root} {
    global env
    variable limits
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set folder [file normalize $env(SIGNOFF_DIR)]
    set temp [pausense::decimal $env(SIGNOFF_TEMP)]
    set limit [lindex [accept::limit [accept::rows [file join $root $limits]] read_power_dac] 1]

    set output [file join $folder outputs]
    runs::run [list $output [output_deck $header $netlist]] "output run"
    set choice [file join $folder choice]
    runs::run [list $choice [choice_deck $header $netlist [outputs [runs::values $output]]]] "choice run"
    set values [runs::values $choice]
    set table [table $values]
    set row [choice_row $values]
    lassign [held $table [expr {$limit / 1e6}]] held holds
    set nominal_bias [nominal_bias $root]
    set nominal [nearest $table $temp $nominal_bias]
    set reason [expr {$holds ? "read power held at every temperature" : "no code holds the read power at every temperature"}]

    # the crossings hold the code of the locked corner, which PAUSENSE_HELD_CODE gives
    if {[info exists env(PAUSENSE_HELD_CODE)]} {
        code_lines $env(PAUSENSE_HELD_CODE)
        set held $env(PAUSENSE_HELD_CODE)
        set reason "given by PAUSENSE_HELD_CODE"
    }
    puts "held code $held ($reason), nominal code $nominal"
    dict for {at entries} $table {
        lassign [dict get $entries $held] step power vread
        puts [format "held code at %s C: v_read %.4f V, smallest step %.2f nA and read power %.3f uW on row %d" \
            $at $vread [expr {$step * 1e9}] [expr {$power * 1e6}] $row]
    }

    set run [file join $folder figures]
    runs::run [list $run [figures_deck $header $netlist $nominal $held]] "figures run"
    set figures [figures [runs::values $run]]
    puts "held_code = $held"
    puts "nominal_code = $nominal"
    puts [format "min_step_held_na = %.6g" [expr {[dict get $figures step_held] * 1e9}]]
    puts [format "min_step_nominal_na = %.6g" [expr {[dict get $figures step_nominal] * 1e9}]]
    puts [format "read_power_uw = %.6g" [expr {[dict get $figures power_held] * 1e6}]]
    puts [format "margin_pct = %.6g" [dict get $figures margin]]
    puts [format "trim_gain_pct = %.6g" [dict get $figures gain]]
}

# v_read_bias of cells/bias.spice
proc dac_column::nominal_bias {root} {
    set path [file join $root cells bias.spice]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^\.param v_read_bias = (\S+)$} $text]
    if {[llength $found] != 2 || [catch {pausense::decimal [lindex $found 1]} value]} {
        error "$path does not set v_read_bias once as a number"
    }
    return $value
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/dac_column.tcl, run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set"
        exit 2
    }
    if {[catch {dac_column::main $root} message]} {
        puts stderr "dac_column: $message"
        exit 1
    }
}
