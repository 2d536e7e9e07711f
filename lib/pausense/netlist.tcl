# pausense netlist: the schematics of every cell from a sizing file

namespace eval netlist {
    variable nmos sg13_hv_nmos
    variable pmos sg13_hv_pmos
    variable resistor rppd
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable stage_keys {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l v_read clear_w clear_l comp_w comp_l rows}

    # replica and chain, written by pausense strobe into design/replica.tcl
    variable replica_keys {rppd_w rppd_l rep_loads rep_load_w rep_load_l det_w det_l logic_n_w logic_p_w
        logic_l chain_stages}

    # smallest width and length of each key, um: the kit's KLayout PCell parameters
    # nmosHV_minW 0.30, nmosHV_minL 0.45, pmosHV_minW 0.30, pmosHV_minL 0.40, rppd_minW and
    # rppd_minL 0.50. A key drawn in both device types takes the larger minimum.
    variable minimum {
        mp1_w 0.30 mp1_l 0.40
        mn1_w 0.30 mn1_l 0.45
        mn2_w 0.30 mn2_l 0.45
        clear_w 0.30 clear_l 0.45
        comp_w 0.30 comp_l 0.45
        rppd_w 0.50 rppd_l 0.50
        rep_load_w 0.30 rep_load_l 0.40
        det_w 0.30 det_l 0.45
        logic_n_w 0.30 logic_p_w 0.30 logic_l 0.45
    }

    # counts and their least values
    variable counts {rows 1 rep_loads 0 chain_stages 1}
}

proc netlist::um {value} {
    return [format %gu $value]
}

proc netlist::device {name model drain gate source bulk w l} {
    return "$name $drain $gate $source $bulk $model w=[um $w] l=[um $l] ng=1 m=1"
}

proc netlist::cell {cell ports body source} {
    set text ".subckt $cell $ports\n"
    foreach line $body {
        append text "$line\n"
    }
    append text ".ends $cell\n"
    return [list "* $cell, written by pausense netlist from $source" $text]
}

# a dict set by a file of the design, read in a safe interpreter
proc netlist::read_dict {path name} {
    if {[file isdirectory $path] || ![file readable $path]} {
        error "cannot read the $name $path"
    }
    set interp [interp create -safe]
    set failed [catch {
        $interp invokehidden source $path
        $interp eval [list set $name]
    } result]
    interp delete $interp
    if {$failed} {
        error "$path does not set a $name: $result"
    }
    if {[catch {dict size $result}]} {
        error "$path sets a $name that is not a list of keys and values"
    }
    return $result
}

# a sizing, with the replica and chain of design/replica.tcl under the keys it does not hold
proc netlist::read_sizing {path {replica_path ""}} {
    variable root
    variable stage_keys
    variable replica_keys
    if {$replica_path eq ""} {
        set replica_path [file join $root design replica.tcl]
    }
    set sizing [read_dict $path sizing]
    foreach key $stage_keys {
        if {![dict exists $sizing $key]} {
            error "$path has no $key"
        }
    }
    check_values $path $sizing [concat $stage_keys $replica_keys]
    if {![holds_replica $sizing]} {
        set replica [read_dict $replica_path replica]
        foreach key $replica_keys {
            if {![dict exists $replica $key]} {
                error "$replica_path has no $key"
            }
        }
        check_values $replica_path $replica $replica_keys
        set sizing [dict merge $replica $sizing]
    }
    return $sizing
}

proc netlist::holds_replica {sizing} {
    variable replica_keys
    foreach key $replica_keys {
        if {![dict exists $sizing $key]} {
            return 0
        }
    }
    return 1
}

# the files that a sizing is read from, for the first lines of the netlists
proc netlist::sources {root path} {
    set result [pausense::relative $root $path]
    if {![holds_replica [read_dict $path sizing]]} {
        append result " and [pausense::relative $root [file join $root design replica.tcl]]"
    }
    return $result
}

proc netlist::check_values {path values known} {
    dict for {key value} $values {
        if {$key ni $known} {
            error "$path: $key is not a key of a sizing"
        }
        check_value $path $key $value
    }
}

