namespace eval vread_dac {
    # one slice a code: its NAND2, its selector and its unit of the string
    variable pitch 3.2
    # tracks under the band of gates, metal3, from the band down
    variable track_top -1.0
    variable track_pitch 0.6
    variable tracks {en enb code0 codeb0 code1 codeb1 code2 codeb2 code3 codeb3 code4 codeb4
        low0 low1 low2 low3 high0 high1 high2 high3 high4 high5 high6 high7}
    # gap after a predecoding gate, which holds its output's drop to the tracks
    variable gap 1.2
}

proc vread_dac::track_y {name} {
    variable track_top
    variable track_pitch
    variable tracks
    set index [lsearch -exact $tracks $name]
    if {$index < 0} {
        error "no track $name"
    }
    return [expr {$track_top - $index * $track_pitch}]
}

# a gate input from its nmos-side contact down to its track on metal2
proc vread_dac::input {pad name} {
    lassign [draw::center $pad] x y
    set track [track_y $name]
    draw::via1 $x $y
    draw::rect m2 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] $y
    draw::via2 $x $track
}

# an output from its pmos column out to the right on the link, then down to its track
proc vread_dac::output {column x name} {
    logic::link_out $column [expr {$x + 0.15}]
    lassign [logic::get link] y0 y1
    set y [expr {($y0 + $y1) / 2.0}]
    set track [track_y $name]
    draw::via1 $x $y
    draw::rect m2 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] $y
    draw::via2 $x $track
}

# the gates of the band, each returning its input pads and output column
proc vread_dac::inverter {x dac} {
    dict with dac {}
    set gate [logic::gate $x $gate_n_w $gate_p_w [list $gate_l]]
    lassign [dict get $gate n] vss_n out_n
    lassign [dict get $gate p] vdd_p out_p
    logic::to_vss $vss_n
    logic::to_vdd $vdd_p
    logic::join $out_n $out_p
    return [list [dict get $gate n_gates] $out_p [dict get $gate right]]
}

proc vread_dac::nand2 {x dac} {
    dict with dac {}
    set gate [logic::gate $x [expr {2 * $gate_n_w}] $gate_p_w [list $gate_l $gate_l]]
    lassign [dict get $gate n] out_n tail vss_n
    lassign [dict get $gate p] vdd_p out_p vdd_far
    logic::to_vss $vss_n
    logic::to_vdd $vdd_p
    logic::to_vdd $vdd_far
    logic::jog $out_n $out_p
    return [list [dict get $gate n_gates] $out_p [dict get $gate right]]
}

proc vread_dac::nor2 {x dac} {
    dict with dac {}
    set gate [logic::gate $x $gate_n_w [expr {2 * $gate_p_w}] [list $gate_l $gate_l]]
    lassign [dict get $gate n] vss_n out_n vss_far
    lassign [dict get $gate p] vdd_p upper out_p
    logic::to_vss $vss_n
    logic::to_vss $vss_far
    logic::to_vdd $vdd_p
    logic::jog $out_n $out_p
    return [list [dict get $gate n_gates] $out_p [dict get $gate right]]
}

proc vread_dac::nor3 {x dac} {
    dict with dac {}
    set gate [logic::gate $x $gate_n_w [expr {3 * $gate_p_w}] [list $gate_l $gate_l $gate_l]]
    lassign [dict get $gate n] vss_n out_n vss_mid out_far
    lassign [dict get $gate p] vdd_p upper middle out_p
    logic::to_vss $vss_n
    logic::to_vss $vss_mid
    logic::to_vdd $vdd_p
    logic::jog $out_n $out_p
    lassign $out_far x0 y0 x1 y1
    draw::rect m1 $x0 $y1 $x1 [expr {[logic::get jog] + 0.1}]
    return [list [dict get $gate n_gates] $out_p [dict get $gate right]]
}

# devices of one kind in a strip of equal fingers, every pad on one side
proc vread_dac::fingers {kind x y total count l side} {
    set w [expr {$total / $count}]
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        lappend gates [list $l $side]
    }
    set strip [draw::chain $kind $x $y $w $gates]
    dict set strip right [expr {$x + [logic::length [lrepeat $count $l]]}]
    return $strip
}

