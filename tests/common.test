package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pausense common.tcl]

# counts with their nouns
test count-1.1 {no runs, one run, two runs} -body {
    list [pausense::count 0 run] [pausense::count 1 run] [pausense::count 2 run]
} -result {{0 runs} {1 run} {2 runs}}

test count-1.2 {a plural of its own} -body {
    list [pausense::count 1 batch batches] [pausense::count 3 batch batches]
} -result {{1 batch} {3 batches}}

test count-1.3 {a noun of two words} -body {
    list [pausense::count 1 {mismatch run}] [pausense::count 2 {mismatch run}]
} -result {{1 mismatch run} {2 mismatch runs}}

cleanupTests
