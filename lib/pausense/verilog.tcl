# pausense verilog: coefficients of the read stage's Verilog-A model from the levels bench

namespace eval verilog {
    variable limits signoff/read_column.limits.toml
    variable bench benches/levels.sp
    variable coefficients views/read_stage_coefficients.va
    variable cells {body_tap read_stage row_driver read_replica strobe_delay read_column}

    # powers of the resistance term and of the temperature term
    variable level_degree 4
    variable sense_degree 2
    variable corner_order {typical slow fast}

    # steps of the inputs for their gains, V; V_READ is stepped either way by the
    # trim span, because a gain from one small step missed the trimmed levels by 2 steps.
    # The steps of V_READ and the body bound the span in which the model holds.
    variable variants {base {} vread_up {v_read 0.05} vread_down {v_read -0.05} supply {vdd 0.024}
        body_up {vbody 0.1} body_down {vbody -0.1}}

    # the resistance term is taken at (R - centre) / span
    variable centre 12500.0
    variable span 7500.0
}

# every locked corner at every temperature
proc verilog::points {corners temperatures} {
    variable corner_order
    set result {}
    dict for {name corner} $corners {
        if {$name ni $corner_order} {
            error "the limits hold the corner $name, which the model has no index for"
        }
    }
    foreach name $corner_order {
        if {![dict exists $corners $name]} {
            error "the limits hold no corner $name"
        }
    }
    foreach name $corner_order {
        set corner [dict get $corners $name]
        foreach temp $temperatures {
            lappend result [dict create name ${name}_[format %g $temp] corner $name \
                index [lsearch $corner_order $name] process [dict get $corner process] \
                res [dict get $corner res] vdd [dict get $corner vdd] temp $temp \
                params [dict get $corner params]]
        }
    }
    return $result
}

# the supply, V_READ and the bench parameters of one point with inputs moved by a step,
# a list of input and offset pairs
proc verilog::moved {point v_read step} {
    set vdd [dict get $point vdd]
    set params [dict get $point params]
    foreach {name delta} $step {
        switch -- $name {
            vdd {set vdd [expr {$vdd + $delta}]}
            v_read {set v_read [expr {$v_read + $delta}]}
            vbody {dict set params vbody [expr {[dict get $params vbody] + $delta}]}
            default {error "no input $name to step"}
        }
    }
    list $vdd $v_read $params
}

# the transistor-level levels bench on the schematic of cells/ at one point, with
# one input moved by the variant's step
proc verilog::deck {root point v_read {step {}}} {
    variable bench
    variable cells
    global env
    set channel [open [file join $root $bench]]
    set body [read $channel]
    close $channel
    set body [join [lrange [split $body \n] 1 end] \n]
    lassign [moved $point $v_read $step] vdd v_read params

    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set text "* levels of the schematic at [dict get $point name]\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_[dict get $point process]\n"
    append text ".lib [file join $models cornerRES.lib] res_[dict get $point res]\n"
    append text ".temp [dict get $point temp]\n"
    append text ".param vdd=$vdd v_read_bias=$v_read\n"
    dict for {key value} $params {
        append text ".param $key=$value\n"
    }
    foreach cell $cells {
        append text ".include [file join $root cells $cell.spice]\n"
    }
    return "$text$body"
}

# the currents of one levels run, row by row, in A
proc verilog::bench_currents {folder} {
    set table [read_levels [file join $folder levels.dat]]
    set result {}
    dict for {row entries} [lsort -stride 2 -integer $table] {
        lappend result [lmap entry $entries {lindex $entry 2}]
    }
    return $result
}

# least-squares coefficients of a polynomial of the given degree in x
proc verilog::polynomial {xs ys degree} {
    package require math::linearalgebra
    if {[llength $xs] != [llength $ys] || [llength $xs] <= $degree} {
        error "[pausense::count [llength $xs] point] and [pausense::count [llength $ys] value] cannot fix a polynomial of degree $degree"
    }
    set matrix {}
    foreach x $xs {
        set row {}
        for {set k 0} {$k <= $degree} {incr k} {
            lappend row [expr {$x ** $k}]
        }
        lappend matrix $row
    }
    return [math::linearalgebra::leastSquaresSVD $matrix $ys]
}