# the band: footer, inverters and predecoders on the left, a NAND2 a code, then the
# pull-down and the header
proc vread_dac::band {dac} {
    variable pitch
    variable gap
    variable tracks
    dict with dac {}
    set nmos_y 0.8
    set nmos_w [expr {[logic::get nmos_top] - $nmos_y}]
    set pmos_y [logic::get pmos_bottom]
    set pmos_w [expr {[logic::get height] - 0.75 - $pmos_y}]
    set result [dict create]

    # footer: sources down to vss, drains up past the pads to a metal2 bar
    set footer [fingers nmos 0.3 $nmos_y $footer_w $footer_fingers $footer_l n]
    foreach pad [dict get $footer gates] {
        input $pad en
    }
    set drains {}
    set index 0
    foreach column [dict get $footer columns] {
        if {$index % 2 == 0} {
            logic::to_vss $column
        } else {
            lappend drains $column
        }
        incr index
    }
    dict set result footer [riser $drains]
    set x [expr {[dict get $footer right] + $gap}]

    # enable and the inverted code bits
    foreach {input output} {en enb code0 codeb0 code1 codeb1 code2 codeb2 code3 codeb3 code4 codeb4} {
        lassign [inverter $x $dac] pads out right
        input [lindex $pads 0] $input
        output $out [expr {$right + 0.45}] $output
        set x [expr {$right + $gap}]
    }

    # predecoders: a NOR2 of bits 0 and 1, a NOR3 of bits 2 to 4
    for {set low 0} {$low < 4} {incr low} {
        lassign [nor2 $x $dac] pads out right
        foreach bit {0 1} pad $pads {
            input $pad [expr {($low >> $bit) & 1 ? "codeb$bit" : "code$bit"}]
        }
        output $out [expr {$right + 0.45}] low$low
        set x [expr {$right + $gap}]
    }
    for {set high 0} {$high < 8} {incr high} {
        lassign [nor3 $x $dac] pads out right
        foreach bit {0 1 2} pad $pads {
            set index [expr {$bit + 2}]
            input $pad [expr {($high >> $bit) & 1 ? "codeb$index" : "code$index"}]
        }
        output $out [expr {$right + 0.45}] high$high
        set x [expr {$right + $gap}]
    }

    # a NAND2 a code, its output taken up from the pmos middle column
    set first [expr {$pitch * ceil(($x + 1.0) / $pitch)}]
    set outputs {}
    for {set code 0} {$code < 32} {incr code} {
        set slice [expr {$first + $code * $pitch}]
        lassign [nand2 [expr {$slice + 0.3}] $dac] pads out right
        input [lindex $pads 0] low[expr {$code % 4}]
        input [lindex $pads 1] high[expr {$code / 4}]
        lappend outputs $out
    }
    set x [expr {$first + 32 * $pitch + 0.3}]
    dict set result first $first
    dict set result outputs $outputs

    # pull-down from v_read to vss, its drain up past the pad
    set pulldown [fingers nmos $x $nmos_y $pulldown_w 1 $pulldown_l n]
    lassign [dict get $pulldown columns] drain source
    logic::to_vss $source
    input [lindex [dict get $pulldown gates] 0] enb
    dict set result pulldown [riser [list $drain]]
    set x [expr {[dict get $pulldown right] + $gap}]

    # header from vdd_read to the top of the string, pads under the strip
    set header [fingers pmos $x $pmos_y $header_w $header_fingers $header_l s]
    set drains {}
    set index 0
    foreach column [dict get $header columns] {
        if {$index % 2 == 0} {
            logic::to_vdd $column
        } else {
            lappend drains $column
        }
        incr index
    }
    foreach pad [dict get $header gates] {
        input $pad enb
    }
    set bar_y [expr {$pmos_y + $pmos_w / 2.0}]
    foreach column $drains {
        lassign [draw::center $column] column_x
        draw::via1 $column_x $bar_y
    }
    lassign [draw::center [lindex $drains 0]] bar_x0
    lassign [draw::center [lindex $drains end]] bar_x1
    draw::rect m2 [expr {$bar_x0 - 0.15}] [expr {$bar_y - 0.15}] [expr {$bar_x1 + 0.15}] [expr {$bar_y + 0.15}]
    dict set result header [list $bar_x1 $bar_y]
    set right [expr {[dict get $header right] + 0.3}]
    dict set result right $right

    logic::rails 0 $right
    foreach name $tracks {
        set y [track_y $name]
        draw::rect m3 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    return $result
}

# drain columns of an nmos strip up past the pad row on metal1 to a metal2 bar; returns
# the bar's right end
proc vread_dac::riser {columns} {
    set y [expr {[logic::get pmos_bottom] + 0.05}]
    foreach column $columns {
        lassign $column x0 y0 x1 y1
        draw::rect m1 $x0 $y1 $x1 [expr {$y + 0.15}]
        lassign [draw::center $column] x
        draw::via1 $x $y
    }
    lassign [draw::center [lindex $columns 0]] x0
    lassign [draw::center [lindex $columns end]] x1
    draw::rect m2 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    return [list $x1 $y]
}

# a kit rppd lying along x from a contact at x0 to one at x1, both at y; bar 0 heads as
# in read_replica::reference
proc vread_dac::resistor {x0 x1 y w} {
    set body_x0 [expr {$x0 + 0.28}]
    set body_x1 [expr {$x1 - 0.28}]
    set y0 [expr {$y - $w / 2.0}]
    set y1 [expr {$y + $w / 2.0}]
    draw::rect pres $body_x0 $y0 $body_x1 $y1
    draw::rect poly [expr {$x0 - 0.15}] $y0 $body_x0 $y1
    draw::rect poly $body_x1 $y0 [expr {$x1 + 0.15}] $y1
    foreach x [list $x0 $x1] {
        draw::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        draw::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# the same standing along y from a contact at y0 to one at y1
proc vread_dac::upright {x y0 y1 w} {
    set body_y0 [expr {$y0 + 0.28}]
    set body_y1 [expr {$y1 - 0.28}]
    set x0 [expr {$x - $w / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    draw::rect pres $x0 $body_y0 $x1 $body_y1
    draw::rect poly $x0 [expr {$y0 - 0.15}] $x1 $body_y0
    draw::rect poly $x0 $body_y1 $x1 [expr {$y1 + 0.15}]
    foreach y [list $y0 $y1] {
        draw::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        draw::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# an lv pmos selector with its gate centred at x, channel from y up; returns the source
# and drain columns
proc vread_dac::selector {x y w l} {
    set gate_x0 [expr {$x - $l / 2.0}]
    set gate_x1 [expr {$x + $l / 2.0}]
    set source_x0 [expr {$gate_x0 - 0.17 - 0.16}]
    set drain_x1 [expr {$gate_x1 + 0.17 + 0.16}]
    set top [expr {$y + $w}]
    draw::rect pdiff [expr {$source_x0 - 0.07}] $y [expr {$drain_x1 + 0.07}] $top
    draw::rect pfet $gate_x0 $y $gate_x1 $top
    draw::rect poly $gate_x0 [expr {$y - 0.6}] $gate_x1 $y
    draw::rect poly $gate_x0 $top $gate_x1 [expr {$top + 0.18}]
    draw::rect pc [expr {$x - 0.08}] [expr {$y - 0.53}] [expr {$x + 0.08}] [expr {$y - 0.37}]
    draw::via1 $x [expr {$y - 0.45}]
    set columns {}
    foreach column_x0 [list $source_x0 [expr {$gate_x1 + 0.17}]] {
        set column_x1 [expr {$column_x0 + 0.16}]
        draw::rect pdc $column_x0 [expr {$y + 0.07}] $column_x1 [expr {$top - 0.07}]
        set box [list $column_x0 [expr {$y + 0.02}] $column_x1 [expr {$top - 0.02}]]
        draw::rect m1 {*}$box
        lappend columns $box
    }
    return $columns
}

proc vread_dac::draw {dac sizing} {
    variable pitch
    dict with dac {}
    set logic_sizing [dict create logic_n_w $gate_n_w logic_p_w [expr {1.5 * $gate_p_w}] det_w 0]
    logic::setup $logic_sizing
    logic::at 0
    set band [band $dac]
    set height [logic::get height]
    set first [dict get $band first]
    set right [dict get $band right]
    set last [expr {$first + 32 * $pitch}]

    # selectors in one NWell above the band, gates from the NAND2 outputs
    set select_y 10.5
    set select_top [expr {$select_y + $selector_w}]
    set bus_y [expr {$select_top + 0.6}]
    set tap_y [expr {$bus_y + 0.9}]
    set string_y [expr {$tap_y + 2.0}]
    set sources {}
    foreach out [dict get $band outputs] code [lsearch -all [dict get $band outputs] *] {
        lassign [draw::center $out] x
        lassign $out x0 y0 x1 y1
        draw::via1 $x [expr {$y1 - 0.2}]
        draw::rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.35}] [expr {$x + 0.15}] [expr {$select_y - 0.45}]
        lassign [selector $x $select_y $selector_w $selector_l] source drain
        lassign $drain dx0 dy0 dx1 dy1
        draw::rect m1 $dx0 $dy1 $dx1 [expr {$bus_y + 0.2}]
        lappend sources [lindex [draw::center $source] 0]
    }
    draw::rect nwell [expr {$first + 0.1}] [expr {$select_y - 0.9}] [expr {$last + 0.1}] [expr {$tap_y + 0.75}]
    draw::rect nsd [expr {$first + 0.6}] [expr {$tap_y - 0.15}] [expr {$last - 0.4}] [expr {$tap_y + 0.15}]
    draw::rect nsc [expr {$first + 0.67}] [expr {$tap_y - 0.08}] [expr {$last - 0.47}] [expr {$tap_y + 0.08}]
    draw::rect m1 [expr {$first + 0.15}] [expr {$tap_y - 0.13}] [expr {$last - 0.42}] [expr {$tap_y + 0.13}]
    draw::rect m1 [expr {$first + 0.15}] [expr {$height - 0.25}] [expr {$first + 0.45}] [expr {$tap_y + 0.13}]

    # v_read along the drains, out to the pull-down's riser
    lassign [dict get $band pulldown] pull_x pull_y
    set bus_x0 [expr {[lindex $sources 0] + 0.6}]
    draw::rect m1 $bus_x0 [expr {$bus_y - 0.2}] [expr {$pull_x + 0.15}] [expr {$bus_y + 0.2}]
    draw::via1 $pull_x $bus_y
    draw::rect m2 [expr {$pull_x - 0.15}] $pull_y [expr {$pull_x + 0.15}] $bus_y

    # the string: a unit between each pair of taps, each tap down to its source
    set offset [expr {$pitch / 2.0 - $unit_l / 2.0 - 0.28}]
    for {set code 1} {$code < 32} {incr code} {
        set left [expr {[lindex $sources $code-1] + $offset}]
        resistor $left [expr {[lindex $sources $code] - $offset}] $string_y $unit_w
    }
    foreach x $sources code [lsearch -all $sources *] {
        set x0 [expr {$code == 0 ? $x : $x - $offset}]
        set x1 [expr {$code == 31 ? $x : $x + $offset}]
        draw::rect m1 [expr {$x0 - 0.15}] [expr {$string_y - 0.15}] [expr {$x1 + 0.15}] [expr {$string_y + 0.15}]
        draw::via1 $x $string_y
        draw::via1 $x [expr {$select_top - 0.4}]
        draw::rect m2 [expr {$x - 0.15}] [expr {$select_top - 0.55}] [expr {$x + 0.15}] $string_y
    }

    # top bar to the header's drains
    set top_x0 [expr {[lindex $sources 31] + $offset}]
    draw::rect m1 [lindex $sources 31] [expr {$string_y - 0.15}] $top_x0 [expr {$string_y + 0.15}]
    set top_x1 $top_x0
    for {set segment 0} {$segment < $top_segments} {incr segment} {
        set x0 $top_x1
        set top_x1 [expr {$x0 + $top_l + 0.56}]
        resistor $x0 $top_x1 $string_y $unit_w
        set top_x1 [expr {$top_x1 + 0.8}]
        if {$segment < $top_segments - 1} {
            draw::rect m1 [expr {$top_x1 - 0.95}] [expr {$string_y - 0.15}] [expr {$top_x1 + 0.15}] [expr {$string_y + 0.15}]
        }
    }
    set top_x1 [expr {$top_x1 - 0.8}]
    lassign [dict get $band header] head_x head_y
    draw::rect m1 [expr {$top_x1 - 0.15}] [expr {$string_y - 0.15}] [expr {max($top_x1, $head_x) + 0.15}] [expr {$string_y + 0.15}]
    draw::via1 $head_x $string_y
    draw::rect m2 [expr {$head_x - 0.15}] $head_y [expr {$head_x + 0.15}] $string_y

    # bottom bar in upright segments left of the selectors, from tap0 to the footer
    set low_y [expr {$select_y - 1.0}]
    set high_y [expr {$low_y + $bottom_l + 0.56}]
    set tap0 [lindex $sources 0]
    set strip_x [expr {$first - 1.5}]
    draw::rect m1 [expr {$strip_x + 0.75}] [expr {$string_y - 0.15}] $tap0 [expr {$string_y + 0.15}]
    draw::rect m1 [expr {$strip_x + 0.75}] [expr {$string_y - 0.15}] [expr {$strip_x + 1.05}] [expr {$high_y + 0.15}]
    draw::rect m1 $strip_x [expr {$high_y - 0.15}] [expr {$strip_x + 1.05}] [expr {$high_y + 0.15}]
    for {set segment 0} {$segment < $bottom_segments} {incr segment} {
        set x [expr {$strip_x - 2.0 * $segment}]
        upright $x $low_y $high_y $unit_w
        if {$segment < $bottom_segments - 1} {
            set joint [expr {$segment % 2 == 0 ? $low_y : $high_y}]
            draw::rect m1 [expr {$x - 2.15}] [expr {$joint - 0.15}] [expr {$x + 0.15}] [expr {$joint + 0.15}]
        }
    }
    set end_y [expr {$bottom_segments % 2 == 1 ? $low_y : $high_y}]
    set end_x [expr {$strip_x - 2.0 * ($bottom_segments - 1)}]
    lassign [dict get $band footer] foot_x foot_y
    set route_y [expr {$high_y + 1.2}]
    draw::rect m2 [expr {$foot_x - 0.15}] $foot_y [expr {$foot_x + 0.15}] [expr {$route_y + 0.15}]
    draw::rect m2 [expr {$foot_x - 0.15}] [expr {$route_y - 0.15}] [expr {$end_x + 0.15}] [expr {$route_y + 0.15}]
    draw::via1 $end_x $route_y
    draw::rect m1 [expr {$end_x - 0.15}] [expr {min($end_y, $route_y) - 0.15}] [expr {$end_x + 0.15}] [expr {max($end_y, $route_y) + 0.15}]

    # output capacitor right of the band: metal5 on vss from the rail, metal6 on v_read
    set cap_x0 [expr {$right + 4.6}]
    set cap_y1 5.9
    set cap_y0 [expr {$cap_y1 - $cout_l}]
    set cap_x1 [expr {$cap_x0 + $cout_w}]
    draw::rect m5 [expr {$cap_x0 - 2.6}] [expr {$cap_y0 - 0.6}] [expr {$cap_x1 + 0.6}] [expr {$cap_y1 + 0.6}]
    draw::rect mimcap $cap_x0 $cap_y0 $cap_x1 $cap_y1
    draw::rect mimcc [expr {$cap_x0 + 0.6}] [expr {$cap_y0 + 0.6}] [expr {$cap_x1 - 0.6}] [expr {$cap_y1 - 0.6}]
    draw::rect m6 $cap_x0 $cap_y0 $cap_x1 $cap_y1
    set stack_x [expr {$cap_x0 - 1.3}]
    draw::rect m1 $right -0.25 [expr {$stack_x + 0.15}] 0.25
    stack $stack_x 0 4
    set v_x [expr {($cap_x0 + $cap_x1) / 2.0}]
    draw::rect m1 $pull_x [expr {$bus_y - 0.2}] [expr {$v_x + 0.15}] [expr {$bus_y + 0.2}]
    stack $v_x $bus_y 5
    draw::rect m6 [expr {$v_x - 1.0}] [expr {$cap_y1 - 1.0}] [expr {$v_x + 1.0}] [expr {$bus_y + 1.0}]

    # pins
    draw::pin vdd_read m1 [list 0 [expr {$height - 0.25}] 0.5 [expr {$height + 0.25}]] inout power
    draw::pin vss m1 [list 0 -0.25 0.5 0.25] inout ground
    foreach name {en code0 code1 code2 code3 code4} {
        set y [track_y $name]
        draw::pin $name m3 [list 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]] input
    }
    draw::pin v_read m1 [list $bus_x0 [expr {$bus_y - 0.2}] [expr {$bus_x0 + 0.5}] [expr {$bus_y + 0.2}]] output
    return [list [expr {$cap_x1 + 0.6}] [expr {$route_y + 0.5}]]
}

# vias from metal1 up to metal1 + levels, one above the other
proc vread_dac::stack {x y levels} {
    set names {via1 via2 via3 via4 via5}
    for {set level 1} {$level <= $levels} {incr level} {
        set lower m$level
        set upper m[expr {$level + 1}]
        if {$level == 5} {
            draw::rect $lower [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            draw::rect $upper [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            draw::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            # pads of 0.4 um keep the metal area of a lone landing (M2.d to M4.d)
            draw::rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            draw::rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            draw::rect [lindex $names $level-1] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}