proc netlist::check_value {source key value} {
    variable minimum
    variable counts
    if {[dict exists $counts $key]} {
        set least [dict get $counts $key]
        if {![string is integer -strict $value] || $value < $least} {
            error "$source: $key is '$value', not a whole number of at least $least"
        }
        return
    }
    if {![string is double -strict $value] || [string match -nocase *inf* $value] \
            || [string match -nocase *nan* $value]} {
        error "$source: $key is '$value', not a number"
    }
    if {[dict exists $minimum $key] && $value < [dict get $minimum $key]} {
        error "$source: $key is $value um, under the kit's minimum of [dict get $minimum $key] um"
    }
}

# the sizing of the design, from design/sizing.tcl and design/replica.tcl
proc netlist::design {root} {
    read_sizing [file join $root design sizing.tcl] [file join $root design replica.tcl]
}

# two-input gates of the replica and chain, stacked devices at twice the width
proc netlist::nand2 {prefix a b out sizing} {
    variable nmos
    variable pmos
    dict with sizing {}
    list \
        [device ${prefix}_p1 $pmos $out $a vdd_read vdd_read $logic_p_w $logic_l] \
        [device ${prefix}_p2 $pmos $out $b vdd_read vdd_read $logic_p_w $logic_l] \
        [device ${prefix}_n1 $nmos $out $a ${prefix}_tail vss [expr {2 * $logic_n_w}] $logic_l] \
        [device ${prefix}_n2 $nmos ${prefix}_tail $b vss vss [expr {2 * $logic_n_w}] $logic_l]
}

proc netlist::nor2 {prefix a b out sizing} {
    variable nmos
    variable pmos
    dict with sizing {}
    list \
        [device ${prefix}_p1 $pmos ${prefix}_upper $a vdd_read vdd_read [expr {2 * $logic_p_w}] $logic_l] \
        [device ${prefix}_p2 $pmos $out $b ${prefix}_upper vdd_read [expr {2 * $logic_p_w}] $logic_l] \
        [device ${prefix}_n1 $nmos $out $a vss vss $logic_n_w $logic_l] \
        [device ${prefix}_n2 $nmos $out $b vss vss $logic_n_w $logic_l]
}

# cells/*.spice and cells/bias.spice of one sizing, into the folder out
proc netlist::write {sizing source out} {
    variable nmos
    variable pmos
    dict with sizing {}
    set cells {}

    # isolated pocket of MN2, no devices of its own
    lappend cells body_tap [cell body_tap "vdd_read body" {} $source]

    lappend cells read_stage [cell read_stage "vdd_read vss v_readb v_read mem_a mem_b bl body" [list \
        [device xmp1 $pmos mem_a v_readb vdd_read vdd_read $mp1_w $mp1_l] \
        [device xmn1 $nmos mem_b v_read vss vss $mn1_w $mn1_l] \
        [device xmn2 $nmos bl mem_b vss body $mn2_w $mn2_l]] $source]

    # the clear device holds node B at vss while v_readb is high; the compensation
    # device, with source and drain on v_readb, takes up the gate charge that MN1 gives back
    lappend cells row_driver [cell row_driver "vss v_readb v_read mem_b" [list \
        [device xclear $nmos mem_b v_readb vss vss $clear_w $clear_l] \
        [device xcomp $nmos v_readb v_read v_readb vss $comp_w $comp_l]] $source]

    set ports "vdd_read vss v_read"
    for {set row 0} {$row < $rows} {incr row} {append ports " v_readb$row"}
    for {set row 0} {$row < $rows} {incr row} {append ports " mem_a$row"}
    for {set row 0} {$row < $rows} {incr row} {append ports " mem_b$row"}
    append ports " bl body"
    set body {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend body "xdriver$row vss v_readb$row v_read mem_b$row row_driver"
        lappend body "xstage$row vdd_read vss v_readb$row v_read mem_a$row mem_b$row bl body read_stage"
    }
    # the replica reads its own kit rppd of 20 kOhm, with the stage's MN2 drain on vss,
    # and the extra gate load on node B carries most of the strobe delay
    set replica [list \
        "xdriver vss rep_readb v_read rep_b row_driver" \
        "xstage vdd_read vss rep_readb v_read rep_a rep_b vss body read_stage" \
        "xreference rep_a rep_b vss $netlist::resistor w=[um $rppd_w] l=[um $rppd_l] b=0"]
    for {set index 0} {$index < $rep_loads} {incr index} {
        lappend replica [device xload$index $pmos vdd_read rep_b vdd_read vdd_read $rep_load_w $rep_load_l]
    }
    lappend replica \
        [device xdetector_p $pmos detb rep_b vdd_read vdd_read $det_w $det_l] \
        [device xdetector_n $nmos detb rep_b vss vss $det_w $det_l] \
        {*}[nor2 xgate detb rep_readb det $sizing] \
        [device xinverter_p $pmos rep_read rep_readb vdd_read vdd_read $logic_p_w $logic_l] \
        [device xinverter_n $nmos rep_read rep_readb vss vss $logic_n_w $logic_l]
    lappend cells read_replica [cell read_replica "vdd_read vss v_read rep_readb body det rep_read" $replica $source]

    # one stage of the chain, low while rep_readb is high
    lappend cells strobe_delay [cell strobe_delay "vdd_read vss in rep_read rep_readb out" \
        [concat [nand2 xnand in rep_read middle $sizing] [nor2 xnor middle rep_readb out $sizing]] $source]

    append ports " rep_readb strobe"
    lappend body "xreplica vdd_read vss v_read rep_readb body det rep_read read_replica"
    set input det
    for {set stage 1} {$stage <= $chain_stages} {incr stage} {
        set output [expr {$stage == $chain_stages ? "strobe" : "chain$stage"}]
        lappend body "xchain$stage vdd_read vss $input rep_read rep_readb $output strobe_delay"
        set input $output
    }
    lappend cells read_column [cell read_column $ports $body $source]

    set files {}
    foreach {name content} $cells {
        lassign $content first text
        lappend files [list [file join $out $name.spice] $first $text]
    }
    foreach {name content} $cells {
        lappend files [list [file join $out $name.cdl] \
            "* $name for the kit's KLayout LVS, written by pausense netlist from $source" [cdl $cells $name]]
    }
    lappend files [list [file join $out bias.spice] \
        "* bias of the read path, written by pausense netlist from $source" \
        ".param v_read_bias = [format %g $v_read]\n"]
    pausense::write_files $files
}

