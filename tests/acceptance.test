package require tcltest
namespace import ::tcltest::*

# the mismatch acceptance of pausense size on the column: the judgement, the figures of one
# sample and of a run from made-up levels.dat files, the deck, and two samples in ngspice
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
foreach library {common spec runs device model sim sweep accept size netlist strobe} {
    source [file join $root lib pausense $library.tcl]
}
set spec [spec::load [file join $root spec read_path.tcl]]
set cases [file join $root tests cases acceptance]
set floor [size::spacing_floor $spec]
testConstraint pdk [info exists env(PDK_ROOT)]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# a candidate whose predicted single-stage spacing at 20 kOhm is given, and column figures
# of given spacings, at a mean smallest step of 200 nA
proc stage {predicted} {
    dict create predicted [dict create sigma_low [expr {200e-9 / 6.0}] sigma_high [expr {200e-9 / $predicted}]] \
        simulated [dict create rows [dict create typical [dict create 27 [dict create min_step 200e-9]]]]
}

proc column {low high} {
    dict create samples 300 mean 200e-9 sigma_low [expr {200e-9 / $low}] sigma_high [expr {200e-9 / $high}] \
        rows {7 300} worst_row 7
}

proc judged {predicted low high} {
    global spec
    size::accept $spec [stage $predicted] [column $low $high]
}

test acceptance-1.1 {the floor is the target plus two standard errors of a 300-sample sigma} -body {
    format %.3f $floor
} -result 3.245

test acceptance-1.2 {the column just under the floor at 20 kOhm is refused, though the single stage is above it} -body {
    set predicted [dict get [stage 3.27] predicted]
    list [dict get [judged 3.27 5.5 [expr {$floor * (1 - 1e-6)}]] met] \
        [format %.2f [size::corrected_spacing 200e-9 [dict get $predicted sigma_low] [dict get $predicted sigma_high] \
            [size::uncorrected]]]
} -result {0 3.27}

test acceptance-1.3 {the column just under the floor at 5 kOhm is refused} -body {
    dict get [judged 3.27 [expr {$floor * (1 - 1e-6)}] 5.5] met
} -result 0

test acceptance-1.4 {the column at the floor and just above it is accepted} -body {
    list [dict get [judged 3.27 $floor $floor] met] [dict get [judged 3.27 5.5 [expr {$floor * (1 + 1e-6)}]] met]
} -result {1 1}

test acceptance-1.5 {the target itself is under the floor} -body {
    dict get [judged 3.27 5.5 [dict get $spec spacing]] met
} -result 0

test acceptance-1.6 {the spacing correction at each end is the column's spacing over the predicted one} -body {
    set result [judged 4.0 5.0 2.0]
    list [format %.4f [dict get $result spacing_ratio_low]] [format %.4f [dict get $result spacing_ratio_high]]
} -result {0.8333 0.5000}

# a step of 200 nA over sigmas of 40 and 50 nA predicts 5 and 4 sigma; the corrections scale
# each end on its own and the lesser end counts, whichever end is corrected more
test acceptance-1.7 {the corrected spacing is the lesser end, each end under its own correction} -body {
    set corrections [dict merge [size::uncorrected] {spacing_ratio_low 0.5 spacing_ratio_high 0.9}]
    set swapped [dict merge [size::uncorrected] {spacing_ratio_low 0.9 spacing_ratio_high 0.5}]
    list [format %.3f [size::corrected_spacing 200e-9 40e-9 50e-9 $corrections]] \
        [format %.3f [size::corrected_spacing 200e-9 40e-9 50e-9 $swapped]] \
        [format %.3f [size::corrected_spacing 200e-9 50e-9 40e-9 $corrections]]
} -result {2.500 2.000 2.000}

test acceptance-1.8 {a sigma of zero at either end gives no spacing} -body {
    list [catch {size::corrected_spacing 200e-9 0 50e-9 [size::uncorrected]}] \
        [catch {size::corrected_spacing 200e-9 40e-9 0 [size::uncorrected]}]
} -result {1 1}

# one sample: the smallest step over the rows and its row, whatever order the rows come in
proc sample {name} {
    global root cases
    set figures [size::column_sample $root [file join $cases $name]]
    list [format %.1f [expr {1e9 * [dict get $figures step]}]] [dict get $figures row]
}

test acceptance-2.1 {row 2 smaller than row 5 gives row 2, in both orders of the rows} -body {
    list [sample row2_forward] [sample row2_backward]
} -result {{150.0 2} {150.0 2}}

test acceptance-2.2 {row 5 smaller than row 2 gives row 5, in both orders of the rows} -body {
    list [sample row5_forward] [sample row5_backward]
} -result {{150.0 5} {150.0 5}}

test acceptance-2.3 {row 0's currents at 5 and 20 kOhm} -body {
    set figures [size::column_sample $root [file join $cases three_2]]
    list [format %.1f [expr {1e9 * [dict get $figures low]}]] [format %.1f [expr {1e9 * [dict get $figures high]}]]
} -result {16100.0 12895.0}

# a run of three samples with known statistics
test acceptance-3.1 {the mean smallest step, both sigmas and the rows of a run} -body {
    set runs [lmap name {three_0 three_1 three_2} {file join $cases $name}]
    set result [size::column_figures $root $spec $runs]
    list [dict get $result samples] [near [dict get $result mean] 160e-9] [near [dict get $result sigma_low] 100e-9] \
        [near [dict get $result sigma_high] [expr {100e-9 / sqrt(3.0)}]] [dict get $result rows] [dict get $result worst_row]
} -result {3 1 1 1 {3 2 6 1} 3}

