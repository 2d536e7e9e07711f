package require tcltest
namespace import ::tcltest::*

# the kept rule, the corners, the short and the result reader of pausense strobe; no ngspice run
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common runs netlist strobe} {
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

# corners of the locked limits
test strobe-2.1 {the locked corners with their resistor sections} -body {
    set corners [strobe::corners $limits]
    lmap name [dict keys $corners] {
        list $name [dict get $corners $name process] [dict get $corners $name res] \
            [dict get $corners $name vdd] [dict get $corners $name params rvread]
    }
} -result {{typical tt typ 1.2 20000} {slow ss wcs 1.14 20000} {fast ff bcs 1.26 20000}}

test strobe-2.2 {every corner and both crossings at every temperature} -body {
    set points [strobe::points [strobe::corners $limits] {0 27 85}]
    list [llength $points] [llength [lsearch -all [lmap point $points {dict get $point locked}] 1]] \
        [lmap point [lrange $points 0 4] {list [dict get $point name] [dict get $point process] \
            [dict get $point res] [dict get $point vdd]}]
} -result {15 9 {{typical_0 tt typ 1.2} {slow_0 ss wcs 1.14} {fast_0 ff bcs 1.26} {slow_bcs_0 ss bcs 1.14} {fast_wcs_0 ff wcs 1.26}}}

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
    set point [lindex [strobe::points [strobe::corners $limits] {85}] 3]
    set text [strobe::deck $root $point /tmp/column.spice /tmp/bias.spice 0]
    list [regexp -line {^foreach index 0$} $text] [regexp -line {mos_ss$} $text] [regexp -line {res_bcs$} $text] \
        [regexp -line {^\.temp 85$} $text] [regexp -line {^\.param rvread=20000$} $text] [regexp -line {^\.include /tmp/column.spice$} $text]
} -result {1 1 1 1 1 1}

test strobe-5.2 {the deck leaves out the kick runs and keeps the settling measure of every read} -body {
    set point [lindex [strobe::points [strobe::corners $limits] {0}] 2]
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
    proc strobe::evaluate {root sizing points folder rows} {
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
