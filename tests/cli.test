package require tcltest
namespace import ::tcltest::*

# bin/pausense and make on refused input: usage, sizings, specifications and the machine.
# Every refusal must exit non-zero, name its entry or file and leave every file as it was.
# No case runs ngspice.
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common netlist} {
    source [file join $root lib pausense $library.tcl]
}
set cases [file join $root tests cases]
set scratch [makeDirectory cli_cases]

# every file of the folders that a command writes, with its checksum, hidden files included
proc listing {folder} {
    if {![file exists $folder]} {
        return none
    }
    set result {}
    set files {}
    set paths [concat [glob -nocomplain -directory $folder *] [glob -nocomplain -directory $folder -types hidden *]]
    foreach path [lsort $paths] {
        if {[file tail $path] in {. ..}} {
            continue
        }
        if {[file isdirectory $path]} {
            lappend result [file tail $path] folder
        } else {
            lappend files $path
        }
    }
    if {$files ne ""} {
        foreach {sum path} [exec md5sum {*}$files] {
            lappend result [file tail $path] $sum
        }
    }
    return $result
}

proc state {} {
    global root
    set result {}
    foreach folder {cells design doc model spec build/pausense/strobe} {
        lappend result $folder [listing [file join $root $folder]]
    }
    return $result
}

