# square-law devices with a slope factor, and the table of fitted parameters

namespace eval device {
    variable columns {vt kp n lambda gamma phi}
    variable kinds {nmos pmos}
}

proc device::number {what value} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value] \
            || [string match -nocase *nan* $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

proc device::threshold {params vsb} {
    set phi [dict get $params phi]
    if {$phi + $vsb < 0} {
        error "V_SB of $vsb V is below -phi ($phi V)"
    }
    expr {[dict get $params vt] + [dict get $params gamma] * (sqrt($phi + $vsb) - sqrt($phi))}
}

# drain current magnitude (A); a pmos takes V_SG, V_SD and V_BS
proc device::current {params vgs vds vsb} {
    if {$vds < 0} {
        error "V_DS of $vds V is negative"
    }
    set overdrive [expr {$vgs - [threshold $params $vsb]}]
    if {$overdrive <= 0} {
        return 0.0
    }
    set n [dict get $params n]
    set beta [expr {[dict get $params kp] * [dict get $params w] / [dict get $params l]}]
    set modulation [expr {1.0 + [dict get $params lambda] * $vds}]
    if {$vds < $overdrive / $n} {
        return [expr {$beta * ($overdrive * $vds - $n * $vds * $vds / 2.0) * $modulation}]
    }
    expr {$beta * $overdrive * $overdrive / (2.0 * $n) * $modulation}
}

proc device::vdsat {params vgs vsb} {
    set overdrive [expr {$vgs - [threshold $params $vsb]}]
    if {$overdrive <= 0} {
        return 0.0
    }
    expr {$overdrive / [dict get $params n]}
}

# the model file sets the variable model; it is read in a safe interpreter
proc device::load {path} {
    if {![file readable $path]} {
        error "cannot read the device model $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    set failed [catch {
        $interp eval $text
        $interp eval {set model}
    } result]
    interp delete $interp
    if {$failed} {
        error "device model $path does not load: $result"
    }
    if {[catch {check $result} message]} {
        error "device model $path: $message"
    }
    return $result
}

proc device::check {model} {
    variable kinds
    variable columns
    if {[catch {dict size $model}]} {
        error "is not a dict"
    }
    foreach kind $kinds {
        if {![dict exists $model $kind]} {
            error "has no $kind"
        }
        foreach key {widths lengths columns pelgrom tables} {
            if {![dict exists $model $kind $key]} {
                error "$kind has no $key"
            }
        }
        if {[dict get $model $kind columns] ne $columns} {
            error "$kind columns are '[dict get $model $kind columns]', not '$columns'"
        }
        foreach key {widths lengths} {
            set previous 0
            set values [dict get $model $kind $key]
            if {[llength $values] < 2} {
                error "$kind $key hold fewer than two values"
            }
            foreach value $values {
                number "$kind $key entry" $value
                if {$value <= $previous} {
                    error "$kind $key are not positive and increasing at $value"
                }
                set previous $value
            }
        }
        foreach key {avt abeta} {
            if {![dict exists $model $kind pelgrom $key]} {
                error "$kind pelgrom has no $key"
            }
            number "$kind pelgrom $key" [dict get $model $kind pelgrom $key]
        }
        set rows [expr {[llength [dict get $model $kind widths]] * [llength [dict get $model $kind lengths]]}]
        if {[dict size [dict get $model $kind tables]] == 0} {
            error "$kind has no corner"
        }
        dict for {corner temperatures} [dict get $model $kind tables] {
            if {[dict size $temperatures] == 0} {
                error "$kind $corner has no temperature"
            }
            dict for {temperature table} $temperatures {
                number "$kind $corner temperature" $temperature
                if {[llength $table] != $rows} {
                    error "$kind $corner $temperature C holds [llength $table] geometries, not $rows"
                }
                set geometries {}
                foreach w [dict get $model $kind widths] {
                    foreach l [dict get $model $kind lengths] {
                        lappend geometries [list $w $l]
                    }
                }
                foreach row $table geometry $geometries {
                    if {[llength $row] != [llength $columns] + 2} {
                        error "$kind $corner $temperature C has a row of [llength $row] values"
                    }
                    foreach value $row {
                        number "$kind $corner $temperature C row [join [lrange $row 0 1] /]" $value
                    }
                    lassign $geometry w l
                    if {abs([lindex $row 0] - $w) > 1e-9 || abs([lindex $row 1] - $l) > 1e-9} {
                        error "$kind $corner $temperature C has the row of [lindex $row 0]/[lindex $row 1] where $w/$l belongs"
                    }
                }
            }
        }
    }
}

