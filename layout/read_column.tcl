namespace eval read_column {}

# eight rows of row driver and read stage; odd rows are mirrored so that
# neighbours share their rails and guard rings. The replica stands above the top row
# with a row of its own, and the strobe chain continues the replica's band of gates.
proc read_column::draw {sizing driver_width replica stage} {
    dict with sizing {}
    set height [row::get height]
    lassign [row::get enable_track] enable_y0 enable_y1
    if {$rows % 2 != 0} {
        error "the replica stands on the vss edge of the top row, so rows must be even, not $rows"
    }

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
        foreach {name layer box x_offset direction use} [list \
                v_readb m3 [list 0 $enable_y0 0.5 $enable_y1] 0 input signal \
                mem_a m1 [dict get $read_stage::pins mem_a] $driver_width inout analog \
                mem_b m1 [dict get $read_stage::pins mem_b] $driver_width inout analog] {
            lassign $box x0 y0 x1 y1
            if {$index % 2 == 0} {
                set y0 [expr {$index * $height + $y0}]
                set y1 [expr {$index * $height + $y1}]
            } else {
                lassign [list [expr {($index + 1) * $height - $y1}] \
                    [expr {($index + 1) * $height - $y0}]] y0 y1
            }
            draw::pin $name$index $layer [list [expr {$x0 + $x_offset}] $y0 \
                [expr {$x1 + $x_offset}] $y1] $direction $use
        }
    }

    # column buses, labelled at the bottom row
    foreach {name layer box x_offset direction use} [list \
            vdd_read m2 [dict get $read_stage::pins vdd_read] $driver_width inout power \
            vss m2 [dict get $read_stage::pins vss] $driver_width inout ground \
            v_read m2 [dict get $row_driver::pins v_read] 0 input analog \
            bl m2 [dict get $read_stage::pins bl] $driver_width output analog \
            body m2 [dict get $read_stage::pins body] $driver_width input analog] {
        lassign $box x0 y0 x1 y1
        draw::pin $name $layer [list [expr {$x0 + $x_offset}] $y0 [expr {$x1 + $x_offset}] $y1] $direction $use
    }

    # replica 1 um above the top row: the bitline must not reach the replica's own,
    # which is tied to vss, and the pockets' rings stay apart
    set replica_y [expr {$rows * $height + 1.0}]
    box 0um 0um 0um 0um
    getcell read_replica child 0 0 parent 0um ${replica_y}um
    foreach name {vdd_read vss v_read body} {
        lassign [dict get $read_replica::pins $name] x0
        draw::rect m2 $x0 [expr {$rows * $height}] [expr {$x0 + 0.3}] $replica_y
    }

    # strobe chain from det to strobe
    lassign [lrange $replica 2 3] chain_x chain_y
    set chain_y [expr {$replica_y + $chain_y}]
    lassign $stage stage_width
    for {set index 0} {$index < $chain_stages} {incr index} {
        set x [expr {$chain_x + $index * $stage_width}]
        getcell strobe_delay child 0 0 parent ${x}um ${chain_y}um
    }
    lassign [dict get $read_replica::pins rep_readb] x0 y0 x1 y1
    draw::pin rep_readb m3 [list $x0 [expr {$replica_y + $y0}] $x1 [expr {$replica_y + $y1}]] input
    lassign [dict get $strobe_delay::pins out] x0 y0 x1 y1
    draw::pin strobe m1 [list [expr {$x + $x0}] [expr {$chain_y + $y0}] [expr {$x + $x1}] \
        [expr {$chain_y + $y1}]] output
}
