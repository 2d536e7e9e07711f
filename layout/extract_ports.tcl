# magic -dnull -noconsole -rcfile <kit magicrc> layout/extract_ports.tcl, with
# PORTS_MAG (folder of the .mag files), PORTS_CELL and PORTS_OUT (folder for the netlist)
# writes PORTS_OUT/PORTS_CELL.spice, the cell's own extraction without parasitics

proc extract_ports {} {
    global env
    set cell $env(PORTS_CELL)
    set mag [file join $env(PORTS_MAG) $cell.mag]
    if {![file readable $mag]} {
        error "no layout $mag"
    }
    file mkdir $env(PORTS_OUT)
    addpath $env(PORTS_MAG)
    cd $env(PORTS_OUT)
    load $cell
    if {[info exists env(PORTS_TCL)]} {
        source $env(PORTS_TCL)
    }
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o [file join $env(PORTS_OUT) $cell.spice]
}

if {[catch extract_ports message]} {
    puts stderr "extract_ports: $message"
    exit 1
}
quit -noprompt