# index below value in an increasing grid, and the weight of the one above, in log scale
proc device::bracket {grid value} {
    set last [expr {[llength $grid] - 1}]
    if {$value >= [lindex $grid $last]} {
        return [list [expr {$last - 1}] 1.0]
    }
    for {set index 0} {$index < $last} {incr index} {
        set low [lindex $grid $index]
        set high [lindex $grid $index+1]
        if {$value < $high} {
            set weight [expr {log(double($value) / $low) / log(double($high) / $low)}]
            return [list $index [expr {min(max($weight, 0.0), 1.0)}]]
        }
    }
}

proc device::table {model kind corner temp} {
    variable kinds
    if {$kind ni $kinds} {
        error "device kind $kind is not one of [join $kinds {, }]"
    }
    if {![dict exists $model $kind tables $corner]} {
        error "corner $corner was not fitted for $kind"
    }
    dict for {fitted table} [dict get $model $kind tables $corner] {
        if {abs($fitted - $temp) < 1e-9} {
            return $table
        }
    }
    error "temperature $temp C was not fitted for $kind at $corner"
}

# parameters of one device, bilinear in log w and log l between fitted geometries
proc device::at {model kind corner temp w l} {
    variable columns
    set table [table $model $kind $corner $temp]
    set widths [dict get $model $kind widths]
    set lengths [dict get $model $kind lengths]
    number "width" $w
    number "length" $l
    if {$w < [lindex $widths 0] * (1 - 1e-9)} {
        error "width $w um is below the smallest fitted $kind width of [lindex $widths 0] um"
    }
    if {$l < [lindex $lengths 0] * (1 - 1e-9)} {
        error "length $l um is below the smallest fitted $kind length of [lindex $lengths 0] um"
    }
    if {$l > [lindex $lengths end] * (1 + 1e-9)} {
        error "length $l um is above the largest fitted $kind length of [lindex $lengths end] um"
    }

    lassign [bracket $widths $w] across width_weight
    lassign [bracket $lengths $l] along length_weight
    set count [llength $lengths]
    set corners [list \
        [expr {$across * $count + $along}] [expr {(1 - $width_weight) * (1 - $length_weight)}] \
        [expr {$across * $count + $along + 1}] [expr {(1 - $width_weight) * $length_weight}] \
        [expr {($across + 1) * $count + $along}] [expr {$width_weight * (1 - $length_weight)}] \
        [expr {($across + 1) * $count + $along + 1}] [expr {$width_weight * $length_weight}]]
    set params [dict create]
    foreach column $columns {
        dict set params $column 0.0
    }
    foreach {row weight} $corners {
        foreach column $columns value [lrange [lindex $table $row] 2 end] {
            dict set params $column [expr {[dict get $params $column] + $weight * $value}]
        }
    }
    dict set params w [expr {double($w)}]
    dict set params l [expr {double($l)}]
    return $params
}

proc device::pelgrom {model kind} {
    variable kinds
    if {$kind ni $kinds || ![dict exists $model $kind pelgrom]} {
        error "device kind $kind has no Pelgrom coefficients"
    }
    list [dict get $model $kind pelgrom avt] [dict get $model $kind pelgrom abeta]
}