test acceptance-3.2 {the worst row is the most frequent, in both orders} -body {
    list [size::worst_row {2 10 4 30 6 20}] [size::worst_row {6 20 4 30 2 10}]
} -result {4 4}

test acceptance-3.3 {a tie of the worst row goes to the lower row, in both orders} -body {
    list [size::worst_row {5 12 3 12 1 4}] [size::worst_row {1 4 3 12 5 12}]
} -result {3 3}

# output that must fail
test acceptance-4.1 {a sample without its levels.dat fails} -body {
    size::column_sample $root [makeDirectory no_output]
} -returnCodes error -match glob -result {mismatch sample no_output: cannot read */no_output/levels.dat}

test acceptance-4.2 {a levels.dat cut short fails} -body {
    size::column_sample $root [file join $cases cut_short]
} -returnCodes error -match glob -result {mismatch sample cut_short: *ends inside a line*}

test acceptance-4.3 {a value that is not a number fails} -body {
    size::column_sample $root [file join $cases garbled]
} -returnCodes error -match glob -result {mismatch sample garbled: *'nan', which is not a number}

test acceptance-4.4 {a sample of seven rows fails} -body {
    size::column_sample $root [file join $cases seven_rows]
} -returnCodes error -match glob -result {mismatch sample seven_rows: *holds 7 rows, not 8}

test acceptance-4.5 {a missing sample fails the run and is not skipped} -body {
    set runs [list [file join $cases three_0] [makeDirectory no_output] [file join $cases three_1]]
    size::column_figures $root $spec $runs
} -returnCodes error -match glob -result {mismatch sample no_output: cannot read *}

test acceptance-4.6 {levels other than the bench's fail} -body {
    size::column_figures $root [dict replace $spec levels {5000 10000 20000}] [list [file join $cases three_0]]
} -returnCodes error -match glob -result {the levels bench sweeps 5000 6000 * 20000 ohm, not the specification's levels}

# the deck of one sample, and the committed sizing as a candidate
set design [netlist::design $root]
set candidate [dict create sizing [dict filter $design key mp1_w mp1_l mn1_w mn1_l mn2_w mn2_l] \
    vread [format %.3f [dict get $design v_read]]]

test acceptance-5.1 {the deck holds the kit's mismatch sections, the seed and the bench's conditions} -constraints pdk -body {
    set cells [size::column_cells $root $candidate [makeDirectory deck_cells]]
    set lines [split [size::column_deck $root $spec $cells 123] \n]
    set wanted {}
    foreach pattern {
        {^levels of read_column}
        {^\.lib \S+/cornerMOShv\.lib mos_tt_mismatch$}
        {^\.lib \S+/cornerRES\.lib res_typ$}
        {^\.param mm_ok=1$}
        {^\.options seed=123$}
        {^\.temp 27$}
        {^\.param vdd=1\.2 vbl=0\.3 rbl=10000 vbody=0$}
        {^  dc rlev\$index 5k 20k 1k$}
    } {
        lappend wanted [expr {[lsearch -regexp $lines $pattern] >= 0}]
    }
    list [lindex $lines 0] $wanted [llength [lsearch -all -regexp $lines {cornerMOSlv}]]
} -result {{levels of read_column, one dc sweep of the level resistor a row} {1 1 1 1 1 1 1 1} 0}

test acceptance-5.2 {a bench parameter that the deck does not set fails} -constraints pdk -body {
    set copy [makeDirectory deck_root]
    file mkdir [file join $copy benches]
    set channel [open [file join $root benches levels.sp]]
    set text [read $channel]
    close $channel
    set channel [open [file join $copy benches levels.sp] w]
    puts -nonewline $channel [string map {{rbl termination bl {rbl}} {rbl termination bl {rload}}} $text]
    close $channel
    size::column_deck $copy $spec [size::column_cells $root $candidate [makeDirectory deck_cells]] 1
} -returnCodes error -result {benches/levels.sp takes the parameter rload, which the mismatch deck does not set}

test acceptance-5.3 {a folder without the column's cell fails} -constraints pdk -body {
    size::column_deck $root $spec [makeDirectory no_cells] 1
} -returnCodes error -match glob -result {no read_column.spice in */no_cells}

test acceptance-5.4 {the candidate's cells are those of the netlist generator} -body {
    set folder [makeDirectory column_cells]
    set cells [size::column_cells $root $candidate $folder]
    set differ {}
    foreach path [lsort [glob -directory $cells *.spice]] {
        set ours [split [read [set channel [open $path]]] \n]
        close $channel
        set committed [split [read [set channel [open [file join $root cells [file tail $path]]]]] \n]
        close $channel
        if {[lrange $ours 1 end] ne [lrange $committed 1 end]} {
            lappend differ [file tail $path]
        }
    }
    set differ
} -result {}

# two samples in ngspice: the seeds differ, so the samples do

test acceptance-6.1 {two samples of the column spread, and their cost is counted} -constraints pdk -body {
    set size::mismatch_samples 2
    set result [size::mismatch $root $spec $candidate [makeDirectory column_run]]
    set size::mismatch_samples 300
    list [dict get $result samples] [expr {[dict get $result sigma_low] > 0 && [dict get $result sigma_high] > 0}] \
        [expr {[dict get $result mean] > 0}] [expr {[dict get $result core_seconds] > 0}]
} -cleanup {
    set size::mismatch_samples 300
    removeDirectory column_run
} -result {2 1 1 1}

cleanupTests
