package require tcltest
namespace import ::tcltest::*

# each deliberate test bug of tests/faults, applied to a copy, must make its named tests fail
set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv

proc planted {patch file tests} {
    global root
    set copy [makeDirectory planted_[file rootname $patch]]
    file delete -force $copy
    file mkdir [file join $copy tests]
    foreach folder {lib spec model design layout benches tests/cases} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    file copy [file join $root tests $file] [file join $copy tests $file]
    exec patch -s -p1 -d $copy -i [file join $root tests faults $patch]
    catch {exec [info nameofexecutable] [file join $copy tests $file] -match $tests 2>@1} output
    return [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set name}]]
}

test planted-1.1 {read power over corners taken as the least} -body {
    planted sweep_power_least.patch search.test search-2.1
} -result search-2.1

test planted-1.2 {MN2's spare over levels taken as the greatest} -body {
    planted sim_mn2_spare_greatest.patch search.test search-2.2
} -result search-2.2

test planted-1.3 {the temperature nearest 27 C found with temp + 27} -body {
    planted size_reference_temp_sum.patch search.test search-3.1
} -result search-3.1

test planted-1.4 {the result lists checked with && in place of ||} -body {
    planted strobe_length_and.patch strobe.test {strobe-4.5 strobe-4.6}
} -result {strobe-4.5 strobe-4.6}

test planted-1.5 {an end level left open on its outer side} -body {
    planted pattern_open_end.patch pattern.test {pattern-2.6 pattern-2.8 pattern-2.9}
} -result {pattern-2.6 pattern-2.8 pattern-2.9}

# the clean copy passes the same tests
test planted-2.1 {without a patch the named tests pass} -body {
    set copy [makeDirectory planted_clean]
    file delete -force $copy
    file mkdir [file join $copy tests]
    foreach folder {lib spec model design layout benches tests/cases} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    foreach file {search.test strobe.test pattern.test} {
        file copy [file join $root tests $file] [file join $copy tests $file]
    }
    set results {}
    foreach {file tests} {search.test {search-2.1 search-2.2 search-3.1} strobe.test {strobe-4.5 strobe-4.6}
            pattern.test {pattern-2.6 pattern-2.8 pattern-2.9}} {
        catch {exec [info nameofexecutable] [file join $copy tests $file] -match $tests 2>@1} output
        lappend results [regexp -line {Failed\t0$} $output]
    }
    set results
} -result {1 1 1}

cleanupTests
