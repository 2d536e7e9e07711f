package require tcltest
namespace import ::tcltest::*

# the kept rule, the corners, the short and the result reader of pausense strobe; no ngspice run
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common runs netlist accept strobe} {
    source [file join $root lib pausense $library.tcl]
}
set scratch [makeDirectory strobe_cases]
set limits [file join $root signoff read_column.limits.toml]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# kept rule
test strobe-1.1 {a replica that holds its margin and follows its rppd is kept} -body {
    strobe::keep {25.0 14.2 31.0} {-60.0 -48.0 -71.0}
} -result {1 {}}

test strobe-1.2 {a replica whose shorted margin stays at or above the limit everywhere is rejected} -body {
    strobe::keep {25.0 14.2 31.0} {16.6 10.0 22.3}
} -result {0 {shorted margin stays at or above 10.0 % (least 10.0 %)}}

test strobe-1.3 {a shorted margin just under the limit at one corner is enough} -body {
    strobe::keep {25.0 14.2 31.0} {16.6 9.99 22.3}
} -result {1 {}}

test strobe-1.4 {a margin at the guard holds, just under it is rejected} -body {
    list [lindex [strobe::keep {10.0 30.0} {-50.0}] 0] [strobe::keep {9.99 30.0} {-50.0}]
} -result {1 {0 {margin 10.0 % under 10.0 %}}}

test strobe-1.5 {the least margin is found whichever order the points come in} -body {
    list [strobe::keep {30.0 9.5} {-50.0}] [strobe::keep {9.5 30.0} {-50.0}]
} -result {{0 {margin 9.5 % under 10.0 %}} {0 {margin 9.5 % under 10.0 %}}}

test strobe-1.6 {the least shorted margin is found in both orders} -body {
    list [lindex [strobe::keep {30.0} {12.0 5.0}] 0] [lindex [strobe::keep {30.0} {5.0 12.0}] 0]
} -result {1 1}

test strobe-1.7 {no margins fail} -body {
    strobe::keep {} {-50.0}
} -returnCodes error -result {no margins to judge}

test strobe-1.8 {a garbled shorted margin fails} -body {
    strobe::keep {30.0} {-50,0}
} -returnCodes error -result {the shorted margins hold '-50,0', which is not a number}

# the kept rule under mismatch: every sample must hold the guard
test strobe-1.9 {every sample at the guard holds, one just under it refuses and is named} -body {
    list [strobe::keep {30.0} {-50.0} {1 12.0 2 10.0 3 15.0}] [strobe::keep {30.0} {-50.0} {1 12.0 2 9.99 3 15.0}]
} -result {{1 {}} {0 {margin under mismatch 10.0 % in sample 2, 1 of 3 samples under 10.0 %}}}

test strobe-1.10 {the least sample is found in both orders, and counted} -body {
    list [strobe::least_sample {1 12.0 2 7.5 3 9.0}] [strobe::least_sample {3 9.0 2 7.5 1 12.0}] \
        [lindex [strobe::keep {30.0} {-50.0} {1 12.0 2 7.5 3 9.0}] 1]
} -result {{2 7.5} {2 7.5} {margin under mismatch 7.5 % in sample 2, 2 of 3 samples under 10.0 %}}

test strobe-1.11 {a garbled sample margin fails} -body {
    strobe::keep {30.0} {-50.0} {1 12.0 2 nan?}
} -returnCodes error -result {the margins under mismatch hold 'nan?', which is not a number}

test strobe-1.12 {a nominal margin under the guard refuses before the samples} -body {
    strobe::keep {9.0} {-50.0} {1 12.0}
} -result {0 {margin 9.0 % under 10.0 %}}

# the point and decks of the mismatch samples, as the row strobe_margin_mc takes them
test strobe-1.13 {the mismatch point is the row's corner, temperature and count of samples} -body {
    set point [strobe::mismatch_point [file dirname [file dirname $limits]] [strobe::corners $limits]]
    list [dict get $point name] [dict get $point process] [dict get $point res] [dict get $point vdd] \
        [dict get $point temp] [dict get $point samples] [dict get $point params rvread]
} -result {fast_0 ff bcs 1.26 0 40 20000}

