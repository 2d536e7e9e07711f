#!/usr/bin/env tclsh
# tclsh .ci/unchanged.tcl ?FOLDER?: fails, naming every file, when the work tree at FOLDER (the
# project's by default) differs from its last commit in a file that .gitignore does not ignore

set folder [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] > 1} {
    puts "usage: tclsh .ci/unchanged.tcl ?FOLDER?"
    exit 2
}
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
}

proc refuse {message} {
    regsub {\nchild process exited abnormally} $message {} message
    puts "ci: $message, so the work tree could not be checked for changes"
    exit 1
}

if {[auto_execok git] eq ""} {
    refuse "git is not installed"
}
if {[catch {exec git -C $folder rev-parse --show-toplevel 2>@1} top]} {
    refuse "$folder is not in a git work tree ($top)"
}
if {[file normalize $top] ne $folder} {
    refuse "$folder is not the top of a git work tree, $top is"
}

# tracked files, then new ones; only the .gitignore files decide what is left out, so neither
# .git/info/exclude nor a user's excludes file can hide a new file
if {[catch {exec -ignorestderr git -C $folder status --porcelain --untracked-files=no} tracked]} {
    refuse "git status failed ($tracked)"
}
if {[catch {exec -ignorestderr git -C $folder ls-files --others --exclude-per-directory=.gitignore} untracked]} {
    refuse "git ls-files failed ($untracked)"
}

set changes {}
foreach line [split $tracked \n] {
    if {$line ne ""} {
        lappend changes $line
    }
}
foreach path [split $untracked \n] {
    if {$path ne ""} {
        lappend changes "?? $path"
    }
}
if {$changes ne ""} {
    puts "ci: the work tree at $folder changed, in git's short format:"
    foreach change $changes {
        puts "  $change"
    }
    exit 1
}
puts "ci: the work tree at $folder is as committed"