# the DAC's keys, written by pausense dac into design/dac.tcl
namespace eval netlist {
    variable dac_keys {unit_w unit_l top_segments top_l bottom_segments bottom_l header_w header_l
        header_fingers footer_w footer_l footer_fingers selector_w selector_l pulldown_w pulldown_l
        cout_w cout_l gate_n_w gate_p_w gate_l}
    variable dac_minimum {
        unit_w 0.50 unit_l 0.50 top_l 0.50 bottom_l 0.50
        header_w 0.30 header_l 0.40 footer_w 0.30 footer_l 0.45 pulldown_w 0.30 pulldown_l 0.45
        selector_w 0.15 selector_l 0.13 cout_w 7.0 cout_l 7.0
        gate_n_w 0.30 gate_p_w 0.30 gate_l 0.45
    }
    variable dac_counts {top_segments 1 bottom_segments 1 header_fingers 1 footer_fingers 1}
    variable lv_pmos sg13_lv_pmos
    variable capacitor cap_cmim
}

proc netlist::read_dac {path} {
    variable dac_keys
    variable dac_minimum
    variable dac_counts
    set dac [read_dict $path dac]
    foreach key $dac_keys {
        if {![dict exists $dac $key]} {
            error "$path has no $key"
        }
    }
    dict for {key value} $dac {
        if {$key ni $dac_keys} {
            error "$path: $key is not a key of the DAC"
        }
        if {[dict exists $dac_counts $key]} {
            if {![string is integer -strict $value] || $value < [dict get $dac_counts $key]} {
                error "$path: $key is '$value', not a whole number of at least [dict get $dac_counts $key]"
            }
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *inf* $value] \
                || [string match -nocase *nan* $value]} {
            error "$path: $key is '$value', not a number"
        }
        if {$value < [dict get $dac_minimum $key]} {
            error "$path: $key is $value um, under the kit's minimum of [dict get $dac_minimum $key] um"
        }
    }
    return $dac
}