proc verilog::evaluate {coefficients x} {
    set sum 0.0
    set power 1.0
    foreach coefficient $coefficients {
        set sum [expr {$sum + $coefficient * $power}]
        set power [expr {$power * $x}]
    }
    return $sum
}

# the quadratic in (T - 27) through three temperatures, coefficient by coefficient;
# sets is a list of {temp coefficients}
proc verilog::through_temperatures {sets} {
    if {[llength $sets] != 3} {
        error "the temperature terms need exactly three temperatures, not [llength $sets]"
    }
    set matrix {}
    foreach set $sets {
        set t [expr {[lindex $set 0] - 27.0}]
        lappend matrix [list 1.0 $t [expr {$t * $t}]]
    }
    set count [llength [lindex $sets 0 1]]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set values [lmap set $sets {lindex $set 1 $k}]
        lappend result [math::linearalgebra::solveGauss $matrix $values]
    }
    return $result
}

proc verilog::positions {levels} {
    variable centre
    variable span
    lmap level $levels {expr {($level - $centre) / $span}}
}

# coefficients of one corner from its runs: runs is a dict temp -> variant -> row 0 currents
proc verilog::fit_corner {levels runs} {
    variable level_degree
    variable sense_degree
    variable variants
    set xs [positions $levels]
    set fitted [dict create]
    foreach term {base vread_gain vread_curve supply_gain body_gain body_curve} {
        set sets {}
        dict for {temp variant_runs} $runs {
            set base [dict get $variant_runs base]
            set degree $sense_degree
            switch -- $term {
                base {
                    set ys $base
                    set degree $level_degree
                }
                vread_gain - vread_curve - body_gain - body_curve {
                    lassign [split $term _] input kind
                    set delta [lindex [dict get $variants ${input}_up] 1]
                    if {abs([lindex [dict get $variants ${input}_down] 1] + $delta) > 1e-12} {
                        error "the $input input must be stepped by the same amount either way"
                    }
                    set ys [lmap up [dict get $variant_runs ${input}_up] down [dict get $variant_runs ${input}_down] \
                        current $base {
                        if {$kind eq "gain"} {
                            expr {($up - $down) / (2.0 * $delta)}
                        } else {
                            expr {($up + $down - 2.0 * $current) / (2.0 * $delta * $delta)}
                        }
                    }]
                }
                supply_gain {
                    set delta [lindex [dict get $variants supply] 1]
                    set ys [lmap moved [dict get $variant_runs supply] current $base {
                        expr {($moved - $current) / $delta}
                    }]
                }
            }
            lappend sets [list $temp [polynomial $xs $ys $degree]]
        }
        dict set fitted $term [through_temperatures $sets]
    }
    return $fitted
}

# least and greatest offset of one input over the variants, 0 included; the input is an
# input of verilog::deck
proc verilog::input_span {input} {
    variable variants
    set offsets {0.0}
    dict for {variant step} $variants {
        foreach {name delta} $step {
            if {$name eq $input} {
                lappend offsets $delta
            }
        }
    }
    if {[llength $offsets] < 3} {
        error "no variant steps $input both ways"
    }
    list [tcl::mathfunc::min {*}$offsets] [tcl::mathfunc::max {*}$offsets]
}

