# magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl, from the project's root
# writes build/mag/*.mag and build/gds/*.gds

set root [pwd]
set cells {body_tap read_stage row_driver read_column}

proc build_cell {name args} {
    load $name -silent
    set draw::pins {}
    set size [${name}::draw {*}$args]
    set ${name}::pins $draw::pins
    set count [draw::finish]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes], first at [lindex $boxes 0]"
        }
        error "magic drc: $name has $count errors"
    }
    save $name
    return $size
}

proc build {root cells} {
    foreach script {draw row body_tap read_stage row_driver read_column} {
        source [file join $root layout $script.tcl]
    }
    source [file join $root design sizing.tcl]

    # start from empty cells, since load would read an earlier build back in
    file delete -force [file join $root build mag]
    file mkdir [file join $root build mag] [file join $root build gds]
    cd [file join $root build mag]

    row::setup $sizing
    build_cell body_tap $sizing
    build_cell read_stage $sizing
    lassign [build_cell row_driver $sizing] driver_width
    build_cell read_column $sizing $driver_width

    foreach name $cells {
        load $name
        gds write [file join $root build gds $name.gds]
    }
}

# magic leaves with status 0 after an error in a script, so every error is caught here
if {[catch {build $root $cells} message]} {
    puts stderr "layout build failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
