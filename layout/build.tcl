# magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl, from the project's root
# writes build/mag/*.mag and build/gds/*.gds from design/sizing.tcl and design/replica.tcl;
# pausense strobe names another sizing and output folder in PAUSENSE_SIZING and PAUSENSE_BUILD

set root [pwd]
set sizing_path [file join $root design sizing.tcl]
set out [file join $root build]
if {[info exists env(PAUSENSE_SIZING)]} {
    set sizing_path [file normalize $env(PAUSENSE_SIZING)]
}
if {[info exists env(PAUSENSE_BUILD)]} {
    set out [file normalize $env(PAUSENSE_BUILD)]
}
set cells {body_tap read_stage row_driver read_replica strobe_delay read_column}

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
        error "magic drc: $name has [pausense::count $count error]"
    }
    save $name
    return $size
}

proc build {root cells sizing_path out} {
    foreach script {draw row logic body_tap read_stage row_driver read_replica strobe_delay read_column vread_dac} {
        source [file join $root layout $script.tcl]
    }
    foreach library {common netlist} {
        source [file join $root lib pausense $library.tcl]
    }
    set sizing [netlist::read_sizing $sizing_path [file join $root design replica.tcl]]

    # start from empty cells, since load would read an earlier build back in
    file delete -force [file join $out mag]
    file mkdir [file join $out mag] [file join $out gds]
    cd [file join $out mag]

    row::setup $sizing
    logic::setup $sizing
    build_cell body_tap $sizing
    lassign [build_cell read_stage $sizing] stage_width
    lassign [build_cell row_driver $sizing] driver_width
    set replica [build_cell read_replica $sizing $driver_width $stage_width]
    set stage [build_cell strobe_delay $sizing]
    build_cell read_column $sizing $driver_width $replica $stage

    # the DAC, where design/dac.tcl exists; pausense strobe builds the column alone
    set dac_path [file join $root design dac.tcl]
    if {[file exists $dac_path] && ![info exists ::env(PAUSENSE_BUILD)]} {
        build_cell vread_dac [netlist::read_dac $dac_path] $sizing
        lappend cells vread_dac
    }

    foreach name $cells {
        load $name
        gds write [file join $out gds $name.gds]
    }
}

# magic leaves with status 0 after an error in a script, so every error is caught here
if {[catch {build $root $cells $sizing_path $out} message]} {
    puts stderr "layout build failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
