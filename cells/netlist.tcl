#!/usr/bin/env tclsh
# writes cells/*.spice from design/sizing.tcl; run from the project's root

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizing.tcl]

proc um {value} {
    return [format %gu $value]
}

proc device {name model drain gate source bulk w l} {
    return "$name $drain $gate $source $bulk $model w=[um $w] l=[um $l] ng=1 m=1"
}

proc write_file {path text} {
    set temporary $path.tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc write_cell {root cell ports body} {
    set text "* $cell, written by cells/netlist.tcl from design/sizing.tcl\n"
    append text ".subckt $cell $ports\n"
    foreach line $body {
        append text "$line\n"
    }
    append text ".ends $cell\n"
    write_file [file join $root cells $cell.spice] $text
}

dict with sizing {}
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos

# isolated pocket of MN2, no devices of its own
write_cell $root body_tap "vdd_read body" {}

write_cell $root read_stage "vdd_read vss v_readb mn1_gate mem_a mem_b bl body" [list \
    [device xmp1 $pmos mem_a v_readb vdd_read vdd_read $mp1_w $mp1_l] \
    [device xmn1 $nmos mem_b mn1_gate vss vss $mn1_w $mn1_l] \
    [device xmn2 $nmos bl mem_b vss body $mn2_w $mn2_l]]

# mn1_gate follows v_read while v_readb is low and vdd_read while it is high
write_cell $root row_driver "vdd_read vss v_readb v_read mn1_gate" [list \
    [device xinvp $pmos read v_readb vdd_read vdd_read $drv_wp $drv_lp] \
    [device xinvn $nmos read v_readb vss vss $drv_wn $drv_ln] \
    [device xpull $pmos mn1_gate read vdd_read vdd_read $drv_wp $drv_lp] \
    [device xpassp $pmos mn1_gate v_readb v_read vdd_read $drv_wp $drv_lp] \
    [device xpassn $nmos mn1_gate read v_read vss $drv_wn $drv_ln]]

set ports "vdd_read vss v_read"
for {set row 0} {$row < $rows} {incr row} {append ports " v_readb$row"}
for {set row 0} {$row < $rows} {incr row} {append ports " mem_a$row"}
for {set row 0} {$row < $rows} {incr row} {append ports " mem_b$row"}
append ports " bl body"
set body {}
for {set row 0} {$row < $rows} {incr row} {
    lappend body "xdriver$row vdd_read vss v_readb$row v_read gate$row row_driver"
    lappend body "xstage$row vdd_read vss v_readb$row gate$row mem_a$row mem_b$row bl body read_stage"
}
write_cell $root read_column $ports $body

write_file [file join $root cells bias.spice] \
    "* bias of the read path, written by cells/netlist.tcl from design/sizing.tcl\n.param v_read_bias = [format %g $v_read]\n"
