source [file join [file dirname [info script]] switch_array.tcl]

proc valdrin::cross_pair_defaults {} {
    return {kit ihp-sg13g2 device sg13_lv_nmos w 2.0 l 0.13 fingers 8 rows 1 dummies 1 bus 1.0
        latch 0 ratio 2.0 series 2.0 ring_width 0.3 ring_pitch 0.34}
}

proc valdrin::cross_pair_check {parameters} {
    set parameters [with_defaults cross_pair $parameters]
    dict with parameters {}

    kit_path $kit
    if {$device ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "cross_pair draws sg13_lv_nmos or sg13_lv_pmos, not '$device'"
    }
    foreach name {w l bus ratio series} {
        need_number $name [set $name]
    }
    need_integer fingers $fingers 4
    # each device is an even number of two-finger units, so that the
    # pattern can put both centroids at the same point
    if {$fingers % 4 != 0} {
        error "fingers = $fingers cannot be common-centroid: it must be a multiple of 4"
    }
    need_integer rows $rows 1
    if {$rows > 2} {
        error "rows = $rows is more than 2"
    }
    need_integer dummies $dummies 0
    if {$latch ni {0 1}} {
        error "latch must be 0 or 1, not '$latch'"
    }
    foreach {name low high} {ratio 0.5 5 series 1 8} {
        set value [set $name]
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "$name = $value is outside $low to $high"
        }
    }
    if {$latch && $device ne "sg13_lv_nmos"} {
        error "a latch takes device sg13_lv_nmos, and its pmos pair follows from ratio"
    }
    guard_ring_check_band ring_width $ring_width ring_pitch $ring_pitch

    # the pairs and the disable devices must be arrays that the switch array draws
    set pairs [list $device $w]
    if {$latch} {
        lappend pairs sg13_lv_pmos [cross_pair_pmos_width $w $ratio]
    }
    foreach {kind width} $pairs {
        switch_array_check [dict create kit $kit device $kind w $width l $l fingers $fingers bus $bus]
        set reach [expr {[lindex [cross_pair_levels [to_nm $bus]] end] - 300 + [to_nm $width]}]
        if {$reach > 20000} {
            error "w = $width um puts the far end of a finger [expr {$reach / 1000.0}] um from its tap, past the 20 um latch-up limit"
        }
    }
    if {$latch} {
        foreach side {n p} {
            switch_array_check [cross_pair_disable $parameters $side]
        }
    }
    return $parameters
}

proc valdrin::cross_pair_pmos_width {w ratio} {
    return [expr {5 * round($w * $ratio * 200.0) / 1000.0}]
}

