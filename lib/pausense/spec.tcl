# the specification of the read path

namespace eval spec {
    # process section of cornerMOShv.lib and supply factor of each known corner
    variable known {
        typical {process tt factor 1.00}
        slow    {process ss factor 0.95}
        fast    {process ff factor 1.05}
    }
    variable entries {levels supply budget termination corners temperatures spacing area trim}
}

# read as decimal, whatever its leading zeros; Tcl's own reading takes 040 for octal 32
proc spec::number {entry value} {
    if {[catch {pausense::decimal $value} number]} {
        error "spec entry $entry: '$value' is not a number"
    }
    return $number
}

proc spec::count {entry arguments wanted} {
    if {[llength $arguments] != $wanted} {
        error "spec entry $entry takes [pausense::count $wanted value], not [llength $arguments]"
    }
}

# one entry a line, a name and plain numbers; nothing of the file is run as Tcl
proc spec::load {path} {
    variable entries
    if {[file isdirectory $path]} {
        error "the specification $path is a folder, not a file of entries with plain numbers"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the specification $path"
    }
    set channel [open $path]
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "cannot read the specification $path: $text"
    }

    set raw [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {[^-+.\w\s]} $line character]} {
            error "$path line $number holds '$character', but a specification holds plain numbers,\
                one entry a line (levels in ohm, supply in V, budget in uW)"
        }
        set values [regexp -all -inline {\S+} $line]
        set values [lassign $values entry]
        if {$entry ni $entries} {
            error "$path line $number: spec entry $entry is unknown"
        }
        if {[dict exists $raw $entry]} {
            error "$path line $number: spec entry $entry is given twice"
        }
        dict set raw $entry $values
        dict set lines $entry $number
    }

    # every message of the check starts with the entry it is about
    if {[catch {check $raw} result]} {
        if {[regexp {^spec entry (\w+)} $result -> entry] && [dict exists $lines $entry]} {
            error "$path line [dict get $lines $entry]: $result"
        }
        error "$path: $result"
    }
    return $result
}

proc spec::check {raw} {
    variable entries
    variable known
    foreach entry $entries {
        if {![dict exists $raw $entry]} {
            error "spec entry $entry is missing"
        }
    }
    set spec [dict create]

    # levels
    set levels {}
    foreach value [dict get $raw levels] {
        lappend levels [number levels $value]
    }
    if {[llength $levels] < 2} {
        error "spec entry levels holds [pausense::count [llength $levels] level], fewer than two"
    }
    set previous 0.0
    foreach level $levels {
        if {$level <= $previous} {
            error "spec entry levels is not positive and increasing at $level"
        }
        set previous $level
    }
    foreach level $levels {
        if {$level < 100 || $level > 1e7} {
            error "spec entry levels holds [format %g $level] ohm, outside 100 ohm to 10 Mohm\
                (levels are plain numbers in ohm)"
        }
    }
    dict set spec levels $levels

    # supply and budget
    count supply [dict get $raw supply] 1
    set supply [number supply [dict get $raw supply]]
    if {$supply < 0.5 || $supply > 3.6} {
        error "spec entry supply is $supply V, outside 0.5 to 3.6 V"
    }
    dict set spec supply $supply
    count budget [dict get $raw budget] 1
    set budget [number budget [dict get $raw budget]]
    if {$budget <= 0} {
        error "spec entry budget is $budget uW, not positive"
    }
    dict set spec budget_uw $budget

    # bitline termination, vbl behind rbl
    count termination [dict get $raw termination] 2
    lassign [dict get $raw termination] vbl rbl
    set vbl [number termination $vbl]
    set rbl [number termination $rbl]
    if {$rbl <= 0} {
        error "spec entry termination has rbl $rbl ohm, not positive"
    }
    if {$vbl <= 0 || $vbl >= $supply} {
        error "spec entry termination has vbl $vbl V, not between 0 and the supply of $supply V"
    }
    dict set spec vbl $vbl
    dict set spec rbl $rbl

    # corners and temperatures
    set corners [dict get $raw corners]
    if {[llength $corners] == 0} {
        error "spec entry corners names no corner"
    }
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            error "spec entry corners names $corner, which is not one of [join [dict keys $known] {, }]"
        }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "spec entry corners names a corner twice"
    }
    dict set spec corners $corners
    set temperatures {}
    foreach value [dict get $raw temperatures] {
        set temperature [number temperatures $value]
        if {$temperature < -55 || $temperature > 150} {
            error "spec entry temperatures holds $temperature C, outside -55 to 150 C"
        }
        lappend temperatures $temperature
    }
    if {[llength $temperatures] == 0} {
        error "spec entry temperatures holds no temperature"
    }
    dict set spec temperatures $temperatures

    # targets of the sizing
    count spacing [dict get $raw spacing] 1
    set spacing [number spacing [dict get $raw spacing]]
    if {$spacing <= 0} {
        error "spec entry spacing is $spacing sigma, not positive"
    }
    dict set spec spacing $spacing
    count area [dict get $raw area] 1
    set area [number area [dict get $raw area]]
    if {$area <= 0} {
        error "spec entry area is $area um2, not positive"
    }
    dict set spec area_um2 $area
    count trim [dict get $raw trim] 1
    set trim [number trim [dict get $raw trim]]
    if {$trim < 0 || $trim >= $supply / 2} {
        error "spec entry trim is $trim V, outside 0 to half the supply"
    }
    dict set spec trim $trim
    return $spec
}

# process section and supply of one corner of a checked specification
proc spec::corner {spec name} {
    variable known
    if {$name ni [dict get $spec corners]} {
        error "corner $name is not in the specification"
    }
    set entry [dict get $known $name]
    return [dict create process [dict get $entry process] \
        vdd [expr {[dict get $spec supply] * [dict get $entry factor]}]]
}
