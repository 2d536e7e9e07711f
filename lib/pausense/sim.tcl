# ngspice operating points of read stages, many stages a deck, every level in turn

namespace eval sim {}

proc sim::um {value} {
    return [format %gu $value]
}

# one deck at one corner and temperature; each stage is a sizing dict with vread,
# and may carry clamp 1 to hold its bitline at vbl without the termination resistor
proc sim::deck {stages process vdd temp vbl rbl levels {mismatch 0} {seed 1}} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set section mos_$process
    if {$mismatch} {
        set section mos_${process}_mismatch
    }
    set text "read stages at $process, [format %g $vdd] V, [format %g $temp] C\n"
    append text ".lib $models $section\n"
    if {$mismatch} {
        append text ".param mm_ok=1\n.options seed=$seed\n"
    }
    append text ".temp [format %g $temp]\n"
    append text ".options gmin=1e-15\n"
    append text "vdd vdd 0 [format %g $vdd]\n"
    append text "vbl termination 0 [format %g $vbl]\n"
    set index 0
    foreach stage $stages {
        dict with stage {}
        append text "vread$index gate$index 0 [format %g $vread]\n"
        append text "xmp1_$index a$index 0 vdd vdd sg13_hv_pmos w=[um $mp1_w] l=[um $mp1_l] ng=1 m=1\n"
        append text "rlevel$index a$index b$index [format %g [lindex $levels 0]]\n"
        append text "xmn1_$index b$index gate$index 0 0 sg13_hv_nmos w=[um $mn1_w] l=[um $mn1_l] ng=1 m=1\n"
        append text "xmn2_$index bl$index b$index 0 0 sg13_hv_nmos w=[um $mn2_w] l=[um $mn2_l] ng=1 m=1\n"
        if {[dict exists $stage clamp] && [dict get $stage clamp]} {
            append text "vclamp$index bl$index termination 0\n"
        } else {
            append text "rterm$index termination bl$index [format %g $rbl]\n"
        }
        incr index
    }

    append text ".control\nset numdgt=10\n"
    set level_index 0
    foreach level $levels {
        for {set k 0} {$k < $index} {incr k} {
            append text "alter rlevel$k [format %g $level]\n"
        }
        append text "op\n"
        for {set k 0} {$k < $index} {incr k} {
            set name s${k}_l$level_index
            append text "let ${name}_i1 = (v(a$k) - v(b$k)) / [format %g $level]\n"
            append text "let ${name}_vb = v(b$k)\n"
            append text "let ${name}_vds2 = v(bl$k)\n"
            append text "let ${name}_ibl = ([format %g $vbl] - v(bl$k)) / [format %g $rbl]\n"
            if {[dict exists [lindex $stages $k] clamp] && [dict get [lindex $stages $k] clamp]} {
                append text "let ${name}_ibl = -i(vclamp$k)\n"
            }
            append text "let ${name}_vdsat2 = @n.xmn2_$k.nsg13_hv_nmos\[vdss\]\n"
            append text "let ${name}_vdsat1 = @n.xmn1_$k.nsg13_hv_nmos\[vdss\]\n"
            foreach figure {i1 vb vds2 ibl vdsat2 vdsat1} {
                append text "print ${name}_$figure\n"
            }
        }
        incr level_index
    }
    append text ".endc\n.end\n"
    return $text
}

# results of one deck's run: for each stage a list of level dicts
proc sim::read {folder count levels} {
    set values [runs::values $folder]
    set stages {}
    for {set k 0} {$k < $count} {incr k} {
        set results {}
        for {set l 0} {$l < [llength $levels]} {incr l} {
            set result [dict create]
            foreach figure {i1 vb vds2 ibl vdsat2 vdsat1} {
                set name s${k}_l${l}_$figure
                if {![dict exists $values $name] || [llength [dict get $values $name]] != 1} {
                    error "$folder did not print $name once"
                }
                dict set result $figure [dict get $values $name]
            }
            lappend results $result
        }
        lappend stages $results
    }
    return $stages
}

# smallest signed step, sign, power at the lowest level and the worst margins from the kit's V_DSAT
proc sim::figures {results vdd} {
    lassign [model::steps [lmap result $results {dict get $result ibl}]] smallest same_sign
    set mn1_spare ""
    set mn2_spare ""
    foreach result $results {
        set spare1 [expr {[dict get $result vb] - [dict get $result vdsat1]}]
        set spare2 [expr {[dict get $result vdsat2] - [dict get $result vds2]}]
        if {$mn1_spare eq "" || $spare1 < $mn1_spare} {
            set mn1_spare $spare1
        }
        if {$mn2_spare eq "" || $spare2 < $mn2_spare} {
            set mn2_spare $spare2
        }
    }
    set first [lindex $results 0]
    return [dict create min_step $smallest same_sign $same_sign \
        power [expr {$vdd * ([dict get $first i1] + [dict get $first ibl])}] \
        i_first [dict get $first ibl] i_last [dict get [lindex $results end] ibl] \
        mn1_spare $mn1_spare mn2_spare $mn2_spare]
}
