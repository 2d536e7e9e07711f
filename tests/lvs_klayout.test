package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common netlist lvs_klayout} {
    source [file join $root lib pausense $library.tcl]
}
set cases [file join $root tests cases lvs_klayout]
set fixtures [file join $root tests fixtures lvs_klayout]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# log judge
test judge-match {a log of the deck that says the netlists match passes} -body {
    lvs_klayout::judge [file join $fixtures read_stage_match.log]
} -result match

test judge-mismatch {a log that says the netlists don't match fails} -body {
    lvs_klayout::judge [file join $fixtures read_stage_ring_removed.log]
} -returnCodes error -result {netlists don't match}

test judge-empty {an empty log fails} -body {
    lvs_klayout::judge [file join $cases empty.log]
} -returnCodes error -result {empty log}

test judge-missing {a missing log fails} -body {
    lvs_klayout::judge [file join $cases no_such.log]
} -returnCodes error -result {no log}

test judge-garbled {a log with its verdict garbled fails} -body {
    lvs_klayout::judge [file join $cases garbled.log]
} -returnCodes error -result {no verdict in the log}

test judge-cut-short {a log that ends before the comparison's verdict fails} -body {
    lvs_klayout::judge [file join $cases cut_short.log]
} -returnCodes error -result {no verdict in the log}

test judge-no-run-time {a log that ends right after the verdict fails} -body {
    lvs_klayout::judge [file join $cases no_run_time.log]
} -returnCodes error -result {log ends before the deck's run time}

# cells of the configuration
test configured-cells {the cells list under [library], over two lines} -body {
    lvs_klayout::configured [file join $cases library.toml]
} -result {body_tap read_stage read_column}

test configured-undrawn {cells whose [[cell]] table takes the layout away are left out, before and after a drawn one} -body {
    lvs_klayout::configured [file join $cases undrawn.toml]
} -result {vread_dac}

test configured-none {a configuration without a [library] cells list fails} -body {
    lvs_klayout::configured [file join $cases no_library.toml]
} -returnCodes error -match glob -result {no cells list under *}

# cells that cannot be run
test run-no-layout {a cell without a built layout fails and is counted} -setup {
    set scratch [makeDirectory lvs_klayout_empty]
    set here [pwd]
} -body {
    lvs_klayout::run $scratch read_stage
} -cleanup {
    cd $here
    removeDirectory lvs_klayout_empty
} -result 1 -output "read_stage: FAILED, no layout build/gds/read_stage.gds\nlvs-klayout: 0 match, 0 skipped, 1 failed\n"

test run-skip {body_tap is reported as skipped, with its reason, and not as a match} -setup {
    set scratch [makeDirectory lvs_klayout_skip]
    set here [pwd]
    file mkdir [file join $scratch build gds]
    makeFile "" body_tap.gds [file join $scratch build gds]
    netlist::write [netlist::design $root] sizing.tcl \
        [file join $scratch cells]
} -body {
    lvs_klayout::run $scratch body_tap
} -cleanup {
    cd $here
    removeDirectory lvs_klayout_skip
} -result 0 -match glob -output "body_tap: skipped, holds no device: *\nlvs-klayout: 0 match, 1 skipped, 0 failed\n"

# a run of a stand-in deck, tclsh in place of the kit's Python, that writes the matching log of
# the fixture after 0.3 s; the time printed must lie between that and the wall time of the call
test run-elapsed {the time printed for a run lies between the deck's wait and the wall time of the call} -setup {
    set scratch [makeDirectory lvs_klayout_elapsed]
    file mkdir [file join $scratch build gds]
    makeFile "" read_stage.gds [file join $scratch build gds]
    netlist::write [netlist::design $root] sizing.tcl [file join $scratch cells]
    set deck [file join $scratch kit ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    file mkdir [file dirname $deck]
    makeFile [string map [list @LOG@ [file join $fixtures read_stage_match.log]] {
        foreach argument $argv {
            regexp {^--run_dir=(.*)$} $argument -> folder
            regexp {^--topcell=(.*)$} $argument -> cell
        }
        after 300
        file copy -force {@LOG@} [file join $folder $cell.log]
    }] run_lvs.py [file dirname $deck]
} -body {
    set script [list source [file join $root lib pausense lvs_klayout.tcl]]
    append script "\nexit \[[list lvs_klayout::run $scratch read_stage]\]"
    set started [clock milliseconds]
    set status [catch {exec env PDK_ROOT=[file join $scratch kit] PYTHON_EXE=[info nameofexecutable] \
        [info nameofexecutable] << $script 2>@1} output]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    if {![regexp -line {^read_stage: match, flat mode, (\S+) s$} $output -> elapsed]} {
        error "no line of a match in: $output"
    }
    list $status [expr {$elapsed >= 0.3 - 0.05 && $elapsed <= $wall + 0.05}] \
        [expr {$elapsed >= 0.3 - 0.05 && $elapsed <= $wall + 0.05 ? "" : "$elapsed s printed, $wall s of wall time"}]
} -cleanup {
    removeDirectory lvs_klayout_elapsed
} -result {0 1 {}}

# CDL lines
set subcells {row_driver read_stage}

test cdl-mos {a kit MOS becomes an M element with W and L} -body {
    netlist::cdl_line [netlist::device xmn2 sg13_hv_nmos bl mem_b vss body 8 6] $subcells
} -result {Mmn2 bl mem_b vss body sg13_hv_nmos W=8u L=6u}

test cdl-rppd {the kit rppd becomes an R element with its bulk and parameters} -body {
    netlist::cdl_line "xreference rep_a rep_b vss rppd w=0.5u l=39.11u b=0" $subcells
} -result {Rreference rep_a rep_b vss rppd w=0.5u l=39.11u b=0}

test cdl-subcell {an own cell stays an X element} -body {
    netlist::cdl_line "xdriver vss rep_readb v_read rep_b row_driver" $subcells
} -result {xdriver vss rep_readb v_read rep_b row_driver}

test cdl-multiplier {a MOS with m other than 1 is refused} -body {
    netlist::cdl_line "xload0 vdd_read rep_b vdd_read vdd_read sg13_hv_pmos w=8u l=4u ng=1 m=2" $subcells
} -returnCodes error -match glob -result {MOS parameters other than *}

test cdl-capacitor {a MIM capacitor is a C element, its top plate first} -body {
    netlist::cdl_line "xcapacitor v_read vss cap_cmim w=18.3u l=18.3u" $subcells
} -result {Ccapacitor v_read vss cap_cmim w=18.3u l=18.3u}

test cdl-lv-pmos {a thin-oxide pmos is an M element as the thick-oxide ones} -body {
    netlist::cdl_line "xselector0 v_read selb0 tap0 vdd_read sg13_lv_pmos w=5u l=0.5u ng=1 m=1" $subcells
} -result {Mselector0 v_read selb0 tap0 vdd_read sg13_lv_pmos W=5u L=0.5u}

test cdl-unknown {a line of neither kind is refused} -body {
    netlist::cdl_line "xcoil a b inductor2 w=5u l=5u" $subcells
} -returnCodes error -match glob -result {neither a kit device nor an own cell: *}

# CDL files
test cdl-files {every cell gets a CDL, and the SPICE written beside it equals the one in cells} -setup {
    set scratch [makeDirectory lvs_klayout_cdl]
} -body {
    netlist::write [netlist::design $root] "design/sizing.tcl and design/replica.tcl" $scratch
    set result {}
    foreach path [lsort [glob -directory $scratch *.spice]] {
        set name [file rootname [file tail $path]]
        if {$name eq "bias"} {
            continue
        }
        set cdl [file join $scratch $name.cdl]
        lappend result $name [file exists $cdl] \
            [expr {[read_text $path] eq [read_text [file join $root cells $name.spice]]}]
    }
    set result
} -cleanup {
    removeDirectory lvs_klayout_cdl
} -result {body_tap 1 1 read_column 1 1 read_replica 1 1 read_stage 1 1 row_driver 1 1 strobe_delay 1 1}

test cdl-order {the replica's CDL holds the cells it places ahead of its own, and says who wrote it} -setup {
    set scratch [makeDirectory lvs_klayout_order]
} -body {
    netlist::write [netlist::design $root] "design/sizing.tcl and design/replica.tcl" $scratch
    set text [read_text [file join $scratch read_replica.cdl]]
    list [lindex [split $text \n] 0] [regexp -all -inline -line {^\.subckt \S+} $text] \
        [regexp -all -inline -line {^x\S+} $text] [regexp -all -inline -line {^R\S+} $text]
} -cleanup {
    removeDirectory lvs_klayout_order
} -result [list "* read_replica for the kit's KLayout LVS, written by pausense netlist from design/sizing.tcl and design/replica.tcl" \
    {{.subckt row_driver} {.subckt read_stage} {.subckt read_replica}} {xdriver xstage} Rreference]

cleanupTests
