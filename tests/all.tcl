#!/usr/bin/env tclsh
# a case that fails and stays in carries the constraint knownMiss. it is skipped and listed, and
# does not fail the run. tclsh tests/all.tcl -constraints knownMiss runs those cases as well.
# files made by makeFile and makeDirectory go under build/tests/tmp, whatever the current folder.

set here [file dirname [file normalize [info script]]]
set temporary [file join [file dirname $here] build tests tmp]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {$files eq ""} {
    puts "no test files in $here"
    exit 1
}

set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set broken {}
set misses {}
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose {body error skip} -tmpdir $temporary {*}$argv 2>@1} output]
    puts $output
    set summary "^[string map {. \\.} $name]:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)$"
    if {$status || ![regexp -line $summary $output -> total passed skipped failed]} {
        lappend broken $name
        continue
    }
    dict incr totals Total $total
    dict incr totals Passed $passed
    dict incr totals Skipped $skipped
    dict incr totals Failed $failed
    foreach {line test} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: .*\mknownMiss\M.*$} $output] {
        lappend misses "$name $test"
    }
}

puts "\nall files: Total [dict get $totals Total], Passed [dict get $totals Passed],\
    Skipped [dict get $totals Skipped], Failed [dict get $totals Failed]"
foreach name $broken {
    puts "$name ended without its summary"
}
if {$misses eq ""} {
    puts "listed misses: none"
} else {
    puts "listed misses ([llength $misses]):"
    foreach miss $misses {
        puts "  $miss"
    }
}
exit [expr {[llength $broken] > 0 || [dict get $totals Failed] > 0}]
