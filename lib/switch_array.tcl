source [file join [file dirname [info script]] drawing.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

proc valdrin::switch_array_defaults {} {
    return {kit ihp-sg13g2 device sg13_lv_nmos w 2.0 l 0.13 fingers 16 rows 1 dummies 1 bus 2.0
        taps rows ring_width 0.3 ring_pitch 0.34 cascode 0}
}

# below 0.8 um a finger has too few contacts to be worth strapping
proc valdrin::switch_array_check {parameters} {
    set parameters [with_defaults switch_array $parameters]
    dict with parameters {}

    kit_path $kit
    if {$device ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "switch_array draws sg13_lv_nmos or sg13_lv_pmos, not '$device'"
    }
    lassign [kit_minimum $kit $device] wmin lmin

    foreach name {w l bus} {
        need_number $name [set $name]
    }
    if {$w < $wmin - 1e-9} {
        error "w = $w um is below the kit's minimum width of $wmin um"
    }
    if {$w < 0.8 - 1e-9} {
        error "w = $w um is below the minimum finger width of 0.8 um"
    }
    if {$l < $lmin - 1e-9} {
        error "l = $l um is below the kit's minimum length of $lmin um"
    }
    if {$bus < 1.0 - 1e-9} {
        error "bus = $bus um is below the minimum bus width of 1.0 um"
    }
    if {$bus > 30.0 + 1e-9} {
        error "bus = $bus um is wider than 30 um, past which metal needs slots"
    }
    foreach name {w l bus} {
        on_grid $name [set $name]
    }
    need_integer fingers $fingers 1
    need_integer rows $rows 1
    need_integer dummies $dummies 0
    if {$taps ni {rows ring}} {
        error "taps must be rows or ring, not '$taps'"
    }
    guard_ring_check_band ring_width $ring_width ring_pitch $ring_pitch
    if {$cascode ni {0 1}} {
        error "cascode must be 0 or 1, not '$cascode'"
    }
    if {$cascode && $device ne "sg13_lv_nmos"} {
        error "cascode is drawn for sg13_lv_nmos only, not $device"
    }
    # mirrored rows put two cascode gate bars side by side in a shared drain bus
    if {$cascode && $bus < 1.1 - 1e-9} {
        error "bus = $bus um is below the 1.1 um that two rows' cascode gate bars need"
    }

    # the far edge of a finger must stay within 20 um of its tap (LU.b)
    set reach [expr {[switch_array_diffusion [to_nm $bus] $cascode] - 300 + [to_nm $w]}]
    if {$reach > 20000} {
        error "w = $w um puts the far end of a finger [expr {$reach / 1000.0}] um from its tap, past the 20 um latch-up limit"
    }
    return $parameters
}

# distance from a row's tap to its diffusion, set by the source bus above the tap
proc valdrin::switch_array_offset {bus} {
    set yd [expr {($bus + 740) / 2}]
    return [expr {max(850, $yd - $yd % 5)}]
}

# the switch's gate bar on the tap side of a stack, clear of the dummies'
# tap ties; the cascode's gate ends must clear it by a poly space
namespace eval valdrin {
    variable switch_bar 840
}

# distance from a row's tap to its diffusion
proc valdrin::switch_array_diffusion {bus cascode} {
    variable switch_bar
    set yd [switch_array_offset $bus]
    if {$cascode} {
        set yd [expr {max($yd, $switch_bar + 660)}]
    }
    return $yd
}

# net of each diffusion column: the first active column is the source, and
# a stack runs s m d m s with the switch between s and m
proc valdrin::switch_array_column_net {column dummies fingers {cascode 0}} {
    set columns [expr {$cascode ? 2 * $fingers : $fingers}]
    set k [expr {$column - $dummies}]
    if {$k < 0} {set k 0}
    if {$k > $columns} {set k $columns}
    if {$cascode} {
        return [lindex {s m d m} [expr {$k % 4}]]
    }
    return [expr {$k % 2 == 0 ? "s" : "d"}]
}

# the switch's gates in a stack: those next to a source column
proc valdrin::switch_array_gate_net {gate dummies} {
    return [expr {($gate - $dummies) % 4 in {0 3} ? "g" : "gc"}]
}

# rectangle in a row's own frame, whose y runs from its tap away from it
proc valdrin::row_rect {frame layer x1 y1 x2 y2} {
    lassign $frame origin sense
    if {$sense > 0} {
        rect $layer $x1 [expr {$origin + $y1}] $x2 [expr {$origin + $y2}]
    } else {
        rect $layer $x1 [expr {$origin - $y2}] $x2 [expr {$origin - $y1}]
    }
}

# layers of a device type: diffusion, its contact, tap, tap contact, ring tap
proc valdrin::switch_array_layers {device} {
    if {$device eq "sg13_lv_pmos"} {
        return {pdiff pdc nsd nsc n}
    }
    return {ndiff ndc psd psc p}
}

# a row's diffusion, its gates and the contact stack of every column, in
# the row's own frame; active gates run from y1 to y2, or over their own
# span in spans, and dummies to the tap
proc valdrin::finger_row {frame device w l gates dummies yd y1 y2 {spans {}}} {
    lassign [switch_array_layers $device] diffusion diffusion_contact
    set contact 160
    set pitch [expr {$l + 2 * 110 + $contact}]
    row_rect $frame $diffusion -70 $yd [expr {$gates * $pitch + $contact + 70}] [expr {$yd + $w}]
    for {set gate 0} {$gate < $gates} {incr gate} {
        set gx [expr {$gate * $pitch + $contact + 110}]
        if {$gate < $dummies || $gate >= $gates - $dummies} {
            # dummy gate tied to the tap
            set gc [expr {$gx + $l / 2}]
            set gc [expr {$gc - $gc % 5}]
            row_rect $frame poly $gx 400 [expr {$gx + $l}] [expr {$yd + $w + 180}]
            row_rect $frame poly [expr {$gc - 150}] 400 [expr {$gc + 150}] 700
            row_rect $frame pc [expr {$gc - 80}] 470 [expr {$gc + 80}] 630
            row_rect $frame m1 [expr {$gc - 80}] 20 [expr {$gc + 80}] 680
        } elseif {[llength $spans]} {
            row_rect $frame poly $gx [lindex $spans $gate 0] [expr {$gx + $l}] [lindex $spans $gate 1]
        } else {
            row_rect $frame poly $gx $y1 [expr {$gx + $l}] $y2
        }
    }
    for {set column 0} {$column <= $gates} {incr column} {
        set cx [expr {$column * $pitch}]
        row_rect $frame $diffusion_contact $cx [expr {$yd + 70}] [expr {$cx + $contact}] [expr {$yd + $w - 70}]
        row_rect $frame m1 [expr {$cx - 25}] [expr {$yd + 20}] [expr {$cx + 185}] [expr {$yd + $w - 20}]
        row_rect $frame via1 [expr {$cx - 20}] [expr {$yd + 65}] [expr {$cx + 180}] [expr {$yd + $w - 65}]
    }
    return $pitch
}

# paints the array in the current frame and returns where its parts are
proc valdrin::switch_array_paint {parameters} {
    variable switch_bar
    set parameters [switch_array_check $parameters]
    dict with parameters {}
    lassign [switch_array_layers $device] - - tap_layer tap_contact ring_tap
    set w [to_nm $w]
    set l [to_nm $l]
    set bus [to_nm $bus]

    # finger pitch: contact, two contact-to-gate spaces, gate
    set contact 160
    set pitch [expr {$l + 2 * 110 + $contact}]
    set active [expr {$cascode ? 2 * $fingers : $fingers}]
    set gates [expr {$active + 2 * $dummies}]
    set columns [expr {$gates + 1}]

    # row frame: tap at 0..300, diffusion at yd, drain bus beyond the gate
    # bar; a stack's switch gates end in a second bar on the tap side, and
    # its cascode gate bar clears the switch gates' ends by a poly space
    set yd [switch_array_diffusion $bus $cascode]
    set ys [switch_array_offset $bus]
    set bar [expr {$yd + $w + ($cascode ? 360 : 180)}]
    set drain_bus [list [expr {$yd + $w + 220}] [expr {$yd + $w + 220 + $bus}]]
    set source_bus [list [expr {520 - $ys}] [expr {$ys - 220}]]
    set pair [expr {2 * [lindex $drain_bus 0] + $bus - 300}]

    set dx1 -70
    set dx2 [expr {$gates * $pitch + $contact + 70}]
    # buses at least wide enough for two metal4 comb fingers with vias
    set ex2 [expr {max($dx2, $dx1 + 900)}]
    set gate_x1 [expr {$dx1 - 690}]
    set gate_x2 [expr {$dx1 - 290}]
    set cascode_x1 [expr {$gate_x1 - 700}]
    set cascode_x2 [expr {$gate_x1 - 300}]
    set left_x1 [expr {$cascode ? $cascode_x1 : $gate_x1}]
    set bulk_x1 [expr {$gates * $pitch + $contact + 25 + 300}]
    set bulk_x2 [expr {$bulk_x1 + 400}]
    set bx1 [expr {$dummies * $pitch + $contact + 110}]
    set bx2 [expr {($dummies + $active - 1) * $pitch + $contact + 110 + $l}]
    if {$bx2 - $bx1 < 300} {
        set centre [expr {($bx1 + $bx2) / 2}]
        set centre [expr {$centre - $centre % 5}]
        set bx1 [expr {$centre - 150}]
        set bx2 [expr {$centre + 150}]
    }

    # gate spans of a stack's fingers, and its midpoint strap over the diffusion
    set spans {}
    if {$cascode} {
        for {set gate 0} {$gate < $gates} {incr gate} {
            if {[switch_array_gate_net $gate $dummies] eq "g"} {
                lappend spans [list $switch_bar [expr {$yd + $w + 180}]]
            } else {
                lappend spans [list [expr {$yd - 180}] $bar]
            }
        }
        set centre [expr {$yd + $w / 2}]
        set centre [expr {$centre - $centre % 5}]
        set strap [list [expr {$centre - 250}] [expr {$centre + 250}]]
    }

    set tap_rows {}
    set well_ys {}
    set frames {}
    set gate_bars {}
    set cascode_bars {}
    set strips {}
    set buses {}
    for {set row 0} {$row < $rows} {incr row} {
        # even rows face up from their tap, odd rows face down, so that
        # neighbours share a tap and source bus or a drain bus
        if {$row % 2 == 0} {
            set frame [list [expr {($row / 2) * $pair}] 1]
        } else {
            set frame [list [expr {($row / 2) * $pair + $pair + 300}] -1]
        }
        lassign $frame origin sense
        lappend frames $frame
        if {$row % 2 == 0} {
            lappend tap_rows $origin
        } elseif {$row == $rows - 1} {
            lappend tap_rows [expr {$origin - 300}]
        }

        # diffusion, fingers and column contacts
        finger_row $frame $device $w $l $gates $dummies $yd [expr {$yd - 180}] $bar $spans
        lappend well_ys [expr {$origin + $sense * $yd}] [expr {$origin + $sense * ($yd + $w)}]

        # gate bars across the active fingers, out to their spines
        if {$cascode} {
            switch_array_bar $frame $bx1 $bx2 $switch_bar $gate_x1 $gate_x2
            lappend gate_bars [expr {$origin + $sense * ($switch_bar + 150)}]
            switch_array_bar $frame $bx1 $bx2 $bar $cascode_x1 $cascode_x2
            lappend cascode_bars [expr {$origin + $sense * ($bar + 150)}]
        } else {
            switch_array_bar $frame $bx1 $bx2 $bar $gate_x1 $gate_x2
            lappend gate_bars [expr {$origin + $sense * ($bar + 150)}]
        }

        # every column strapped on metal2 over its whole length, a stack's
        # midpoints only over the diffusion, up to a metal3 strap
        for {set column 0} {$column < $columns} {incr column} {
            set cx [expr {$column * $pitch}]
            switch [switch_array_column_net $column $dummies $fingers $cascode] {
                s {
                    row_rect $frame m2 [expr {$cx - 25}] [lindex $source_bus 1] [expr {$cx + 185}] [expr {$yd + $w - 20}]
                }
                d {
                    row_rect $frame m2 [expr {$cx - 25}] [expr {$yd + 20}] [expr {$cx + 185}] [lindex $drain_bus 0]
                }
                m {
                    row_rect $frame m2 [expr {$cx - 25}] [expr {$yd + 20}] [expr {$cx + 185}] [expr {$yd + $w - 20}]
                    row_rect $frame via2 [expr {$cx - 20}] [expr {[lindex $strap 0] + 45}] [expr {$cx + 180}] [expr {[lindex $strap 1] - 45}]
                }
            }
        }
        if {$cascode} {
            row_rect $frame m3 $dx1 [lindex $strap 0] $ex2 [lindex $strap 1]
            set a [expr {$origin + $sense * [lindex $strap 0]}]
            set b [expr {$origin + $sense * [lindex $strap 1]}]
            lappend strips [list m [expr {min($a, $b)}] [expr {max($a, $b)}]]
        }

        # buses on metal2 and metal3; a shared bus is drawn twice, which is harmless
        foreach {net span} [list s $source_bus d $drain_bus] {
            lassign $span y1 y2
            if {$sense < 0} {
                lassign [list [expr {$origin - $y2}] [expr {$origin - $y1}]] y1 y2
            } else {
                lassign [list [expr {$origin + $y1}] [expr {$origin + $y2}]] y1 y2
            }
            rect m2 $dx1 $y1 $ex2 $y2
            rect m3 $dx1 $y1 $ex2 $y2
            rect via2 [expr {$dx1 + 45}] [expr {$y1 + 5}] [expr {$ex2 - 45}] [expr {$y2 - 5}]
            if {[list $net $y1 $y2] ni $buses} {
                lappend buses [list $net $y1 $y2]
            }
        }
    }

    if {$taps eq "rows"} {
        # taps, with the bulk spine at the right
        foreach tap $tap_rows {
            rect $tap_layer $gate_x1 $tap $bulk_x2 [expr {$tap + 300}]
            rect $tap_contact [expr {$gate_x1 + 70}] [expr {$tap + 70}] [expr {$bulk_x2 - 70}] [expr {$tap + 230}]
            rect m1 [expr {$gate_x1 + 20}] [expr {$tap + 20}] $bulk_x2 [expr {$tap + 280}]
        }
        set bulk [list $bulk_x1 [expr {[tcl::mathfunc::min {*}$tap_rows] + 20}] \
            $bulk_x2 [expr {[tcl::mathfunc::max {*}$tap_rows] + 280}]]
        rect m1 {*}$bulk
    } else {
        # the ring takes the place of the outer tap rows, and the taps
        # shared between row pairs run across it from side to side
        set ring_x1 [expr {$left_x1 - 180}]
        set ring_x2 $bulk_x1
        set ring_y1 [expr {[lindex $tap_rows 0] + 300}]
        if {$rows % 2 == 0} {
            set ring_y2 [lindex $tap_rows end]
            set inner [lrange $tap_rows 1 end-1]
        } else {
            set last [lindex $frames end]
            set ring_y2 [expr {[lindex $last 0] + max([lindex $drain_bus 1], $bar + 460)}]
            set inner [lrange $tap_rows 1 end]
        }
        set ring_width [to_nm $ring_width]
        guard_ring_paint $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_tap $ring_width [to_nm $ring_pitch]
        foreach tap $inner {
            rect $tap_layer $ring_x1 $tap $ring_x2 [expr {$tap + 300}]
            rect $tap_contact [expr {$ring_x1 + 110}] [expr {$tap + 70}] [expr {$ring_x2 - 110}] [expr {$tap + 230}]
            rect m1 $ring_x1 [expr {$tap + 20}] $ring_x2 [expr {$tap + 280}]
        }
        set bulk [list $ring_x2 $ring_y1 [expr {$ring_x2 + $ring_width}] $ring_y2]
    }

    # gate spines at the left
    set spine [switch_array_spine $gate_bars $gate_x1 $gate_x2]
    set cascode_spine {}
    if {$cascode} {
        set cascode_spine [switch_array_spine $cascode_bars $cascode_x1 $cascode_x2]
    }

    # buses of one net joined by a metal4 comb, a stack's midpoint straps too
    if {$rows > 1} {
        set nets [expr {$cascode ? {s d m} : {s d}}]
        set width [expr {$ex2 - $dx1}]
        set count [expr {max([llength $nets], ($width + 300) / 2300)}]
        set finger_width [expr {($width - ($count - 1) * 300) / $count}]
        set finger_width [expr {$finger_width - $finger_width % 5}]
        set top [tcl::mathfunc::max {*}[lmap item $buses {lindex $item 2}]]
        set bottom [tcl::mathfunc::min {*}[lmap item $buses {lindex $item 1}]]
        set comb_fingers {}
        for {set finger 0} {$finger < $count} {incr finger} {
            set fx1 [expr {$dx1 + $finger * ($finger_width + 300)}]
            set fx2 [expr {$finger == $count - 1 ? $ex2 : $fx1 + $finger_width}]
            lappend comb_fingers [list $fx1 $fx2]
            set net [lindex $nets [expr {$finger % [llength $nets]}]]
            rect m4 $fx1 $bottom $fx2 $top
            foreach item [concat $buses $strips] {
                lassign $item bus_net y1 y2
                if {$bus_net eq $net} {
                    rect via3 [expr {$fx1 + 45}] [expr {$y1 + 5}] [expr {$fx2 - 45}] [expr {$y2 - 5}]
                }
            }
        }
    }

    # outline of everything drawn, and the well around p-channel rows
    set ys {}
    foreach item $buses {
        lappend ys [lindex $item 1] [lindex $item 2]
    }
    foreach tap $tap_rows {
        lappend ys $tap [expr {$tap + 300}]
    }
    foreach bar [concat $gate_bars $cascode_bars] {
        lappend ys [expr {$bar - 150}] [expr {$bar + 150}]
    }
    set outline [list $left_x1 [tcl::mathfunc::min {*}$ys] $bulk_x2 [tcl::mathfunc::max {*}$ys]]
    if {$taps eq "ring"} {
        set outline [list [expr {$ring_x1 - $ring_width}] [expr {$ring_y1 - $ring_width}] \
            [expr {$ring_x2 + $ring_width}] [expr {$ring_y2 + $ring_width}]]
    } elseif {$device eq "sg13_lv_pmos"} {
        foreach tap $tap_rows {
            lappend well_ys $tap [expr {$tap + 300}]
        }
        set y1 [expr {[tcl::mathfunc::min {*}$well_ys] - 310}]
        set y2 [expr {[tcl::mathfunc::max {*}$well_ys] + 310}]
        rect nwell [expr {$gate_x1 - 310}] $y1 [expr {$bulk_x2 + 310}] $y2
    }

    set geometry [dict create buses $buses tap_rows $tap_rows gate_bars $gate_bars \
        spine $spine bulk $bulk bus_x [list $dx1 $ex2] \
        outline $outline comb {} cascode_bars $cascode_bars cascode_spine $cascode_spine strips $strips]
    if {$rows > 1} {
        dict set geometry comb $comb_fingers
    }
    return $geometry
}

# a gate bar in a row's frame: poly across the fingers from x1 to x2,
# contacted over its length, and metal1 out to a spine at the left
proc valdrin::switch_array_bar {frame x1 x2 bar spine_x1 spine_x2} {
    row_rect $frame poly $x1 $bar $x2 [expr {$bar + 300}]
    row_rect $frame pc [expr {$x1 + 70}] [expr {$bar + 70}] [expr {$x2 - 70}] [expr {$bar + 230}]
    row_rect $frame m1 $spine_x1 [expr {$bar + 20}] [expr {$x2 - 20}] [expr {$bar + 280}]
    row_rect $frame via1 [expr {$spine_x1 + 45}] [expr {$bar + 40}] [expr {$spine_x2 - 45}] [expr {$bar + 260}]
}

# a metal2 spine over the middles of the gate bars that it joins
proc valdrin::switch_array_spine {bars x1 x2} {
    set y1 [expr {[tcl::mathfunc::min {*}$bars] - 200}]
    set y2 [expr {[tcl::mathfunc::max {*}$bars] + 200}]
    rect m2 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# a placed array's shapes in cell coordinates: x shift, frame origin and sense
proc valdrin::switch_array_placed {geometry x y sense} {
    set flip [list apply {{y sense v} {expr {$sense > 0 ? $y + $v : $y - $v}}} $y $sense]
    set buses {}
    foreach item [dict get $geometry buses] {
        lassign $item net y1 y2
        set a [{*}$flip $y1]
        set b [{*}$flip $y2]
        lappend buses [list $net [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    set taps {}
    foreach tap [dict get $geometry tap_rows] {
        set a [{*}$flip $tap]
        set b [{*}$flip [expr {$tap + 300}]]
        lappend taps [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }
    set bars {}
    foreach bar [dict get $geometry gate_bars] {
        lappend bars [{*}$flip $bar]
    }
    lassign [dict get $geometry bus_x] dx1 ex2
    lassign [dict get $geometry spine] sx1 sy1 sx2 sy2
    lassign [dict get $geometry bulk] bx1 by1 bx2 by2
    lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
    set oa [{*}$flip $oy1]
    set ob [{*}$flip $oy2]
    return [dict create buses $buses taps $taps bars $bars \
        bus_x [list [expr {$x + $dx1}] [expr {$x + $ex2}]] \
        spine_x [list [expr {$x + $sx1}] [expr {$x + $sx2}]] \
        bulk_x [list [expr {$x + $bx1}] [expr {$x + $bx2}]] \
        outline [list [expr {$x + $ox1}] [expr {min($oa, $ob)}] [expr {$x + $ox2}] [expr {max($oa, $ob)}]]]
}

# buses of a net in a placed array
proc valdrin::switch_array_buses {array net} {
    set found {}
    foreach item [dict get $array buses] {
        if {[lindex $item 0] eq $net} {
            lappend found [lrange $item 1 2]
        }
    }
    return $found
}

# ties an array's source bus to its first tap row; via1 cannot sit on the
# tap contacts, so the tie is a metal1 tongue under the bus, between the tap
# row and the diffusion
proc valdrin::switch_array_tie {geometry} {
    lassign [dict get $geometry bus_x] x1 x2
    set x2 [expr {min($x2, [lindex [dict get $geometry bulk] 0] - 200)}]
    rect m1 $x1 20 $x2 620
    rect via1 [expr {$x1 + 45}] 340 [expr {$x2 - 45}] 580
}

proc valdrin::switch_array_draw {parameters} {
    set parameters [switch_array_check $parameters]
    set geometry [switch_array_paint $parameters]
    dict with geometry {}
    lassign $bus_x dx1 ex2
    set rows [dict get $parameters rows]
    set pmos [expr {[dict get $parameters device] eq "sg13_lv_pmos"}]

    # a stack's ports run d g gc m s b, as its netlist's
    set cascode [dict get $parameters cascode]
    set indices [expr {$cascode ? {d 1 g 2 gc 3 m 4 s 5 b 6} : {d 1 g 2 s 3 b 4}}]

    # pins on the first bus of each net, at its middle, or with a comb under
    # the nearest finger of the other net, because magic trims a metal3 label
    # to the part of it that is not under via3
    foreach net {d s} {
        set index [dict get $indices $net]
        if {$rows > 1} {
            lassign [lindex $comb [expr {$net eq "d" ? 0 : 1}]] fx1 fx2
            set middle [expr {($fx1 + $fx2) / 2}]
            set middle [expr {$middle - $middle % 5}]
            set half [expr {min(500, ($fx2 - $fx1) / 2 - 50)}]
            set half [expr {$half - $half % 5}]
            set span [list [expr {$middle - $half}] [expr {$middle + $half}]]
        } else {
            set span [bus_middle $dx1 $ex2]
        }
        lassign $span px1 px2
        foreach item $buses {
            lassign $item bus_net y1 y2
            if {$bus_net eq $net} {
                pin $net m3 $px1 $y1 $px2 $y2 $index
                break
            }
        }
    }

    pin g m2 {*}$spine 2
    pin b m1 {*}$bulk [dict get $indices b] [expr {$pmos ? "power" : "ground"}]

    # a stack's cascode gate and midpoint; the midpoint's pin lies under a
    # source finger of the comb, where its strap has no via3
    if {$cascode} {
        pin gc m2 {*}$cascode_spine 3
        if {$rows > 1} {
            lassign [lindex $comb 0] fx1 fx2
            lassign [bus_middle $fx1 $fx2] px1 px2
        } else {
            lassign [bus_middle $dx1 $ex2] px1 px2
        }
        lassign [lindex $strips 0] - y1 y2
        pin m m3 $px1 $y1 $px2 $y2 4
    }
}
