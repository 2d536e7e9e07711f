# MN2 size study behind the termination for the mn2_base_size fault, by the square-law model and ngspice

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}
set spec [spec::load [file join $root spec read_path.tcl]]
set devices [size::devices $root]
set signed [netlist::design $root]
set vread [dict get $signed v_read]
set levels [dict get $spec levels]
set points {}
foreach corner [dict get $spec corners] {
    foreach temp [dict get $spec temperatures] {
        lappend points [list $corner [format %g $temp]]
    }
}
set sections {typical mos_tt slow mos_ss fast mos_ff}
set fault {0.5 0.5}
set limit 40e-9

# the sweep asks 50 mV of MN2 spare from the model plus the committed correction of 37.5 mV
# (Sizing of the read stage, section Corrections), which leaves 12.5 mV of the model's own
set mn2_spare [expr {$sweep::mn2_margin - 0.0375}]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc geometry {size} {
    if {![regexp {^([0-9.]+)/([0-9.]+)$} $size -> w l]} {
        error "MN2 size '$size' is not W/L in um"
    }
    list $w $l
}

proc label {size} {
    string map {/ x} $size
}

proc range {at} {
    format "%g-%g" [expr {[lindex $::levels $at] / 1000.0}] [expr {[lindex $::levels $at+1] / 1000.0}]
}

# smallest step and its level pair
proc smallest {currents} {
    set least ""
    for {set k 0} {$k < [llength $currents] - 1} {incr k} {
        set step [expr {[lindex $currents $k] - [lindex $currents $k+1]}]
        if {$least eq "" || abs($step) < abs([lindex $least 0])} {
            set least [list $step $k]
        }
    }
    return $least
}

proc nA {value} {
    format %.1f [expr {$value * 1e9}]
}

# model figures at the signed first stage, scale multiplies MN2's beta alone
proc model_figures {w l {scale 1.0}} {
    global devices spec signed vread levels points
    set sizing [dict replace $signed mn2_w $w mn2_l $l]
    set figures [dict create worst "" power ""]
    foreach point $points {
        lassign $point corner temp
        set context [model::context $devices $spec $sizing $corner $temp $vread]
        dict set context mn2 w [expr {[dict get $context mn2 w] * $scale}]
        set results [lmap resistance $levels {model::level $context $resistance}]
        lassign [smallest [lmap result $results {dict get $result ibl}]] step at
        dict set figures $corner $temp [list $step $at $results]
        if {[dict get $figures worst] eq "" || abs($step) < abs([lindex [dict get $figures worst] 0])} {
            dict set figures worst [list $step "$corner [format %g $temp], [range $at]"]
        }
        set spare [lindex [lsort -real [lmap result $results {dict get $result mn2_spare}]] 0]
        if {![dict exists $figures spare] || $spare < [dict get $figures spare]} {
            dict set figures spare $spare
        }
        set power [dict get [lindex $results 0] power]
        if {[dict get $figures power] eq "" || $power > [lindex [dict get $figures power] 0]} {
            dict set figures power [list $power "$corner [format %g $temp]"]
        }
    }
    return $figures
}

# slope terms at the worst step
proc terms {w l} {
    set figures [model_figures $w $l]
    lassign [dict get $figures worst] step where
    regexp {^(\w+) ([0-9.]+),} $where -> corner temp
    lassign [dict get $figures $corner $temp] step at results
    set context [model::context $::devices $::spec [dict replace $::signed mn2_w $w mn2_l $l] $corner $temp $::vread]
    set p [dict get $context mn2]
    set upper [lindex $results $at]
    set lower [lindex $results $at+1]
    set dvb [expr {[dict get $upper vb] - [dict get $lower vb]}]
    set vb [expr {([dict get $upper vb] + [dict get $lower vb]) / 2}]
    lassign [model::bitline $context $vb] current vds saturated
    set beta [expr {[dict get $p kp] * $w / $l}]
    set n [dict get $p n]
    set lambda [dict get $p lambda]
    set vov [expr {$vb - [dict get $p vt]}]
    set modulation [expr {1 + $lambda * $vds}]
    if {$saturated} {
        set gm [expr {$beta * $vov / $n * $modulation}]
        set gds [expr {$lambda * $beta * $vov * $vov / (2 * $n)}]
    } else {
        set gm [expr {$beta * $vds * $modulation}]
        set gds [expr {$beta * ($vov - $n * $vds) * $modulation + $lambda * $beta * ($vov * $vds - $n * $vds * $vds / 2)}]
    }
    set rbl [dict get $::spec rbl]
    set slope [expr {$gm / (1 + $rbl * $gds)}]
    puts [format "%-8s %-18s %-9s beta*rbl %6.2f /V  beta*rbl*V_OV %5.2f  V_DS %.3f V  g_m %5.1f uA/V  rbl*g_ds %6.3f  g %5.2f uA/V  dV_B %5.2f mV  g*dV_B %6.1f nA  model %6.1f nA" \
        $w/$l $where [expr {$saturated ? "saturated" : "linear"}] [expr {$beta * $rbl}] [expr {$beta * $rbl * $vov}] $vds \
        [expr {$gm * 1e6}] [expr {$rbl * $gds}] [expr {$slope * 1e6}] [expr {$dvb * 1e3}] [nA [expr {$slope * $dvb}]] [nA $step]]
}

