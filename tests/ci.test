package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join $root build tests tmp] {*}$argv
set check [file join $root .ci unchanged.tcl]

proc git_in {repo args} {
    exec git -C $repo -c user.name=tests -c user.email=tests@localhost -c commit.gpgsign=false {*}$args 2>@1
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a scratch repository of two committed files and a .gitignore of *.log and build/
proc scratch {name} {
    set repo [makeDirectory $name]
    exec git -c init.defaultBranch=main init -q $repo 2>@1
    write [file join $repo .gitignore] "*.log\nbuild/\n"
    write [file join $repo a.txt] "one\n"
    write [file join $repo cases b.dat] "two\n"
    git_in $repo add -A
    git_in $repo commit -q -m base
    return $repo
}

# exit status and output of the check on a folder, with the environment's settings of NAME=VALUE
proc unchanged {folder args} {
    global check
    set command [list [info nameofexecutable] $check $folder]
    if {$args ne ""} {
        set command [list env {*}$args {*}$command]
    }
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# work tree check
test ci-1.1 {a clean tree passes} -setup {
    set repo [scratch ci_clean]
} -body {
    lassign [unchanged $repo] status output
    list $status [string match "ci: the work tree at * is as committed" $output]
} -cleanup {
    removeDirectory ci_clean
} -result {0 1}

test ci-1.2 {a changed tracked file fails and is named} -setup {
    set repo [scratch ci_changed]
} -body {
    write [file join $repo cases b.dat] "three\n"
    lassign [unchanged $repo] status output
    list $status [lrange [split $output \n] 1 end]
} -cleanup {
    removeDirectory ci_changed
} -result {1 {{   M cases/b.dat}}}

test ci-1.3 {a deleted tracked file fails and is named} -setup {
    set repo [scratch ci_deleted]
} -body {
    file delete [file join $repo a.txt]
    lassign [unchanged $repo] status output
    list $status [lrange [split $output \n] 1 end]
} -cleanup {
    removeDirectory ci_deleted
} -result {1 {{   D a.txt}}}

test ci-1.4 {a new file fails and is named, and one that .gitignore ignores does not count} -setup {
    set repo [scratch ci_new]
} -body {
    write [file join $repo cases c.dat] "four\n"
    write [file join $repo run.log] "log\n"
    write [file join $repo build out.txt] "built\n"
    lassign [unchanged $repo] status output
    list $status [lrange [split $output \n] 1 end]
} -cleanup {
    removeDirectory ci_new
} -result {1 {{  ?? cases/c.dat}}}

test ci-1.5 {ignored files alone pass} -setup {
    set repo [scratch ci_ignored]
} -body {
    write [file join $repo run.log] "log\n"
    write [file join $repo build out.txt] "built\n"
    lindex [unchanged $repo] 0
} -cleanup {
    removeDirectory ci_ignored
} -result 0

test ci-1.6 {a new file left out by .git/info/exclude or an excludes file still fails} -setup {
    set repo [scratch ci_excluded]
} -body {
    write [file join $repo .git info exclude] "hidden.txt\n"
    write [file join $repo excludes] "other.txt\nexcludes\n"
    git_in $repo config core.excludesFile [file join $repo excludes]
    write [file join $repo hidden.txt] "five\n"
    write [file join $repo other.txt] "six\n"
    lassign [unchanged $repo] status output
    list $status [lsort [lrange [split $output \n] 1 end]]
} -cleanup {
    removeDirectory ci_excluded
} -result {1 {{  ?? excludes} {  ?? hidden.txt} {  ?? other.txt}}}

# a check that cannot run fails
test ci-2.1 {without git the check fails with its reason} -setup {
    set empty [makeDirectory ci_no_git]
} -body {
    unchanged $root PATH=$empty
} -cleanup {
    removeDirectory ci_no_git
} -result {1 {ci: git is not installed, so the work tree could not be checked for changes}}

test ci-2.2 {a folder inside a work tree but not at its top fails} -setup {
    set repo [scratch ci_below]
} -body {
    unchanged [file join $repo cases]
} -cleanup {
    removeDirectory ci_below
} -match glob -result {1 {ci: */ci_below/cases is not the top of a git work tree, */ci_below is, so *}}

# git looks no higher than the scratch folder, so the project's own repository is not found
test ci-2.3 {a folder outside any work tree fails} -setup {
    set outside [makeDirectory ci_outside]
} -body {
    unchanged $outside GIT_CEILING_DIRECTORIES=[file dirname $outside]
} -cleanup {
    removeDirectory ci_outside
} -match glob -result {1 {ci: */ci_outside is not in a git work tree (fatal: not a git repository*), so the work tree could not be checked for changes}}

# make test writes the datasheet under build/, make datasheet into doc/
proc planned {target} {
    global root
    set lines {}
    foreach line [split [exec make -C $root -n $target 2>@1] \n] {
        if {[string match "bin/pausense datasheet*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

test ci-3.1 {make test runs the datasheet into build/datasheet} -body {
    planned test
} -result {{bin/pausense datasheet build/signoff/read_column/report.json build/datasheet}}

test ci-3.2 {make datasheet alone writes doc/} -body {
    planned datasheet
} -result {{bin/pausense datasheet build/signoff/read_column/report.json}}

cleanupTests