# exit status and output of a command; environment is a list for env(1)
proc run {command {environment {}}} {
    set status 0
    if {[catch {exec env {*}$environment {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$command did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

proc pausense {arguments {environment {}}} {
    global root
    run [list [info nameofexecutable] [file join $root bin pausense] {*}$arguments] $environment
}

proc md5 {text} {
    lindex [exec md5sum << $text] 0
}

# status, whether the output holds every piece, and whether every file stayed as it was
proc refused {arguments pieces {environment {}}} {
    set before [state]
    lassign [pausense $arguments $environment] status output
    set named 1
    foreach piece $pieces {
        if {[string first $piece $output] < 0} {
            set named 0
        }
    }
    if {!$named} {
        puts "output: $output"
    }
    list $status $named [expr {[state] eq $before}]
}

# usage
foreach {number arguments} {
    1 {netlist --help} 2 {netlist -h} 3 {netlist one} 4 {netlist one two three} 5 {size --help}
    6 {size one two} 7 {} 8 {nokit} 9 {strobe -x}
} {
    test cli-1.$number "pausense $arguments prints the usage and exits 2" -body {
        set before [state]
        lassign [pausense $arguments] status output
        list $status [string match "usage: pausense *" $output] [expr {[state] eq $before}]
    } -result {2 1 1}
}

# sizings that pausense netlist refuses
test cli-2.1 {an MN2 width of -8 um names the key and the file} -body {
    set path [file join $cases netlist mn2_negative.tcl]
    set out [file join $scratch negative]
    concat [refused [list netlist $path $out] [list $path "mn2_w is -8 um, under the kit's minimum of 0.30 um"]] \
        [file exists $out]
} -result {1 1 1 0}

test cli-2.2 {an MN2 width of abc names the key and the file} -body {
    set path [file join $cases netlist mn2_text.tcl]
    set out [file join $scratch text]
    concat [refused [list netlist $path $out] [list $path "mn2_w is 'abc', not a number"]] [file exists $out]
} -result {1 1 1 0}

# the design's sizing with one key set, replica keys included, written to the scratch folder
proc variant {key value} {
    global root scratch
    set sizing [dict replace [netlist::design $root] $key $value]
    set path [file join $scratch [string map {. p - m} ${key}_$value].tcl]
    set channel [open $path w]
    puts $channel "set sizing [list $sizing]"
    close $channel
    return $path
}

set number 0
foreach {key least} $netlist::minimum {
    set under [format %.2f [expr {$least - 0.01}]]
    test cli-3.[incr number] "$key at the kit's minimum of $least um holds, at $under um it is refused" -body {
        set path [variant $key $under]
        list [dict get [netlist::read_sizing [variant $key $least]] $key] \
            [catch {netlist::read_sizing $path} message] \
            [expr {$message eq "$path: $key is $under um, under the kit's minimum of $least um"}]
    } -result [list $least 1 1]
}

foreach {number key good bad message} {
    20 rows 1 0 "not a whole number of at least 1"
    21 rows 8 1.5 "not a whole number of at least 1"
    22 chain_stages 1 0 "not a whole number of at least 1"
    23 rep_loads 0 -1 "not a whole number of at least 0"
    24 v_read 1.02 1.02V "not a number"
    25 comp_w 2.28 Inf "not a number"
} {
    test cli-3.$number "$key at $good holds, at $bad it is refused" -body {
        set path [variant $key $bad]
        list [dict get [netlist::read_sizing [variant $key $good]] $key] \
            [catch {netlist::read_sizing $path} result] $result
    } -result [list $good 1 "[file join $scratch [string map {. p - m} ${key}_$bad].tcl]: $key is '$bad', $message"]
}

test cli-3.26 {an unknown key is refused} -body {
    set path [variant mn2_ww 8]
    list [catch {netlist::read_sizing $path} message] $message
} -result [list 1 "[file join $scratch mn2_ww_8.tcl]: mn2_ww is not a key of a sizing"]

test cli-3.27 {a replica file without a key names the file and the key} -body {
    set path [file join $scratch replica.tcl]
    set channel [open $path w]
    puts $channel "set replica {rppd_w 0.5 rppd_l 39.11}"
    close $channel
    list [catch {netlist::read_sizing [file join $root design sizing.tcl] $path} message] $message
} -result [list 1 "[file join $scratch replica.tcl] has no rep_loads"]

test cli-3.28 {a replica value under the kit's minimum names the replica file} -body {
    set path [file join $scratch replica_narrow.tcl]
    set replica [dict replace [netlist::read_dict [file join $root design replica.tcl] replica] rppd_w 0.49]
    set channel [open $path w]
    puts $channel "set replica [list $replica]"
    close $channel
    list [catch {netlist::read_sizing [file join $root design sizing.tcl] $path} message] $message
} -result [list 1 "[file join $scratch replica_narrow.tcl]: rppd_w is 0.49 um, under the kit's minimum of 0.50 um"]

test cli-3.29 {a sizing that is a folder or missing is refused} -body {
    list [catch {netlist::read_sizing $scratch} first] $first \
        [catch {netlist::read_sizing [file join $scratch none.tcl]} second] $second
} -result [list 1 "cannot read the sizing $scratch" 1 "cannot read the sizing [file join $scratch none.tcl]"]

# the minimums against the kit's KLayout PCell parameters
test cli-3.30 {the minimums are the kit's} -body {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set kit {}
    foreach name {nmosHV_minW nmosHV_minL pmosHV_minW pmosHV_minL rppd_minW rppd_minL} {
        if {![regexp "\"$name\": \"(\[0-9.\]+)u\"" $text -> value]} {
            error "$path has no $name"
        }
        dict set kit $name $value
    }
    dict with kit {}
    set minimum $netlist::minimum
    list [expr {[dict get $minimum mn1_w] == $nmosHV_minW && [dict get $minimum mn1_l] == $nmosHV_minL}] \
        [expr {[dict get $minimum mp1_w] == $pmosHV_minW && [dict get $minimum mp1_l] == $pmosHV_minL}] \
        [expr {[dict get $minimum det_l] == max($nmosHV_minL, $pmosHV_minL)}] \
        [expr {[dict get $minimum rppd_w] == $rppd_minW && [dict get $minimum rppd_l] == $rppd_minL}]
} -result {1 1 1 1}

# netlists replaced together or not at all
test cli-4.1 {a sizing of its own is written whole, with both files in the first lines} -body {
    set out [file join $scratch whole]
    lassign [pausense [list netlist [file join $cases netlist other.tcl] $out]] status output
    set channel [open [file join $out read_stage.spice]]
    gets $channel first
    close $channel
    list $status $output [llength [listing $out]] $first
} -result {0 {} 40 {* read_stage, written by pausense netlist from tests/cases/netlist/other.tcl and design/replica.tcl}}

test cli-4.2 {one netlist that cannot be replaced leaves every other as it was} -body {
    set out [file join $scratch blocked]
    file delete -force $out
    file copy [file join $root cells] $out
    file delete [file join $out read_stage.spice]
    file mkdir [file join $out read_stage.spice]
    set before [listing $out]
    set result [refused [list netlist [file join $cases netlist other.tcl] $out] [list [file join $out read_stage.spice]]]
    concat $result [expr {[listing $out] eq $before}]
} -result {1 1 1 1}

test cli-4.3 {an output folder that is a file is refused} -body {
    set out [makeFile "not a folder" file_out]
    set result [refused [list netlist [file join $cases netlist other.tcl] $out] [list $out]]
    set channel [open $out]
    set text [read $channel]
    close $channel
    concat $result [list $text]
} -result {1 1 1 {not a folder
}}

test cli-4.4 {a pair of generated files is replaced together or not at all} -body {
    set folder [file join $scratch pair]
    file delete -force $folder
    file mkdir [file join $folder design] [file join $folder doc sizing.md]
    set sizing [file join $folder design sizing.tcl]
    set channel [open $sizing w]
    puts -nonewline $channel old
    close $channel
    set failed [catch {pausense::write_files [list [list $sizing "# first" new] \
        [list [file join $folder doc sizing.md] "<!-- first -->" new]]} message]
    list $failed $message [listing [file join $folder design]] [listing [file join $folder doc]]
} -match glob -result [list 1 "*pair/doc/sizing.md is in the way, because it is not a file" \
    {sizing.tcl 149603e6c03516362a8da23f624db945} {sizing.md folder}]

test cli-4.5 {a pair written whole leaves no temporary folder} -body {
    set folder [file join $scratch pair_whole]
    file delete -force $folder
    pausense::write_files [list [list [file join $folder design sizing.tcl] "# first" "new\n"] \
        [list [file join $folder doc sizing.md] "<!-- first -->" "new\n"]]
    list [listing [file join $folder design]] [listing [file join $folder doc]]
} -result [list [list sizing.tcl [md5 "# first\nnew\n"]] [list sizing.md [md5 "<!-- first -->\nnew\n"]]]

# the machine, checked before any work
test cli-5.1 {pausense strobe without PDK_ROOT and PYTHON_EXE names both and builds nothing} -body {
    refused strobe {"PDK_ROOT is not set" "PYTHON_EXE is not set" "nothing was run"} {-u PDK_ROOT -u PYTHON_EXE}
} -result {1 1 1}

foreach {number command} {2 size 3 fit 4 trends} {
    test cli-5.$number "pausense $command without PDK_ROOT names it" -body {
        refused $command {"PDK_ROOT is not set"} {-u PDK_ROOT}
    } -result {1 1 1}
}

test cli-5.5 {pausense strobe without its tools on PATH names each} -body {
    refused strobe {"ngspice is not on PATH" "magic is not on PATH" "signoff is not on PATH" "nproc is not on PATH"} \
        [list PATH=[makeDirectory empty_path]]
} -result {1 1 1}

test cli-5.6 {a PYTHON_EXE that cannot be run is named} -body {
    refused strobe [list "PYTHON_EXE names [file join $scratch no_python], which cannot be run"] \
        [list PYTHON_EXE=[file join $scratch no_python]]
} -result {1 1 1}

test cli-5.7 {a PDK_ROOT without the kit is named} -body {
    refused size [list "the kit has no [file join $scratch ihp-sg13g2 libs.tech ngspice .spiceinit]"] \
        [list PDK_ROOT=$scratch]
} -result {1 1 1}

# make size lays out the cells after the sizing, so its tools are asked for first
test cli-5.9 {pausense size without its tools on PATH names ngspice and magic} -body {
    refused size {"ngspice is not on PATH" "magic is not on PATH" "nothing was run"} [list PATH=[makeDirectory empty_path]]
} -result {1 1 1}

test cli-5.10 {pausense size without PYTHON_EXE names it} -body {
    refused size {"PYTHON_EXE is not set" "nothing was run"} {-u PYTHON_EXE}
} -result {1 1 1}

test cli-5.11 {a PYTHON_EXE without the klayout module is named} -body {
    set python [file join $scratch python_without_klayout]
    set channel [open $python w]
    puts $channel "#!/bin/sh\nexit 1"
    close $channel
    file attributes $python -permissions 0755
    refused size [list "PYTHON_EXE names $python, which has no klayout module"] [list PYTHON_EXE=$python]
} -result {1 1 1}

test cli-5.8 {pausense netlist needs no kit} -body {
    lindex [pausense [list netlist [file join $cases netlist other.tcl] [file join $scratch no_kit]] {-u PDK_ROOT -u PYTHON_EXE}] 0
} -result 0

# specifications refused by every command before any work
foreach {number name pieces} {
    1 levels_kohm.tcl {"spec entry levels holds 5 ohm, outside 100 ohm to 10 Mohm" "plain numbers in ohm"}
    2 unclosed_brace.tcl {"line 4 holds '\{'" "plain numbers"}
    3 folder.tcl {"is a folder" "plain numbers"}
    4 variable.tcl {"line 4 holds '$'" "plain numbers"}
    5 command.tcl {"line 4 holds '\['" "plain numbers"}
} {
    foreach command {size strobe} {
        test cli-6.$number.$command "pausense $command refuses $name" -body {
            set path [file join $cases spec $name]
            if {$name ne "levels_kohm.tcl"} {
                lappend pieces $path
            }
            refused [list $command $path] $pieces
        } -result {1 1 1}
    }
}

# help of the command and of the Makefile
test cli-8.1 {pausense --help lists every command with a line each and exits 0} -body {
    lassign [pausense --help] status output
    set listed [lmap command {fit size trends strobe verilog netlist datasheet} {
        regexp -line "^  $command +\\S" $output
    }]
    list $status $listed [string match "usage: pausense *" $output]
} -result {0 {1 1 1 1 1 1 1} 1}

test cli-8.2 {make help lists every target of the Makefile with a line each} -body {
    lassign [run [list make -s -C $root help]] status output
    set channel [open [file join $root Makefile]]
    regexp -line {^\.PHONY:(.*)$} [read $channel] -> phony
    close $channel
    set missing {}
    foreach target $phony {
        if {$target ni {all help} && ![regexp -line "^make $target +\\S" $output]} {
            lappend missing $target
        }
    }
    list $status $missing
} -result {0 {}}

# make with a specification of its own
test cli-7.1 {make size passes SPEC to pausense size} -body {
    lmap arguments {{SPEC=my.tcl} {}} {
        lassign [run [list make -n -s -C $root size {*}$arguments]] status output
        list $status [string trim [lindex [split $output \n] 0]]
    }
} -result {{0 {bin/pausense size my.tcl}} {0 {bin/pausense size}}}

test cli-7.2 {make size refuses a specification in kOhm, writing nothing} -body {
    set before [state]
    lassign [run [list make -C $root size SPEC=[file join $cases spec levels_kohm.tcl]]] status output
    list [expr {$status != 0}] [string match "*spec entry levels holds 5 ohm*" $output] [expr {[state] eq $before}]
} -result {1 1 1}

cleanupTests
