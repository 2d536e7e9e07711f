namespace eval read_column {}

# eight rows of row driver and read stage; odd rows are mirrored so that
# neighbours share their rails and guard rings
proc read_column::draw {sizing driver_width} {
    dict with sizing {}
    set height [row::get height]
    lassign [row::get enable_track] enable_y0 enable_y1

    for {set index 0} {$index < $rows} {incr index} {
        if {$index % 2 == 0} {
            set origin [expr {$index * $height}]
            set orientation 0
        } else {
            set origin [expr {($index + 1) * $height}]
            set orientation v
        }
        box 0um 0um 0um 0um
        getcell row_driver $orientation child 0 0 parent 0um ${origin}um
        getcell read_stage $orientation child 0 0 parent ${driver_width}um ${origin}um
    }

    # per-row ports, placed over the subcell metal in each row's frame
    for {set index 0} {$index < $rows} {incr index} {
        foreach {name layer box x_offset} [list \
                v_readb m3 [list 0 $enable_y0 0.5 $enable_y1] 0 \
                mem_a m1 [dict get $read_stage::pins mem_a] $driver_width \
                mem_b m1 [dict get $read_stage::pins mem_b] $driver_width] {
            lassign $box x0 y0 x1 y1
            if {$index % 2 == 0} {
                set y0 [expr {$index * $height + $y0}]
                set y1 [expr {$index * $height + $y1}]
            } else {
                lassign [list [expr {($index + 1) * $height - $y1}] \
                    [expr {($index + 1) * $height - $y0}]] y0 y1
            }
            draw::pin $name$index $layer [list [expr {$x0 + $x_offset}] $y0 \
                [expr {$x1 + $x_offset}] $y1]
        }
    }

    # column buses, labelled at the bottom row
    foreach {name layer box x_offset} [list \
            vdd_read m2 [dict get $read_stage::pins vdd_read] $driver_width \
            vss m2 [dict get $read_stage::pins vss] $driver_width \
            v_read m2 [dict get $row_driver::pins v_read] 0 \
            bl m2 [dict get $read_stage::pins bl] $driver_width \
            body m2 [dict get $read_stage::pins body] $driver_width] {
        lassign $box x0 y0 x1 y1
        draw::pin $name $layer [list [expr {$x0 + $x_offset}] $y0 [expr {$x1 + $x_offset}] $y1]
    }
}