# the DAC's cells: the decoder's gates, the 5-to-32 decoder and vread_dac
proc netlist::dac_cells {dac source} {
    variable nmos
    variable pmos
    variable lv_pmos
    variable resistor
    variable capacitor
    dict with dac {}
    set cells {}

    lappend cells gate_inv [cell gate_inv "vdd_read vss a y" [list \
        [device xp $pmos y a vdd_read vdd_read $gate_p_w $gate_l] \
        [device xn $nmos y a vss vss $gate_n_w $gate_l]] $source]
    lappend cells gate_nand2 [cell gate_nand2 "vdd_read vss a b y" [list \
        [device xpa $pmos y a vdd_read vdd_read $gate_p_w $gate_l] \
        [device xpb $pmos y b vdd_read vdd_read $gate_p_w $gate_l] \
        [device xna $nmos y a tail vss [expr {2 * $gate_n_w}] $gate_l] \
        [device xnb $nmos tail b vss vss [expr {2 * $gate_n_w}] $gate_l]] $source]
    lappend cells gate_nor2 [cell gate_nor2 "vdd_read vss a b y" [list \
        [device xpa $pmos upper a vdd_read vdd_read [expr {2 * $gate_p_w}] $gate_l] \
        [device xpb $pmos y b upper vdd_read [expr {2 * $gate_p_w}] $gate_l] \
        [device xna $nmos y a vss vss $gate_n_w $gate_l] \
        [device xnb $nmos y b vss vss $gate_n_w $gate_l]] $source]
    lappend cells gate_nor3 [cell gate_nor3 "vdd_read vss a b c y" [list \
        [device xpa $pmos upper a vdd_read vdd_read [expr {3 * $gate_p_w}] $gate_l] \
        [device xpb $pmos middle b upper vdd_read [expr {3 * $gate_p_w}] $gate_l] \
        [device xpc $pmos y c middle vdd_read [expr {3 * $gate_p_w}] $gate_l] \
        [device xna $nmos y a vss vss $gate_n_w $gate_l] \
        [device xnb $nmos y b vss vss $gate_n_w $gate_l] \
        [device xnc $nmos y c vss vss $gate_n_w $gate_l]] $source]

    # selb<k> is low for code k: true and inverted bits, a NOR2 of bits 0 and 1 and a
    # NOR3 of bits 2 to 4 predecode, and a NAND2 of the two decodes each selector
    set body {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend body "xinvert$bit vdd_read vss code$bit codeb$bit gate_inv"
    }
    for {set low 0} {$low < 4} {incr low} {
        set inputs {}
        for {set bit 0} {$bit < 2} {incr bit} {
            lappend inputs [expr {($low >> $bit) & 1 ? "codeb$bit" : "code$bit"}]
        }
        lappend body "xlow$low vdd_read vss [join $inputs] low$low gate_nor2"
    }
    for {set high 0} {$high < 8} {incr high} {
        set inputs {}
        for {set bit 0} {$bit < 3} {incr bit} {
            set index [expr {$bit + 2}]
            lappend inputs [expr {($high >> $bit) & 1 ? "codeb$index" : "code$index"}]
        }
        lappend body "xhigh$high vdd_read vss [join $inputs] high$high gate_nor3"
    }
    set selects {}
    for {set code 0} {$code < 32} {incr code} {
        lappend body "xselect$code vdd_read vss low[expr {$code % 4}] high[expr {$code / 4}] selb$code gate_nand2"
        lappend selects selb$code
    }
    lappend cells dac_decoder [cell dac_decoder "vdd_read vss code0 code1 code2 code3 code4 [join $selects]" $body $source]

    # the string from the header at vdd_read to the footer at vss, tap0 at the top of the
    # bottom bar and tap31 at the foot of the top bar
    # header and footer in parallel fingers, as the band draws them
    set body [list "xenable vdd_read vss en enb gate_inv"]
    for {set finger 0} {$finger < $header_fingers} {incr finger} {
        lappend body [device xheader$finger $pmos top enb vdd_read vdd_read \
            [format %.3f [expr {$header_w / $header_fingers}]] $header_l]
    }
    set upper top
    for {set segment 0} {$segment < $top_segments} {incr segment} {
        set lower [expr {$segment == $top_segments - 1 ? "tap31" : "upper[expr {$segment + 1}]"}]
        lappend body "xtop$segment $upper $lower vss $resistor w=[um $unit_w] l=[um $top_l] b=0"
        set upper $lower
    }
    for {set code 31} {$code > 0} {incr code -1} {
        lappend body "xunit$code tap$code tap[expr {$code - 1}] vss $resistor w=[um $unit_w] l=[um $unit_l] b=0"
    }
    set upper tap0
    for {set segment 0} {$segment < $bottom_segments} {incr segment} {
        set lower [expr {$segment == $bottom_segments - 1 ? "bottom" : "lower[expr {$segment + 1}]"}]
        lappend body "xbottom$segment $upper $lower vss $resistor w=[um $unit_w] l=[um $bottom_l] b=0"
        set upper $lower
    }
    for {set finger 0} {$finger < $footer_fingers} {incr finger} {
        lappend body [device xfooter$finger $nmos bottom en vss vss \
            [format %.3f [expr {$footer_w / $footer_fingers}]] $footer_l]
    }

    # selectors in one NWell at vdd_read; the pull-down holds v_read at vss while disabled
    for {set code 0} {$code < 32} {incr code} {
        lappend body [device xselector$code $lv_pmos v_read selb$code tap$code vdd_read $selector_w $selector_l]
    }
    lappend body [device xpulldown $nmos v_read enb vss vss $pulldown_w $pulldown_l] \
        "xcapacitor v_read vss $capacitor w=[um $cout_w] l=[um $cout_l]" \
        "xdecoder vdd_read vss code0 code1 code2 code3 code4 [join $selects] dac_decoder"
    lappend cells vread_dac [cell vread_dac "vdd_read vss en code0 code1 code2 code3 code4 v_read" $body $source]
    return $cells
}

