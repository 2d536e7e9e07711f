namespace eval pausense {
    # progress lines of a log at most this often, ms
    variable interval 5000
    variable terminal [expr {![catch {fconfigure stderr -mode}]}]
    variable line ""
    variable shown ""
    variable last 0
    variable pending ""

    # files and folders that each writing command writes, a folder with a slash at the end
    variable targets {
        fit {model/params.tcl build/}
        size {design/sizing.tcl doc/sizing.md cells/ build/}
        trends {doc/trends.md build/}
        strobe {design/replica.tcl doc/strobe.md cells/ build/}
        verilog {views/read_stage_coefficients.va build/}
        dac {design/dac.tcl doc/dac.md build/}
    }
}

# a number as written in decimal, leading zeros and all; a whole number where integer is asked
proc pausense::decimal {value {kind double}} {
    if {$kind eq "integer"} {
        if {![regexp {^[-+]?[0-9]+$} $value]} {
            error "'$value' is not a whole decimal number"
        }
        scan $value %d number
        return $number
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "'$value' is not a decimal number"
    }
    scan $value %g number
    if {$number != $number || abs($number) > 1e300} {
        error "'$value' is not a finite number"
    }
    return [expr {double($number)}]
}

# how a child process ended, from the options of its failed close or exec
proc pausense::ended {options message} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDKILLED {
            return "was killed by [lindex $code 2] ([lindex $code 3])"
        }
        CHILDSTATUS {
            return "exited with status [lindex $code 2]"
        }
        CHILDSUSP {
            return "was stopped by [lindex $code 2]"
        }
    }
    return "failed: $message"
}

# generated files go to a temporary name first, and their first line names the command
proc pausense::write_file {path first_line text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp
    set channel [open $temporary w]
    puts $channel $first_line
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# a set of generated files, each {path first_line text}, replaced together: every file
# is written to a temporary folder beside its target first, and the old files are put
# back if a move fails, so a failed run leaves the old set whole
proc pausense::write_files {files} {
    set folders [dict create]
    set moved {}
    set failed [catch {
        foreach entry $files {
            lassign $entry path first_line text
            set path [file normalize $path]
            set folder [file dirname $path]
            if {[file exists $path] && ![file isfile $path]} {
                error "$path is in the way, because it is not a file"
            }
            if {[file exists $path] && ![file writable $path]} {
                error "$path is not writable"
            }
            if {![dict exists $folders $folder]} {
                if {[file exists $folder] && ![file isdirectory $folder]} {
                    error "$folder is not a folder"
                }
                set created [expr {![file exists $folder]}]
                file mkdir $folder
                set temporary [file join $folder .pausense[pid]]
                file delete -force $temporary
                file mkdir [file join $temporary new] [file join $temporary old]
                dict set folders $folder [dict create temporary $temporary created $created]
            }
            set temporary [dict get $folders $folder temporary]
            set channel [open [file join $temporary new [file tail $path]] w]
            puts $channel $first_line
            puts -nonewline $channel $text
            close $channel
        }

        # moves, with the old file of each kept until every move is done
        foreach entry $files {
            set path [file normalize [lindex $entry 0]]
            set temporary [dict get $folders [file dirname $path] temporary]
            set old ""
            if {[file exists $path]} {
                set old [file join $temporary old [file tail $path]]
                file rename $path $old
            }
            lappend moved $path $old
            file rename [file join $temporary new [file tail $path]] $path
        }
    } message options]

    if {$failed} {
        foreach {old path} [lreverse $moved] {
            if {$old ne ""} {
                catch {file rename -force $old $path}
            } else {
                catch {file delete $path}
            }
        }
    }
    dict for {folder entry} $folders {
        catch {file delete -force [dict get $entry temporary]}
        if {$failed && [dict get $entry created]} {
            catch {file delete $folder}
        }
    }
    if {$failed} {
        return -options $options $message
    }
}

# a count with its noun, singular for exactly one (1 run, 0 runs, 2 batches)
proc pausense::count {number singular {plural ""}} {
    if {$plural eq ""} {
        set plural ${singular}s
    }
    return "$number [expr {$number == 1 ? $singular : $plural}]"
}

# a path inside the project, relative to its root, for messages and first lines
proc pausense::relative {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# progress: rewritten in place on a terminal, else whole lines at most every interval,
# with a timer that prints a line left waiting while the event loop runs
proc pausense::progress {text {final 0}} {
    variable terminal
    variable interval
    variable line
    variable last
    variable pending
    set line $text
    set wait [expr {$terminal ? 200 : $interval}]
    set now [clock milliseconds]
    if {$final || $now - $last >= $wait} {
        show
    } elseif {$pending eq ""} {
        set pending [after [expr {$wait - ($now - $last)}] pausense::show]
    }
}

proc pausense::show {} {
    variable terminal
    variable line
    variable shown
    variable last
    variable pending
    after cancel $pending
    set pending ""
    if {$line ne "" && $line ne $shown} {
        if {$terminal} {
            puts -nonewline stderr "\r$line"
            flush stderr
        } else {
            puts stderr $line
        }
        set shown $line
    }
    set last [clock milliseconds]
}

# the end of one count: its last figures are printed, and a terminal line is closed
proc pausense::progress_end {} {
    variable terminal
    variable line
    variable shown
    if {$line eq ""} {
        return
    }
    show
    if {$terminal} {
        puts stderr ""
    }
    set line ""
    set shown ""
}

# what a command needs from the machine, checked before it does any work; returns the
# problems found
proc pausense::environment {command {root ""}} {
    global env

    # make size and make strobe lay the cells out after their runs, with Magic and the
    # klayout module, so both are asked for before the first run
    set needs {
        fit {pdk ngspice}
        size {pdk ngspice python klayout magic}
        trends {pdk ngspice}
        strobe {pdk ngspice python klayout magic signoff}
        verilog {pdk ngspice}
        dac {pdk ngspice}
        netlist {}
    }
    set problems {}
    if {![dict exists $needs $command]} {
        return $problems
    }
    set wanted [dict get $needs $command]
    if {"pdk" in $wanted} {
        if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
            lappend problems "PDK_ROOT is not set"
        } else {
            set files [list [file join libs.tech ngspice .spiceinit] [file join libs.tech ngspice models cornerMOShv.lib]]
            if {"magic" in $wanted} {
                lappend files [file join libs.tech magic ihp-sg13g2.magicrc]
            }
            foreach file $files {
                set path [file join $env(PDK_ROOT) ihp-sg13g2 $file]
                if {![file readable $path]} {
                    lappend problems "the kit has no $path"
                }
            }
        }
    }
    if {"python" in $wanted} {
        if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
            lappend problems "PYTHON_EXE is not set"
        } elseif {[auto_execok $env(PYTHON_EXE)] eq ""} {
            lappend problems "PYTHON_EXE names $env(PYTHON_EXE), which cannot be run"
        } elseif {"klayout" in $wanted && [catch {exec $env(PYTHON_EXE) -c "import klayout.db" 2>@1}]} {
            lappend problems "PYTHON_EXE names $env(PYTHON_EXE), which has no klayout module"
        }
    }
    set tools [lsearch -all -inline -not -exact $wanted pdk]
    set tools [lsearch -all -inline -not -exact $tools python]
    set tools [lsearch -all -inline -not -exact $tools klayout]
    if {$tools ne ""} {
        lappend tools env nproc
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            lappend problems "$tool is not on PATH"
        }
    }
    if {$root ne "" && [dict exists $pausense::targets $command]} {
        lappend problems {*}[unwritable $root [dict get $pausense::targets $command]]
    }
    return $problems
}