proc model_line {size} {
    lassign [geometry $size] w l
    set figures [model_figures $w $l]
    lassign [dict get $figures slow 85] step at results
    set currents [lmap result $results {dict get $result ibl}]
    set first [expr {[lindex $currents 0] - [lindex $currents 1]}]
    set last [expr {[lindex $currents end-1] - [lindex $currents end]}]
    lassign [dict get $figures worst] worst where
    set typical [lindex [dict get $figures typical 27] 2 0]
    lassign [dict get $figures power] power busiest
    set area [model::area $::root [dict replace $::signed mn2_w $w mn2_l $l]]
    puts [format "%-9s model    slow 85 %6s nA (%s), %6s and %6s nA at 5-6 and 19-20  worst %6s nA (%s)  5 kOhm typical 27 %6.2f uA  power %5.2f uW (%s)  MN2 spare %4.0f mV  area %.1f um2" \
        $size [nA $step] [range $at] [nA $first] [nA $last] [nA $worst] $where [expr {[dict get $typical ibl] * 1e6}] [expr {$power * 1e6}] $busiest \
        [expr {[dict get $figures spare] * 1e3}] $area]
}

# one stage in ngspice, a folder a size and point
proc stage_runs {out size} {
    global root sections
    lassign [geometry $size] w l
    set base [file join $out [label $size]]
    file delete -force $base
    file mkdir $base
    set text [read_file [file join $root design sizing.tcl]]
    if {[regsub -line {^(\s*)mn2_w\s+\S+\s+mn2_l\s+\S+(.*)$} $text "\\1mn2_w $w mn2_l $l\\2" text] != 1} {
        error "design/sizing.tcl has no MN2 line"
    }
    write_file [file join $base sizing.tcl] $text
    exec tclsh [file join $root bin pausense] netlist [file join $base sizing.tcl] [file join $base cells]

    set deck [read_file [file join $root benches review mn2_steps.sp]]
    set results {}
    foreach point $::points {
        lassign $point corner temp
        set vdd [dict get [spec::corner $::spec $corner] vdd]
        set section [dict get $sections $corner]
        set text "one read stage at $section [format %g $temp] C [format %g $vdd] V, MN2 $size\n[string range $deck [expr {[string first \n $deck] + 1}] end]"
        regsub -line {^(\.lib \S+cornerMOShv\.lib) mos_\w+$} $text "\\1 $section" text
        regsub -line {^\.temp \S+$} $text ".temp [format %g $temp]" text
        regsub -line {^\.param vdd = \S+$} $text ".param vdd = [format %g $vdd]" text
        regsub -all -line {^\.include \.\./\.\./cells/} $text ".include ../cells/" text
        set folder [file join $base ${corner}_[format %g $temp]]
        file mkdir $folder
        write_file [file join $folder mn2_steps.sp] $text
        spiceinit $folder
        ngspice $folder mn2_steps.sp
        lappend results $point [read_steps [file join $folder steps.dat]]
    }
    return $results
}

# num_threads is set to 1, because ngspice otherwise runs two OpenMP threads whatever OMP_NUM_THREADS says
proc spiceinit {folder} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
}

proc ngspice {folder deck} {
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice in $folder: $message"
    }
}

proc read_steps {path} {
    set rows {}
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        lappend rows $line
    }
    if {[llength $rows] != [llength $::levels]} {
        error "$path holds [llength $rows] levels"
    }
    return $rows
}