# the generated include: one block of assignments a corner
proc verilog::coefficient_text {fits} {
    variable corner_order
    variable centre
    variable span
    lassign [input_span v_read] vread_low vread_high
    lassign [input_span vbody] body_low body_high
    set text "// centre and span of the resistance term, ohm\n"
    append text "centre = [format %.1f $centre];\nspan = [format %.1f $span];\n"
    append text "\n// span of the fit in the body bias, V\n"
    append text "body_low = [format %.6g $body_low];\nbody_high = [format %.6g $body_high];\n"
    foreach name $corner_order {
        set fit [dict get $fits $name]
        set vread_nominal [dict get $fit vread_nominal]
        append text "\n// $name\n"
        append text "if (corner == [lsearch $corner_order $name]) begin\n"
        append text "    supply_nominal = [format %.6g [dict get $fit supply_nominal]];\n"
        append text "    vread_nominal = [format %.6g $vread_nominal];\n"
        append text "    vread_low = [format %.6g [expr {$vread_nominal + $vread_low}]];\n"
        append text "    vread_high = [format %.6g [expr {$vread_nominal + $vread_high}]];\n"
        foreach {term prefix} {base level vread_gain vread_gain vread_curve vread_curve supply_gain supply_gain
                body_gain body_gain body_curve body_curve} {
            set k 0
            foreach temperature_terms [dict get $fit $term] {
                set j 0
                foreach value $temperature_terms {
                    append text "    ${prefix}_${k}_$j = [format %.10e $value];\n"
                    incr j
                }
                incr k
            }
        }
        append text "end\n"
    }
    return $text
}

proc verilog::main {root spec spec_path} {
    variable limits
    variable variants
    variable coefficients
    uplevel #0 [list source [file join $root benches levels.tcl]]
    set sizing [netlist::read_sizing [file join $root design sizing.tcl] [file join $root design replica.tcl]]
    set v_read [dict get $sizing v_read]
    set points [points [strobe::corners [file join $root $limits]] [dict get $spec temperatures]]
    set levels [dict get $spec levels]
    if {[llength $levels] != [llength $::levels]
            || [lsearch -not [lmap ours $levels bench $::levels {expr {$ours == $bench}}] 1] >= 0} {
        error "the levels bench sweeps $::levels ohm, not the specification's levels"
    }

    set folder [file join $root build pausense verilog]
    set jobs {}
    foreach point $points {
        dict for {variant step} $variants {
            lappend jobs [file join $folder [dict get $point name]_$variant] [deck $root $point $v_read $step]
        }
    }
    runs::run $jobs "verilog"

    set fits [dict create]
    foreach point $points {
        set name [dict get $point corner]
        set runs [expr {[dict exists $fits $name] ? [dict get $fits $name runs] : {}}]
        dict for {variant step} $variants {
            set currents [lindex [bench_currents [file join $folder [dict get $point name]_$variant]] 0]
            if {[llength $currents] != [llength $levels]} {
                error "the levels bench gave [pausense::count [llength $currents] current] at [dict get $point name], not [llength $levels]"
            }
            dict set runs [dict get $point temp] $variant $currents
        }
        dict set fits $name runs $runs
        dict set fits $name supply_nominal [dict get $point vdd]
        dict set fits $name vread_nominal $v_read
    }
    dict for {name fit} $fits {
        dict set fits $name [dict merge $fit [fit_corner $levels [dict get $fit runs]]]
    }

    set first "// written by pausense verilog from [pausense::relative $root $spec_path], the levels bench on the schematic at every locked corner; do not edit"
    pausense::write_files [list [list [file join $root $coefficients] $first [coefficient_text $fits]]]
    puts "pausense verilog: [pausense::count [llength $points] point], [pausense::count [expr {[llength $jobs] / 2}] run],\
        coefficients in $coefficients"
}