test strobe-1.14 {a row without its count of samples fails} -body {
    set tree [makeDirectory no_samples $scratch]
    file mkdir [file join $tree signoff]
    set channel [open $limits]
    set text [read $channel]
    close $channel
    regsub {(name = "strobe_margin_mc"\n[^\[]*?)samples = 40\n} $text {\1} text
    set channel [open [file join $tree signoff read_column.limits.toml] w]
    puts -nonewline $channel $text
    close $channel
    strobe::mismatch_point $tree [strobe::corners $limits]
} -returnCodes error -result {the row strobe_margin_mc of the limits gives no samples}

test strobe-1.15 {a deck of one sample takes the mismatch sections and its seed, and reads row 7} -body {
    set point [strobe::mismatch_point $root [strobe::corners $limits]]
    set text [strobe::mismatch_deck $root $point /tmp/column.spice /tmp/bias.spice 13]
    list [regexp -line {mos_ff_mismatch$} $text] [regexp -line {res_bcs_mismatch$} $text] \
        [regexp -line {^\.option seed=13$} $text] [regexp -line {^\.temp 0$} $text] \
        [regexp -line {^rlev7 mem_a7 mem_b7 20k$} $text] [regexp -line {^\.include /tmp/column.spice$} $text]
} -result {1 1 1 1 1 1}

# what the guard band costs in read time
proc candidate {least slowest samples {kept 1}} {
    dict create kept $kept least $least slowest $slowest samples $samples \
        points [dict create fast_0 [dict create strobe 22.4 settle 20.1] slow_85 [dict create strobe $slowest settle 21.6]]
}

test strobe-1.16 {the chosen candidate costs its strobe over the settling, and no more when the rule without mismatch keeps it too} -body {
    set tried [dict create 6/1 [candidate 14.8 35.0 {1 11.8 2 13.0}] 7/1 [candidate 30.0 39.0 {1 28.0 2 29.0}]]
    strobe::guard_text 6/1 $tried {name fast_0 samples 2}
} -result {The chosen candidate strobes at 35.00 ns at its slowest point (slow_85), where row 7 of the column settles at 21.60 ns, so the guard band costs 13.40 ns of read time there. Under mismatch at fast_0 its least margin is 11.8 % (sample 1), and 0 of 2 samples lie under 10.0 %. Without the mismatch samples the walk would have kept the same candidate, so they cost no read time.}

test strobe-1.17 {a candidate refused only by its samples gives the read time that the mismatch rule costs} -body {
    set tried [dict create 5/4 [candidate 11.9 35.3 {1 7.7 2 12.0} 0] 6/1 [candidate 14.8 36.0 {1 11.8 2 13.0}]]
    set text [strobe::guard_text 6/1 $tried {name fast_0 samples 2}]
    string range $text [string first "Without" $text] end
} -result {Without the mismatch samples the walk would have kept 5 load devices and 4 chain stages, whose slowest strobe is 35.30 ns, so the margin under mismatch costs 0.70 ns of read time.}

# corners of the locked limits
test strobe-2.1 {the locked corners with their resistor sections} -body {
    set corners [strobe::corners $limits]
    lmap name [dict keys $corners] {
        list $name [dict get $corners $name process] [dict get $corners $name res] \
            [dict get $corners $name vdd] [dict get $corners $name params rvread]
    }
} -result {{typical tt typ 1.2 20000} {slow ss wcs 1.14 20000} {fast ff bcs 1.26 20000}}

test strobe-2.2 {every corner and the four crossings at every temperature} -body {
    set points [strobe::points [strobe::corners $limits] [strobe::crossings $root] {0 27 85}]
    list [llength $points] [llength [lsearch -all [lmap point $points {dict get $point locked}] 1]] \
        [lmap point [lrange $points 0 6] {list [dict get $point name] [dict get $point process] \
            [dict get $point res] [dict get $point vdd] [dict get $point locked]}]
} -result {21 9 {{typical_0 tt typ 1.2 1} {slow_0 ss wcs 1.14 1} {fast_0 ff bcs 1.26 1} {slow_bcs_low_0 ss bcs 1.14 0} {slow_bcs_high_0 ss bcs 1.26 0} {fast_wcs_low_0 ff wcs 1.14 0} {fast_wcs_high_0 ff wcs 1.26 0}}}

# the crossings: the corners that the row of the crossings configuration names
proc crossings_tree {name text} {
    global scratch
    set tree [file join $scratch $name]
    file mkdir [file join $tree signoff]
    set channel [open [file join $tree signoff read_column_crossings.toml] w]
    puts -nonewline $channel $text
    close $channel
    return $tree
}

set corner_text "\[\[corner\]\]\nname = \"slow_bcs_high\"\nprocess = \"ss\"\nres = \"bcs\"\nvdd = 1.26\ntemp = 27\nparams = {vbl = 0.3, rbl = 10000, cbl = 1e-13, rvread = 20000, cvread = 5e-13, vbody = 0}\n"

test strobe-2.7 {a corner followed by a table of one bracket ends there, and the row's corners come in its order} -body {
    set tree [crossings_tree ordered "$corner_text\[library\]\ncells = \[\"read_column\"\]\n\[\[spec\]\]\nname = \"strobe_margin_crossings\"\ncorners = \[\"slow_bcs_high\"\]\n"]
    dict map {name corner} [strobe::crossings $tree] {list [dict get $corner process] [dict get $corner res] [dict get $corner vdd]}
} -result {slow_bcs_high {ss bcs 1.26}}

test strobe-2.8 {a configuration without the row fails} -body {
    strobe::crossings [crossings_tree norow $corner_text]
} -returnCodes error -result {signoff/read_column_crossings.toml holds no row strobe_margin_crossings}

test strobe-2.9 {a row that names a corner the configuration does not hold fails} -body {
    strobe::crossings [crossings_tree nocorner "$corner_text\[\[spec\]\]\nname = \"strobe_margin_crossings\"\ncorners = \[\"slow_bcs_high\", \"fast_wcs_low\"\]\n"]
} -returnCodes error -result {the row strobe_margin_crossings names corner fast_wcs_low, which signoff/read_column_crossings.toml does not hold}

test strobe-2.10 {a row without corners fails} -body {
    strobe::crossings [crossings_tree nocorners "$corner_text\[\[spec\]\]\nname = \"strobe_margin_crossings\"\n"]
} -returnCodes error -result {the row strobe_margin_crossings of signoff/read_column_crossings.toml names no corners}

test strobe-2.12 {a crossing named as a locked corner fails} -body {
    strobe::points [strobe::corners $limits] [dict create fast {process ff res wcs vdd 1.14 params {}}] {0}
} -returnCodes error -result {the crossing fast has the name of a locked corner, so their points would share names}

test strobe-2.11 {a missing configuration fails} -body {
    strobe::crossings [file join $scratch no_tree]
} -returnCodes error -match glob -result {cannot read the limits *read_column_crossings.toml}

test strobe-2.3 {missing limits fail} -body {
    strobe::corners [file join $scratch none.toml]
} -returnCodes error -match glob -result {cannot read the limits *none.toml}

test strobe-2.4 {a garbled parameter fails} -body {
    strobe::corners [write garbled.toml "\[\[corner\]\]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 1.2\nparams = {vbl = 0.3, rbl = ten}\n"]
} -returnCodes error -match glob -result {*cannot read the parameter 'rbl = ten'}

test strobe-2.5 {a corner without rvread fails} -body {
    strobe::corners [write short.toml "\[\[corner\]\]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 1.2\nparams = {vbl = 0.3, rbl = 10000, cbl = 1e-13, cvread = 5e-13, vbody = 0}\n"]
} -returnCodes error -match glob -result {*corner typical has no parameter rvread}

test strobe-2.6 {limits without corners fail} -body {
    strobe::corners [write empty.toml "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*holds no corner}

# the rppd short
test strobe-3.1 {the one rppd becomes a short between its ends} -body {
    strobe::short "xmn1 b g 0 0 sg13_hv_nmos w=1u l=1u\nX5 rep_a rep_b vss rppd w=0.5u l=39.11u\n"
} -result "xmn1 b g 0 0 sg13_hv_nmos w=1u l=1u\nvX5_short rep_a rep_b 0\n"

test strobe-3.2 {a netlist without an rppd fails} -body {
    strobe::short "xmn1 b g 0 0 sg13_hv_nmos w=1u l=1u\n"
} -returnCodes error -result {the netlist holds 0 rppd devices, not one}

test strobe-3.3 {a netlist with two fails} -body {
    strobe::short "x1 a b 0 rppd w=1u l=1u\nx2 c d 0 rppd w=1u l=1u\n"
} -returnCodes error -result {the netlist holds 2 rppd devices, not one}

# results of a run
proc log {name lines} {
    global scratch
    write $name/run.log [join $lines \n]\n
    file join $scratch $name
}

test strobe-4.1 {the worst row is the one of least margin, in both orders} -body {
    set first [strobe::results [log first {"settle_ns = 30" "strobe_ns = 36" "margin_pct = 20"
        "settle_ns = 32" "strobe_ns = 36" "margin_pct = 12.5"}]]
    set second [strobe::results [log second {"settle_ns = 32" "strobe_ns = 36" "margin_pct = 12.5"
        "settle_ns = 30" "strobe_ns = 36" "margin_pct = 20"}]]
    list [dict get $first row] [dict get $first margin] [dict get $first settle] \
        [dict get $second row] [dict get $second margin]
} -result {1 12.5 32 0 12.5}

test strobe-4.2 {a run without strobe times fails} -body {
    strobe::results [log nostrobe {"settle_ns = 30" "margin_pct = 20"}]
} -returnCodes error -match glob -result {*printed no strobe_ns}

test strobe-4.3 {a run with a margin missing fails} -body {
    strobe::results [log uneven {"settle_ns = 30" "strobe_ns = 36" "margin_pct = 20" "settle_ns = 31" "strobe_ns = 36"}]
} -returnCodes error -match glob -result {*printed 1 margins, 2 settling times and 2 strobe times}

test strobe-4.5 {a run with one settling time missing fails, though its strobe times are whole} -body {
    strobe::results [log nosettle {"settle_ns = 30" "strobe_ns = 36" "margin_pct = 20" "strobe_ns = 36" "margin_pct = 21"}]
} -returnCodes error -match glob -result {*printed 2 margins, 1 settling times and 2 strobe times}

test strobe-4.6 {a run with one strobe time missing fails, though its settling times are whole} -body {
    strobe::results [log nostrobe2 {"settle_ns = 30" "strobe_ns = 36" "margin_pct = 20" "settle_ns = 31" "margin_pct = 21"}]
} -returnCodes error -match glob -result {*printed 2 margins, 2 settling times and 1 strobe times}

test strobe-4.4 {a run that printed nan fails} -body {
    strobe::results [log nan {"settle_ns = nan" "strobe_ns = 36" "margin_pct = nan"}]
} -returnCodes error -match glob -result {*which is not a number}

# the deck
test strobe-5.1 {the deck reads the bench for the given rows at the point's models} -body {
    set point [lindex [strobe::points [strobe::corners $limits] [strobe::crossings $root] {85}] 4]
    set text [strobe::deck $root $point /tmp/column.spice /tmp/bias.spice 0]
    list [regexp -line {^foreach index 0$} $text] [regexp -line {mos_ss$} $text] [regexp -line {res_bcs$} $text] \
        [regexp -line {^\.temp 85$} $text] [regexp -line {^\.param rvread=20000$} $text] [regexp -line {^\.include /tmp/column.spice$} $text]
} -result {1 1 1 1 1 1}

test strobe-5.2 {the deck leaves out the kick runs and keeps the settling measure of every read} -body {
    set point [lindex [strobe::points [strobe::corners $limits] [strobe::crossings $root] {0}] 2]
    set text [strobe::deck $root $point /tmp/column.spice /tmp/bias.spice {0 7}]
    list [regexp -line {^foreach index 0 7$} $text] [regexp {kick_ratio|rvread = 1m} $text] \
        [regexp -line {^\s*meas tran settled when miss=band cross=last} $text] [regexp {\n\.endc\n\.end\n?$} $text]
} -result {1 0 1 1}

# the walk with stand-in results: the least margins and slowest strobes of the candidates
# in doc/strobe.md, and about 15.5 points and 4.1 ns a load device and 2.9 points and
# 1.3 ns a chain stage elsewhere
set walk_figures {
    5/1 {3.4 31.4} 5/2 {6.2 32.7} 5/3 {9.1 34.0} 5/4 {11.9 35.3} 6/1 {18.9 35.6} 7/1 {34.3 39.8}
    8/1 {49.7 43.9} 9/1 {65.4 48.0} 10/1 {81.3 52.1} 11/1 {97.5 56.2}
}

proc walk {loads stages} {
    global root scratch
    rename strobe::evaluate strobe::evaluate_kept
    proc strobe::evaluate {root sizing points folder rows {mismatch ""}} {
        global walk_figures
        set loads [dict get $sizing rep_loads]
        set stages [dict get $sizing chain_stages]
        if {[dict exists $walk_figures $loads/$stages]} {
            lassign [dict get $walk_figures $loads/$stages] margin slowest
        } else {
            set margin [expr {3.4 + 15.5 * ($loads - 5) + 2.9 * ($stages - 1)}]
            set slowest [expr {31.4 + 4.1 * ($loads - 5) + 1.3 * ($stages - 1)}]
        }
        dict create kept [expr {$margin >= 10.0}] reason "" least $margin slowest $slowest short {typical_0 -35.0}
    }
    set sizing [dict create rep_loads $loads chain_stages $stages]
    set failed [catch {strobe::search $root $sizing {} [file join $scratch walk]} result]
    rename strobe::evaluate {}
    rename strobe::evaluate_kept strobe::evaluate
    if {$failed} {
        error $result
    }
    list [dict get $result chosen] [lsort -dictionary [dict keys [dict get $result tried]]]
}

test strobe-6.1 {the walk tries the candidates of doc/strobe.md whatever the replica in place} -body {
    list [walk 5 4] [walk 11 1] [walk 24 4]
} -result [lrepeat 3 {5/4 {5/1 5/2 5/3 5/4 6/1 7/1 8/1 9/1 10/1 11/1}}]

cleanupTests
