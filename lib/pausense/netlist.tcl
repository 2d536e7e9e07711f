# pausense netlist: the schematics of every cell from a sizing file

namespace eval netlist {
    variable nmos sg13_hv_nmos
    variable pmos sg13_hv_pmos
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

proc netlist::read_sizing {path} {
    if {![file readable $path]} {
        error "cannot read the sizing $path"
    }
    set interp [interp create -safe]
    set failed [catch {
        $interp invokehidden source $path
        $interp eval {set sizing}
    } sizing]
    interp delete $interp
    if {$failed} {
        error "$path does not set a sizing: $sizing"
    }
    foreach key {mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l v_read clear_w clear_l comp_w comp_l rows} {
        if {![dict exists $sizing $key]} {
            error "$path has no $key"
        }
    }
    return $sizing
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
    lappend cells read_column [cell read_column $ports $body $source]

    file mkdir $out
    foreach {name content} $cells {
        lassign $content first text
        pausense::write_file [file join $out $name.spice] $first $text
    }
    pausense::write_file [file join $out bias.spice] \
        "* bias of the read path, written by pausense netlist from $source" \
        ".param v_read_bias = [format %g $v_read]\n"
}

# pausense netlist ?SIZING OUTDIR?
proc netlist::main {root arguments} {
    if {[llength $arguments] == 0} {
        set path [file join $root design sizing.tcl]
        set out [file join $root cells]
    } elseif {[llength $arguments] == 2} {
        lassign $arguments path out
    } else {
        error "usage: pausense netlist ?SIZING OUTDIR?"
    }
    write [read_sizing $path] [pausense::relative $root $path] $out
}