proc stage_line {size results} {
    set worst ""
    set power ""
    set sign 1
    foreach {point rows} $results {
        lassign $point corner temp
        set currents [lmap row $rows {lindex $row 1}]
        lassign [smallest $currents] step at
        for {set k 0} {$k < [llength $currents] - 1} {incr k} {
            set sign [expr {$sign && [lindex $currents $k] > [lindex $currents $k+1]}]
        }
        if {$corner eq "slow" && $temp == 85} {
            set slow [list $step $at [expr {[lindex $currents 0] - [lindex $currents 1]}] [expr {[lindex $currents end-1] - [lindex $currents end]}]]
        }
        if {$corner eq "typical" && $temp == 27} {
            set typical [lindex $rows 0 1]
        }
        if {$worst eq "" || abs($step) < abs([lindex $worst 0])} {
            set worst [list $step "$corner $temp, [range $at]"]
        }
        set vdd [dict get [spec::corner $::spec $corner] vdd]
        set drawn [expr {$vdd * ([lindex $rows 0 1] + [lindex $rows 0 4])}]
        if {$power eq "" || $drawn > [lindex $power 0]} {
            set power [list $drawn "$corner $temp"]
        }
    }
    puts [format "%-9s ngspice  slow 85 %6s nA (%s), %6s and %6s nA at 5-6 and 19-20  worst %6s nA (%s)  5 kOhm typical 27 %6.2f uA  power %5.2f uW (%s)  falling %d" \
        $size [nA [lindex $slow 0]] [range [lindex $slow 1]] [nA [lindex $slow 2]] [nA [lindex $slow 3]] [nA [lindex $worst 0]] [lindex $worst 1] [expr {$typical * 1e6}] \
        [expr {[lindex $power 0] * 1e6}] [lindex $power 1] $sign]
}

# sweep grid and the widest MN2 the area allows
proc slope_sizes {} {
    set sizes [list [join $::fault /]]
    foreach w $sweep::mn2_widths {
        foreach l $sweep::mn2_lengths {
            lappend sizes $w/$l
        }
    }
    concat $sizes {10/0.45 14/0.45 17.5/0.45}
}

proc slope_deck {corner temp sizes} {
    set text "MN2 alone behind the termination, node B swept, [dict get $::sections $corner] [format %g $temp] C\n"
    append text ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib [dict get $::sections $corner]\n"
    append text ".temp [format %g $temp]\n.option klu\n\n"
    append text "vb node_b 0 1\nvbl termination 0 [format %g [dict get $::spec vbl]]\n"
    set index 0
    foreach size $sizes {
        lassign [geometry $size] w l
        append text "xmn2_$index bl$index node_b 0 0 sg13_hv_nmos w=${w}u l=${l}u ng=1 m=1\n"
        append text "rbl$index termination bl$index [format %g [dict get $::spec rbl]]\n"
        incr index
    }
    append text "\n.control\nset numdgt=10\nset wr_singlescale\nset wr_vecnames\ndc vb 0.5 1.26 0.001\n"
    append text "wrdata currents.dat"
    for {set k 0} {$k < $index} {incr k} {
        append text " v(bl$k)"
    }
    append text "\n.endc\n.end\n"
}

# lowest node B within the sweep's MN2 margins
proc edge {params} {
    set vt [dict get $params vt]
    set n [dict get $params n]
    for {set vb [expr {$vt + $sweep::vt2_margin}]} {$vb <= 1.26} {set vb [expr {$vb + 0.001}]} {
        lassign [model::bitline [dict create mn2 $params vbl [dict get $::spec vbl] rbl [dict get $::spec rbl] vsb 0.0] $vb] current vds
        if {($vb - $vt) / $n - $vds >= $::mn2_spare} {
            return $vb
        }
    }
    return ""
}

# best design step, over 16 levels a uniform node-B step apart, with the fault's smallest
# step under the limit and node B at the lowest level from the margin edge up
proc bound {currents column edge} {
    set best ""
    set count [llength $::levels]
    for {set tenths 10} {$tenths <= 60} {incr tenths} {
        set dvb [expr {$tenths * 1e-4}]
        for {set bottom $edge} {$bottom <= $edge + 0.15 && $bottom + ($count - 1) * $dvb <= 1.25} {set bottom [expr {$bottom + 0.001}]} {
            set fault ""
            set design ""
            set previous ""
            for {set k 0} {$k < $count} {incr k} {
                set vb [expr {$bottom + $k * $dvb}]
                set index [expr {int(($vb - 0.5) / 0.001)}]
                set weight [expr {($vb - 0.5) / 0.001 - $index}]
                set row [lindex $currents $index]
                set next [lindex $currents $index+1]
                set pair [list [expr {[lindex $row 0] + $weight * ([lindex $next 0] - [lindex $row 0])}] \
                    [expr {[lindex $row $column] + $weight * ([lindex $next $column] - [lindex $row $column])}]]
                if {$previous ne ""} {
                    set step [expr {[lindex $pair 0] - [lindex $previous 0]}]
                    if {$fault eq "" || $step < $fault} {
                        set fault $step
                    }
                    set step [expr {[lindex $pair 1] - [lindex $previous 1]}]
                    if {$design eq "" || $step < $design} {
                        set design $step
                    }
                }
                set previous $pair
            }
            if {$fault < $::limit && ($best eq "" || $design > [lindex $best 0])} {
                set best [list $design $fault $bottom $dvb]
            }
        }
    }
    return $best
}