# cells/*.spice and cells/*.cdl of the DAC
proc netlist::write_dac {dac source out} {
    set cells [dac_cells $dac $source]
    set files {}
    foreach {name content} $cells {
        lassign $content first text
        lappend files [list [file join $out $name.spice] $first $text]
    }
    lappend files [list [file join $out vread_dac.cdl] \
        "* vread_dac for the kit's KLayout LVS, written by pausense netlist from $source" [cdl $cells vread_dac]]
    pausense::write_files $files
}

# one line of a cell's body in CDL: kit devices as M, R and C elements, own cells as X
proc netlist::cdl_line {line subcells} {
    variable nmos
    variable pmos
    variable resistor
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    if {![string match x* $name]} {
        error "no x element: $line"
    }

    if {[lindex $words end] in $subcells} {
        return $line
    }

    set model [lindex $words 5]
    if {$model in [list $nmos $pmos $netlist::lv_pmos]} {
        set parameters [lrange $words 6 end]
        if {![regexp {^w=(\S+) l=(\S+) ng=1 m=1$} [join $parameters] -> w l]} {
            error "MOS parameters other than w, l, ng=1 and m=1: $line"
        }
        return "M[string range $name 1 end] [join [lrange $words 1 5]] W=$w L=$l"
    }
    if {[lindex $words 4] eq $resistor} {
        return "R[string range $name 1 end] [join [lrange $words 1 end]]"
    }
    if {[lindex $words 3] eq $netlist::capacitor} {
        return "C[string range $name 1 end] [join [lrange $words 1 end]]"
    }
    error "neither a kit device nor an own cell: $line"
}

# a cell and every cell below it, each once, the lowest first
proc netlist::below {cells name} {
    set order {}
    set text [lindex [dict get $cells $name] 1]
    foreach line [lrange [split [string trim $text] \n] 1 end-1] {
        set last [lindex $line end]
        if {[dict exists $cells $last]} {
            foreach cell [below $cells $last] {
                if {$cell ni $order} {
                    lappend order $cell
                }
            }
        }
    }
    lappend order $name
    return $order
}

# the cell's CDL: its own subcircuit after those of the cells it places, since the
# kit's deck reads a single file
proc netlist::cdl {cells name} {
    set subcells [dict keys $cells]
    set result ""
    foreach cell [below $cells $name] {
        set lines [split [string trim [lindex [dict get $cells $cell] 1]] \n]
        append result [lindex $lines 0] \n
        foreach line [lrange $lines 1 end-1] {
            append result [cdl_line $line $subcells] \n
        }
        append result [lindex $lines end] \n
    }
    return $result
}

# pausense netlist ?SIZING OUTDIR?
proc netlist::main {root arguments} {
    if {[llength $arguments] == 0} {
        set path [file join $root design sizing.tcl]
        set out [file join $root cells]
    } else {
        lassign $arguments path out
    }
    set sizing [read_sizing $path [file join $root design replica.tcl]]
    write $sizing [sources $root $path] $out
    set dac_path [file join $root design dac.tcl]
    if {[file exists $dac_path]} {
        write_dac [read_dac $dac_path] [pausense::relative $root $dac_path] $out
    }
}
