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

# numbers as written in decimal
test decimal-1.1 {leading zeros read as decimal, whole and with a fraction} -body {
    list [pausense::decimal 040] [pausense::decimal 06000] [pausense::decimal 09.5] [pausense::decimal -.5] \
        [pausense::decimal 1e3] [pausense::decimal 010 integer] [pausense::decimal 08 integer]
} -result {40.0 6000.0 9.5 -0.5 1000.0 10 8}

test decimal-1.2 {hexadecimal, words, infinities and an empty value fail} -body {
    lmap value {0x28 forty Inf NaN 1e999 {} 1_000} {catch {pausense::decimal $value}}
} -result {1 1 1 1 1 1 1}

test decimal-1.3 {a whole number refuses a fraction and an exponent} -body {
    list [catch {pausense::decimal 1.0 integer} message] $message [catch {pausense::decimal 1e2 integer}]
} -result {1 {'1.0' is not a whole decimal number} 1}

cleanupTests