# switch array of the disable device on the n or p side of a latch
proc valdrin::cross_pair_disable {parameters side} {
    dict with parameters {}
    set width [expr {$side eq "n" ? $w : [cross_pair_pmos_width $w $ratio]}]
    set count [expr {max(1, round($series * $fingers))}]
    return [dict create kit $kit device [expr {$side eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] \
        w $width l $l fingers $count rows 1 dummies 0 bus $bus taps rows]
}

# device of every two-finger unit of a row, left to right: ABBA repeated in
# one row, and in two rows the second row is the first with A and B swapped
proc valdrin::cross_pair_pattern {fingers rows row} {
    set units [expr {$fingers / $rows}]
    set pattern {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set device [lindex {a b b a} [expr {$unit % 4}]]
        if {$row == 1} {
            set device [expr {$device eq "a" ? "b" : "a"}]
        }
        lappend pattern $device
    }
    return $pattern
}

# heights in a row's frame, up from its tap: source bus, the two gate buses,
# the via landing of the gate bridges, the bridges and the diffusion
proc valdrin::cross_pair_levels {bus} {
    set source 450
    set inner [expr {$source + $bus + 300}]
    set outer [expr {$inner + $bus + 300}]
    set landing [expr {$outer + $bus + 250}]
    set bridge [expr {$landing + 350}]
    set diffusion [expr {$bridge + 480}]
    return [list $source $inner $outer $landing $bridge $diffusion]
}

# paints the pair's rows, buses, straps and tap rows in the current frame,
# and returns where they are; no ring
proc valdrin::cross_pair_paint {parameters kind width} {
    dict with parameters {}
    set device $kind
    lassign [switch_array_layers $device] - - tap_layer tap_contact
    set w [to_nm $width]
    set l [to_nm $l]
    set bus [to_nm $bus]
    lassign [cross_pair_levels $bus] source gate_inner gate_outer landing bridge yd
    set pitch [expr {$l + 2 * 110 + 160}]
    set gates [expr {2 * $fingers / $rows + 2 * $dummies}]

    # drain buses above the poly ends; a second row is mirrored above them
    # with buses of its own, because the straps of the two rows to their far
    # buses would meet where the patterns put a and b in the same column
    set near [list [expr {$yd + $w + 300}] [expr {$yd + $w + 300 + $bus}]]
    set far [list [expr {[lindex $near 1] + 300}] [expr {[lindex $near 1] + 300 + $bus}]]
    set mirror [expr {2 * [lindex $far 1] + 300}]

    # metal4 straps outside the diffusion: each gate bus to the other
    # device's drain bus, and with two rows the source buses
    set dx2 [expr {$gates * $pitch + 230}]
    set straps [list [list db -1070 -470] [list da [expr {$dx2 + 400}] [expr {$dx2 + 1000}]]]
    if {$rows == 2} {
        lappend straps [list s -1970 -1370] [list s [expr {$dx2 + 1300}] [expr {$dx2 + 1900}]]
    }
    set bus_x1 [tcl::mathfunc::min {*}[lmap strap $straps {lindex $strap 1}]]
    set bus_x2 [tcl::mathfunc::max {*}[lmap strap $straps {lindex $strap 2}]]
    set tap_x1 [expr {$bus_x1 - 300}]
    set bulk_x1 [expr {$bus_x2 + 300}]
    set bulk_x2 [expr {$bulk_x1 + 400}]

    set buses {}
    set taps {}
    for {set row 0} {$row < $rows} {incr row} {
        set frame [list 0 1]
        if {$row == 1} {
            set frame [list $mirror -1]
        }
        lassign $frame origin sense
        set to_cell [list apply {{origin sense span} {
            lassign $span y1 y2
            expr {$sense > 0 ? [list [expr {$origin + $y1}] [expr {$origin + $y2}]] :
                [list [expr {$origin - $y2}] [expr {$origin - $y1}]]}
        }} $origin $sense]

        finger_row $frame $device $w $l $gates $dummies $yd $bridge [expr {$yd + $w + 180}]

        # tap row
        row_rect $frame $tap_layer $tap_x1 0 $bulk_x2 300
        row_rect $frame $tap_contact [expr {$tap_x1 + 70}] 70 [expr {$bulk_x2 - 70}] 230
        row_rect $frame m1 [expr {$tap_x1 + 20}] 20 $bulk_x2 280
        lappend taps [{*}$to_cell {0 300}]

        # buses of the row: source on metal2 and metal3, the rest on metal3;
        # the second row swaps the places of a's and b's buses, so that each
        # device has the longer straps in one row
        set inner [list $gate_inner [expr {$gate_inner + $bus}]]
        set outer [list $gate_outer [expr {$gate_outer + $bus}]]
        set spans [dict create s [list $source [expr {$source + $bus}]] \
            ga [expr {$row == 0 ? $inner : $outer}] gb [expr {$row == 0 ? $outer : $inner}] \
            da [expr {$row == 0 ? $near : $far}] db [expr {$row == 0 ? $far : $near}]]
        dict for {net span} $spans {
            lassign $span y1 y2
            row_rect $frame m3 $bus_x1 $y1 $bus_x2 $y2
            if {$net eq "s"} {
                row_rect $frame m2 $bus_x1 $y1 $bus_x2 $y2
                row_rect $frame via2 [expr {$bus_x1 + 45}] [expr {$y1 + 5}] [expr {$bus_x2 - 45}] [expr {$y2 - 5}]
            }
            lappend buses [list $net {*}[{*}$to_cell $span]]
        }

        # source columns strapped down to the source bus
        set first [expr {$dummies + 1}]
        set last [expr {$gates - $dummies - 1}]
        for {set column 0} {$column <= $gates} {incr column} {
            if {$column >= $first && $column <= $last && ($column - $first) % 2 == 0} {
                continue
            }
            set cx [expr {$column * $pitch}]
            row_rect $frame m2 [expr {$cx - 25}] $source [expr {$cx + 185}] [expr {$yd + $w - 20}]
        }

        # each unit: a poly bridge under its drain column joins its two
        # gates, and goes down through a via landing to its gate bus; the
        # drain column is strapped up to its drain bus
        set unit 0
        foreach device_name [cross_pair_pattern $fingers $rows $row] {
            set cx [expr {($dummies + 2 * $unit + 1) * $pitch}]
            set x1 [expr {$cx - 110 - $l}]
            set x2 [expr {$cx + 270 + $l}]
            row_rect $frame poly $x1 $bridge $x2 [expr {$bridge + 300}]
            row_rect $frame pc [expr {$x1 + 70}] [expr {$bridge + 70}] [expr {$x2 - 70}] [expr {$bridge + 230}]
            row_rect $frame m1 [expr {$x1 + 20}] [expr {$bridge + 20}] [expr {$x2 - 20}] [expr {$bridge + 280}]
            row_rect $frame m1 [expr {$cx - 25}] [expr {$landing - 50}] [expr {$cx + 185}] [expr {$bridge + 280}]
            row_rect $frame via1 [expr {$cx - 20}] $landing [expr {$cx + 180}] [expr {$landing + 200}]
            lassign [dict get $spans g$device_name] y1 y2
            row_rect $frame m2 [expr {$cx - 25}] $y1 [expr {$cx + 185}] [expr {$landing + 250}]
            row_rect $frame via2 [expr {$cx - 20}] [expr {$y1 + 50}] [expr {$cx + 180}] [expr {$y2 - 50}]
            lassign [dict get $spans d$device_name] y1 y2
            row_rect $frame m2 [expr {$cx - 25}] [expr {$yd + 20}] [expr {$cx + 185}] $y2
            row_rect $frame via2 [expr {$cx - 20}] [expr {$y1 + 50}] [expr {$cx + 180}] [expr {$y2 - 50}]
            incr unit
        }
    }

    # straps, each with via3 on the buses of its nets
    set strap_spans {}
    foreach strap $straps {
        lassign $strap net x1 x2
        set nets [expr {$net eq "s" ? "s" : $net eq "da" ? {da gb} : {db ga}}]
        set ys {}
        foreach item $buses {
            lassign $item bus_net y1 y2
            if {$bus_net in $nets} {
                rect via3 [expr {$x1 + 45}] [expr {$y1 + 5}] [expr {$x2 - 45}] [expr {$y2 - 5}]
                lappend ys $y1 $y2
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect m4 $x1 $y1 $x2 $y2
        lappend strap_spans [list $net $x1 $y1 $x2 $y2]
    }

    # bulk spine across the tap rows
    set tap_ys [concat {*}$taps]
    set bulk [list $bulk_x1 [expr {[tcl::mathfunc::min {*}$tap_ys] + 20}] \
        $bulk_x2 [expr {[tcl::mathfunc::max {*}$tap_ys] - 20}]]
    rect m1 {*}$bulk

    set ys [concat $tap_ys {*}[lmap item $buses {lrange $item 1 2}]]
    set outline [list $tap_x1 [tcl::mathfunc::min {*}$ys] $bulk_x2 [tcl::mathfunc::max {*}$ys]]
    if {$device eq "sg13_lv_pmos"} {
        lassign $outline x1 y1 x2 y2
        rect nwell [expr {$x1 - 310}] [expr {$y1 - 310}] [expr {$x2 + 310}] [expr {$y2 + 310}]
    }
    return [dict create buses $buses straps $strap_spans bulk $bulk bus_x [list $bus_x1 $bus_x2] \
        outline $outline]
}

proc valdrin::cross_pair_draw {parameters} {
    set parameters [cross_pair_check $parameters]
    if {[dict get $parameters latch]} {
        cross_pair_latch $parameters
        return
    }
    dict with parameters {}
    set geometry [cross_pair_paint $parameters $device $w]
    lassign [dict get $geometry outline] x1 y1 x2 y2
    set ring_width [to_nm $ring_width]
    set tap [expr {$device eq "sg13_lv_pmos" ? "n" : "p"}]
    set box [list [expr {$x1 - 300}] [expr {$y1 - 300}] [expr {$x2 + 300}] [expr {$y2 + 300}]]
    guard_ring_paint {*}$box $tap $ring_width [to_nm $ring_pitch]
    lassign [dict get $geometry bulk] bx1 - bx2
    rect m1 $bx1 [lindex $box 1] $bx2 [lindex $box 3]

    foreach item [dict get $geometry straps] {
        lassign $item net sx1 sy1 sx2 sy2
        if {$net eq "da"} {
            pin da m4 $sx1 $sy1 $sx2 $sy2 1
        } elseif {$net eq "db"} {
            pin db m4 $sx1 $sy1 $sx2 $sy2 2
        }
    }
    foreach item [dict get $geometry buses] {
        lassign $item net sy1 sy2
        if {$net eq "s"} {
            lassign [bus_middle {*}[dict get $geometry bus_x]] px1 px2
            pin s m3 $px1 $sy1 $px2 $sy2 3
            break
        }
    }
    lassign $box bx1 by1 bx2 by2
    pin b m1 $bx2 $by1 [expr {$bx2 + $ring_width}] $by2 4 [expr {$tap eq "p" ? "ground" : "power"}]
}

# a box of a block placed at x, y with the given sense, in cell coordinates
proc valdrin::cross_pair_box {x y sense box} {
    in_frame $x $y $sense {placed {*}$box}
}

# two cross-coupled inverters: the nmos pair over a series nmos to vss in
# a p ring, the pmos pair under a series pmos to vdd in an n ring above it;
# the series devices sit at the left, and a metal3 jog joins each to its
# pair's source bus
proc valdrin::cross_pair_latch {parameters} {
    dict with parameters {}
    set ring_width [to_nm $ring_width]
    set ring_pitch [to_nm $ring_pitch]
    set widths [list n $w p [cross_pair_pmos_width $w $ratio]]
    set devices {n sg13_lv_nmos p sg13_lv_pmos}

    # sizes before anything is painted
    foreach side {n p} {
        set stack($side) [cross_pair_disable $parameters $side]
        set stack_geometry($side) [measure {switch_array_paint $stack($side)}]
        set pair_geometry($side) [measure {cross_pair_paint $parameters [dict get $devices $side] [dict get $widths $side]}]
    }
    lassign [dict get $stack_geometry(n) outline] - - stack_x2
    set jog_x1 [expr {$stack_x2 + 300}]
    set jog_x2 [expr {$jog_x1 + 600}]
    set pair_x [expr {$jog_x2 + 300 - [lindex [dict get $pair_geometry(n) outline] 0]}]

    set n_top [expr {max([lindex [dict get $stack_geometry(n) outline] 3], [lindex [dict get $pair_geometry(n) outline] 3])}]
    set n_bottom [expr {min([lindex [dict get $stack_geometry(n) outline] 1], [lindex [dict get $pair_geometry(n) outline] 1])}]
    set p_depth [expr {max([lindex [dict get $stack_geometry(p) outline] 3], [lindex [dict get $pair_geometry(p) outline] 3])}]
    set p_rise [expr {min([lindex [dict get $stack_geometry(p) outline] 1], [lindex [dict get $pair_geometry(p) outline] 1])}]
    set y_p [expr {$n_top + 300 + 2 * $ring_width + 1000 + 300 + $p_depth}]
    set left [expr {[lindex [dict get $stack_geometry(n) outline] 0] - 300}]
    set right [expr {$pair_x + [lindex [dict get $pair_geometry(n) outline] 2] + 300}]
    set box(n) [list $left [expr {$n_bottom - 300}] $right [expr {$n_top + 300}]]
    set box(p) [list $left [expr {$y_p - $p_depth - 300}] $right [expr {$y_p - $p_rise + 300}]]
    set origin(n) 0
    set origin(p) $y_p
    set sense(n) 1
    set sense(p) -1

    foreach side {n p} tap {p n} rail {vss vdd} gate {disable_n disable} {
        set y $origin($side)
        set s $sense($side)
        in_frame 0 $y $s {switch_array_paint $stack($side)}
        in_frame 0 $y $s {switch_array_tie $stack_geometry($side)}
        in_frame $pair_x $y $s {cross_pair_paint $parameters [dict get $devices $side] [dict get $widths $side]}
        set placed_stack [switch_array_placed $stack_geometry($side) 0 $y $s]

        # ring, and the bulk spines of both blocks out to it
        guard_ring_paint {*}$box($side) $tap $ring_width $ring_pitch
        lassign $box($side) - box_y1 - box_y2
        lassign [dict get $placed_stack bulk_x] x1 x2
        rect m1 $x1 $box_y1 $x2 $box_y2
        lassign [cross_pair_box $pair_x $y $s [dict get $pair_geometry($side) bulk]] x1 - x2
        rect m1 $x1 $box_y1 $x2 $box_y2

        # the series device's drain to the pair's sources
        set ys {}
        lassign [dict get $placed_stack bus_x] - stack_bus_x2
        foreach span [switch_array_buses $placed_stack d] {
            lassign $span y1 y2
            rect m3 $stack_bus_x2 $y1 $jog_x2 $y2
            lappend ys $y1 $y2
        }
        foreach item [dict get $pair_geometry($side) buses] {
            lassign $item net y1 y2
            if {$net eq "s"} {
                lassign [dict get $pair_geometry($side) bus_x] x1
                lassign [cross_pair_box $pair_x $y $s [list $x1 $y1 $x1 $y2]] x1 y1 - y2
                rect m3 $jog_x1 $y1 $x1 $y2
                lappend ys $y1 $y2
            }
        }
        set jog [list $jog_x1 [tcl::mathfunc::min {*}$ys] $jog_x2 [tcl::mathfunc::max {*}$ys]]
        rect m3 {*}$jog
        net_label s$side m3 {*}$jog

        set spine($gate) [cross_pair_box 0 $y $s [dict get $stack_geometry($side) spine]]
        lassign [bus_middle {*}[dict get $placed_stack bus_x]] x1 x2
        lassign [lindex [switch_array_buses $placed_stack s] 0] y1 y2
        set supply($rail) [list $x1 $y1 $x2 $y2]
    }

    # the latch nodes: the straps of both pairs joined on metal4
    foreach item [dict get $pair_geometry(n) straps] other [dict get $pair_geometry(p) straps] {
        set net [lindex $item 0]
        if {$net eq "s"} {
            continue
        }
        lassign [cross_pair_box $pair_x $origin(n) 1 [lrange $item 1 end]] x1 y1 x2 -
        lassign [cross_pair_box $pair_x $origin(p) -1 [lrange $other 1 end]] - - - y2
        rect m4 $x1 $y1 $x2 $y2
        set strap($net) [list $x1 $y1 $x2 $y2]
    }

    pin da m4 {*}$strap(da) 1
    pin db m4 {*}$strap(db) 2
    pin disable m2 {*}$spine(disable) 3
    pin disable_n m2 {*}$spine(disable_n) 4
    pin vdd m3 {*}$supply(vdd) 5 power
    pin vss m3 {*}$supply(vss) 6 ground
}
