package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {common model netlist} {
    source [file join $root lib pausense $library.tcl]
}

# bounding box of a built cell, read by KLayout
proc built_area {cell} {
    global root env
    set gds [file join $root build gds $cell.gds]
    if {![file readable $gds]} {
        error "no built layout $gds"
    }
    set script "import klayout.db as db\nl = db.Layout()\nl.read('$gds')\nb = l.top_cell().dbbox()\nprint(b.width() * b.height())\n"
    return [exec $env(PYTHON_EXE) -c $script]
}

test area-1.1 {the area model against the built read stage} -body {
    set sizing [netlist::design $root]
    set predicted [model::area $root $sizing]
    set built [built_area read_stage]
    expr {abs($predicted - $built) < 0.01}
} -result 1

# signoff measured read_stage.area_um2 = 117.588 at the probe sizing in its run of 2026-12-24
test area-1.2 {the area model at the probe sizing} -body {
    format %.3f [model::area $root {mp1_w 2 mp1_l 0.5 mn1_w 2 mn1_l 2 mn2_w 2 mn2_l 2}]
} -result 117.588

test area-1.3 {an MN1 too wide for two fingers in its row cannot be drawn} -body {
    model::area $root {mp1_w 2 mp1_l 0.5 mn1_w 11.1 mn1_l 2 mn2_w 2 mn2_l 2}
} -result {}

# a row of 7 um holds MN1 up to 5.5 um in one finger
test area-1.4 {MN1 in two fingers widens the stage by one finger's pitch} -body {
    set one [model::area $root {mp1_w 2 mp1_l 0.5 mn1_w 5.5 mn1_l 2 mn2_w 2 mn2_l 2}]
    set two [model::area $root {mp1_w 2 mp1_l 0.5 mn1_w 5.6 mn1_l 2 mn2_w 2 mn2_l 2}]
    format %.3f [expr {($two - $one) / 8.2}]
} -result 2.500

test area-1.5 {MP1 taller than its row cannot be drawn} -body {
    model::area $root {mp1_w 5.1 mp1_l 0.5 mn1_w 2 mn1_l 2 mn2_w 2 mn2_l 2}
} -result {}

test area-1.6 {a missing layout fails} -body {
    built_area no_such_cell
} -returnCodes error -match glob -result {no built layout *}

cleanupTests