# the compiled model at one point, a stage for every level, each behind its own termination
proc verilog::model_deck {point osdi v_read levels {step {}}} {
    lassign [moved $point $v_read $step] vdd v_read params
    set text "* read_stage model at [dict get $point name]\n"
    append text ".temp [dict get $point temp]\n"
    append text "vdd vdd_read 0 $vdd\n"
    append text "vr v_read 0 $v_read\n"
    append text "vbody body 0 [dict get $params vbody]\n"
    set index 0
    foreach level $levels {
        append text "vbl$index termination$index 0 [dict get $params vbl]\n"
        append text "rbl$index termination$index bl$index [dict get $params rbl]\n"
        append text "nstage$index bl$index 0 vdd_read v_read body level$index\n"
        append text ".model level$index read_stage r_mem=$level corner=[dict get $point index]\n"
        incr index
    }
    append text ".control\npre_osdi $osdi\nset numdgt=10\nop\n"
    for {set index 0} {$index < [llength $levels]} {incr index} {
        append text "let model_$index = -i(vbl$index)\nprint model_$index\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc verilog::model_currents {folder count} {
    set values [runs::values $folder]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $values model_$index] || [llength [dict get $values model_$index]] != 1} {
            error "$folder did not print model_$index once"
        }
        lappend result [dict get $values model_$index]
    }
    return $result
}

# the worst distance of the model from the bench at one point, in steps of the smallest
# step of the bench at that point; rows holds every row's currents, model one current a level
proc verilog::compare {rows model} {
    if {[llength $rows] == 0} {
        error "no rows to compare"
    }
    set smallest ""
    foreach currents $rows {
        if {[llength $currents] != [llength $model]} {
            error "a row holds [pausense::count [llength $currents] level] and the model [llength $model]"
        }
        if {[llength $currents] < 2} {
            error "a row holds fewer than two levels"
        }
        for {set k 0} {$k < [llength $currents] - 1} {incr k} {
            set step [expr {abs([lindex $currents $k] - [lindex $currents $k+1])}]
            if {$smallest eq "" || $step < $smallest} {
                set smallest $step
            }
        }
    }
    if {$smallest <= 0} {
        error "two levels of the bench give the same current"
    }
    set worst ""
    set row 0
    foreach currents $rows {
        set level 0
        foreach current $currents predicted $model {
            set error [expr {($predicted - $current) / $smallest}]
            if {$worst eq "" || abs($error) > abs($worst)} {
                set worst $error
                set place [list $row $level]
            }
            incr level
        }
        incr row
    }
    return [dict create error $worst row [lindex $place 0] level [lindex $place 1] step $smallest]
}

proc verilog::within {result limit} {
    expr {abs([dict get $result error]) <= $limit}
}

# the compiled model against the levels bench on the schematic at every point, both with
# the inputs moved by step
proc verilog::check {root osdi temperatures {limit 0.25} {step {}}} {
    variable limits
    uplevel #0 [list source [file join $root benches levels.tcl]]
    if {![file readable $osdi]} {
        error "no compiled model at $osdi"
    }
    set osdi [file normalize $osdi]
    set sizing [netlist::read_sizing [file join $root design sizing.tcl] [file join $root design replica.tcl]]
    set v_read [dict get $sizing v_read]
    set points [points [strobe::corners [file join $root $limits]] $temperatures]
    set levels $::levels

    set folder [file join $root build views model]
    set jobs {}
    foreach point $points {
        lappend jobs [file join $folder [dict get $point name]_bench] [deck $root $point $v_read $step]
        lappend jobs [file join $folder [dict get $point name]_model] [model_deck $point $osdi $v_read $levels $step]
    }
    runs::run $jobs "model"

    set worst ""
    set lines {}
    foreach point $points {
        set rows [bench_currents [file join $folder [dict get $point name]_bench]]
        set model [model_currents [file join $folder [dict get $point name]_model] [llength $levels]]
        set result [compare $rows $model]
        dict set result point [dict get $point name]
        lappend lines [format "%-10s %+.3f steps at row %d, %g kOhm (step %.1f nA)" [dict get $point name] \
            [dict get $result error] [dict get $result row] [expr {[lindex $levels [dict get $result level]] / 1000.0}] \
            [expr {[dict get $result step] * 1e9}]]
        if {$worst eq "" || abs([dict get $result error]) > abs([dict get $worst error])} {
            set worst $result
        }
    }
    dict set worst lines $lines
    dict set worst pass [within $worst $limit]
    return $worst
}