proc slope_runs {out} {
    set sizes [slope_sizes]
    set avt [lindex [device::pelgrom $::devices nmos] 0]
    foreach point $::points {
        lassign $point corner temp
        set folder [file join $out slopes_${corner}_[format %g $temp]]
        file delete -force $folder
        file mkdir $folder
        write_file [file join $folder mn2_slopes.sp] [slope_deck $corner $temp $sizes]
        spiceinit $folder
        ngspice $folder mn2_slopes.sp

        # bitline currents in A, the fault's first, node B on a 1 mV grid from 0.5 V
        set simulated {}
        foreach line [lrange [split [string trim [read_file [file join $folder currents.dat]]] \n] 1 end] {
            lappend simulated [lmap value [lrange $line 1 end] {expr {([dict get $::spec vbl] - $value) / [dict get $::spec rbl]}}]
        }
        set params [lmap size $sizes {device::at $::devices nmos $corner $temp {*}[geometry $size]}]
        set modelled {}
        foreach row $simulated {
            set vb [expr {0.5 + [llength $modelled] * 0.001}]
            lappend modelled [lmap p $params {
                lindex [model::bitline [dict create mn2 $p vbl [dict get $::spec vbl] rbl [dict get $::spec rbl] vsb 0.0] $vb] 0
            }]
        }

        foreach source {ngspice model} currents [list $simulated $modelled] {
            set found {}
            for {set column 1} {$column < [llength $sizes]} {incr column} {
                set size [lindex $sizes $column]
                lassign [geometry $size] w l
                set edge [edge [lindex $params $column]]
                if {$edge eq ""} {
                    continue
                }
                set best [bound $currents $column $edge]
                if {$best ne ""} {
                    lappend found [concat $best [list $size [expr {$avt / sqrt($w * $l)}]]]
                }
            }
            set found [lsort -real -decreasing -index 0 $found]
            set also [list [dict get $::signed mn2_w]/[dict get $::signed mn2_l] [lindex $sizes end]]
            set shown [lrange $found 0 2]
            foreach entry [lrange $found 3 end] {
                if {[lindex $entry 4] in $also} {
                    lappend shown $entry
                }
            }
            foreach entry $shown {
                lassign $entry design fault bottom dvb size sigma
                puts [format "%-7s %2g  %-7s MN2 %-9s design %6s nA  fault %5s nA  node B from %.3f V  dV_B %.1f mV  sigma(V_T) %.2f mV  dV_B/sigma %.2f" \
                    $corner $temp $source $size [nA $design] [nA $fault] $bottom [expr {$dvb * 1e3}] [expr {$sigma * 1e3}] [expr {$dvb / $sigma}]]
            }
        }
        puts ""
    }
}

set usage "usage: tclsh benches/review/mn2_steps.tcl model W/L...|scale W/L|stage OUT W/L...|slopes OUT"
set arguments [lassign $argv command]
switch -- $command {
    model {
        foreach size $arguments {
            model_line $size
        }
        foreach size $arguments {
            terms {*}[geometry $size]
        }
    }
    scale {
        lassign [geometry [lindex $arguments 0]] w l
        foreach ratio {0.125 0.25 0.5 1 1.5 2 2.5 3 4 8 16 32} {
            lassign [dict get [model_figures $w $l [expr {double($ratio) * $l / $w}]] worst] step where
            puts [format "%s/%s parameters, W/L %6.3f  worst %6s nA (%s)" $w $l $ratio [nA $step] $where]
        }

        # W/L where the worst step meets the limit, either side of the signed W/L
        foreach {low high} [list 0.05 [expr {double($w) / $l}] [expr {double($w) / $l}] 64.0] {
            set rising [expr {[lindex [dict get [model_figures $w $l [expr {$low * $l / $w}]] worst] 0] < $limit}]
            for {set count 0} {$count < 30} {incr count} {
                set middle [expr {sqrt($low * $high)}]
                set below [expr {[lindex [dict get [model_figures $w $l [expr {$middle * $l / $w}]] worst] 0] < $limit}]
                if {$below == $rising} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            puts [format "%s/%s parameters, worst step at %s nA at W/L %.3f" $w $l [nA $limit] $low]
        }
    }
    stage {
        set sizes [lassign $arguments out]
        foreach size $sizes {
            set results [stage_runs $out $size]
            model_line $size
            stage_line $size $results
        }
    }
    slopes {
        slope_runs [lindex $arguments 0]
    }
    default {
        puts stderr $usage
        exit 2
    }
}