# the targets under root that cannot be written, each with its reason
proc pausense::unwritable {root targets} {
    set problems {}
    foreach target $targets {
        set folder [expr {[string index $target end] eq "/"}]
        set path [file join $root [string trimright $target /]]
        set name [string trimright $target /]
        if {[file exists $path]} {
            if {$folder && ![file isdirectory $path]} {
                lappend problems "cannot write into $name, which is not a folder"
            } elseif {!$folder && [file isdirectory $path]} {
                lappend problems "cannot write $name, which is a folder"
            } elseif {![file writable $path]} {
                lappend problems "cannot write $name"
            }
            continue
        }
        set parent [file dirname $path]
        while {![file exists $parent] && $parent ne [file dirname $parent]} {
            set parent [file dirname $parent]
        }
        if {![file isdirectory $parent] || ![file writable $parent]} {
            lappend problems "cannot create $name under [pausense::relative $root $parent]"
        }
    }
    return $problems
}

# one run of a writing command at a time in a tree: the lock holds the pid, the command
# and the start, and a lock whose process has ended is taken over
proc pausense::lock {root command} {
    variable locked
    set path [file join $root build pausense lock]
    file mkdir [file dirname $path]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel "[pid] $command [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
            close $channel
            set locked $path
            return $path
        }
        set holder ""
        if {![catch {open $path} channel]} {
            set holder [string trim [read $channel]]
            close $channel
        }
        lassign $holder other what
        set since [lrange $holder 2 end]
        if {[string is integer -strict $other] && $other != [pid] && [running $other]} {
            error "another run, pausense $what (pid $other, started $since), holds the lock\
                [pausense::relative $root $path] of this tree, and the two would share its run folders"
        }
        file delete $path
    }
    error "cannot take the lock [pausense::relative $root $path]"
}

proc pausense::unlock {} {
    variable locked
    if {[info exists locked]} {
        file delete $locked
        unset locked
    }
}

# whether a process of pausense with this pid is alive
proc pausense::running {process} {
    set path /proc/$process/cmdline
    if {![file readable $path] || [catch {open $path} channel]} {
        return 0
    }
    set command [read $channel]
    close $channel
    expr {[string first pausense $command] >= 0}
}
