#!/usr/bin/env tclsh
# writes cells/*.spice from design/sizing.tcl; run from the project's root
# tclsh cells/netlist.tcl ?SIZING OUTDIR? writes another sizing's netlists elsewhere, for studies

set root [file dirname [file dirname [file normalize [info script]]]]
set sizing_file [file join $root design sizing.tcl]
set out [file join $root cells]
if {[llength $argv] == 2} {
    lassign $argv sizing_file out
    set sizing_file [file normalize $sizing_file]
    set out [file normalize $out]
    file mkdir $out
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh cells/netlist.tcl ?SIZING OUTDIR?"
    exit 2
}
source $sizing_file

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

proc write_cell {out cell ports body} {
    global sizing_file
    set text "* $cell, written by cells/netlist.tcl from [file tail [file dirname $sizing_file]]/[file tail $sizing_file]\n"
    append text ".subckt $cell $ports\n"
    foreach line $body {
        append text "$line\n"
    }
    append text ".ends $cell\n"
    write_file [file join $out $cell.spice] $text
}

dict with sizing {}
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos

# isolated pocket of MN2, no devices of its own
write_cell $out body_tap "vdd_read body" {}

write_cell $out read_stage "vdd_read vss v_readb v_read mem_a mem_b bl body" [list \
    [device xmp1 $pmos mem_a v_readb vdd_read vdd_read $mp1_w $mp1_l] \
    [device xmn1 $nmos mem_b v_read vss vss $mn1_w $mn1_l] \
    [device xmn2 $nmos bl mem_b vss body $mn2_w $mn2_l]]

# the clear device holds node B at vss while v_readb is high; the compensation
# device, with source and drain on v_readb, takes up the gate charge that MN1 gives back
write_cell $out row_driver "vss v_readb v_read mem_b" [list \
    [device xclear $nmos mem_b v_readb vss vss $clear_w $clear_l] \
    [device xcomp $nmos v_readb v_read v_readb vss $comp_w $comp_l]]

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
write_cell $out read_column $ports $body

write_file [file join $out bias.spice] \
    "* bias of the read path, written by cells/netlist.tcl from [file tail [file dirname $sizing_file]]/[file tail $sizing_file]\n.param v_read_bias = [format %g $v_read]\n"
