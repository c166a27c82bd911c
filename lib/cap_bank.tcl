source [file join [file dirname [info script]] switch_array.tcl]

proc valdrin::cap_bank_defaults {} {
    return {kit ihp-sg13g2 topology shunt bits 5 cap 3.75 w 2.0 l 0.13 fingers 6 dummies 1
        bus 1.0 pull_down 2.0}
}

proc valdrin::cap_bank_check {parameters} {
    set parameters [with_defaults cap_bank $parameters]
    dict with parameters {}

    kit_path $kit
    if {$topology ni {shunt series}} {
        error "topology must be shunt or series, not '$topology'"
    }
    need_integer bits $bits 2
    if {$bits > 6} {
        error "bits = $bits is more than 6"
    }
    foreach name {cap pull_down} {
        need_number $name [set $name]
    }
    # the kit draws a capacitor about its centre, so half its side must be on the grid
    if {$cap < 2.0 - 1e-9 || $cap > 20.0 + 1e-9} {
        error "cap = $cap um is outside 2.0 to 20.0"
    }
    on_grid "cap / 2" [expr {$cap / 2.0}]
    if {$pull_down < 0.5 - 1e-9} {
        error "pull_down = $pull_down um is below the kit's minimum rppd length of 0.5 um"
    }
    on_grid "pull_down / 2" [expr {$pull_down / 2.0}]
    switch_array_check [cap_bank_switch $parameters]

    # the unit's switch, pull-downs and bit tracks must fit under its capacitors
    cap_bank_plan $parameters
    return $parameters
}

proc valdrin::cap_bank_switch {parameters} {
    dict with parameters {}
    return [dict create kit $kit device sg13_lv_nmos w $w l $l fingers $fingers rows 1 \
        dummies $dummies bus $bus taps rows]
}

# unit columns and rows of the slot grid: 2^bits slots, as square as the caps allow
proc valdrin::cap_bank_grid {bits} {
    set columns [expr {1 << ($bits / 2)}]
    set rows [expr {1 << (($bits + 1) / 2)}]
    return [list $columns $rows]
}

# bit of every slot, by row and column; point-symmetric pairs share a bit, so
# every bit but the lsb has its centroid at the centre, and the lsb and the
# spare take the pair next to the centre
proc valdrin::cap_bank_assign {bits} {
    lassign [cap_bank_grid $bits] columns rows
    set slots [dict create]
    set centre [list [expr {$rows / 2 - 1}] [expr {$columns / 2 - 1}]]
    dict set slots $centre 0
    dict set slots [list [expr {$rows / 2}] [expr {$columns / 2}]] spare
    set index 0
    for {set row 0} {$row < $rows / 2} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[list $row $column] eq $centre} {
                continue
            }
            incr index
            set zeros 0
            while {($index >> $zeros) % 2 == 0} {
                incr zeros
            }
            set bit [expr {$bits - 1 - $zeros}]
            dict set slots [list $row $column] $bit
            dict set slots [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]] $bit
        }
    }
    return $slots
}

# net names of a unit's inner nodes
proc valdrin::cap_bank_nodes {topology bit index} {
    set tag [expr {$bit eq "spare" ? "spare" : "${bit}_$index"}]
    if {$topology eq "shunt"} {
        return [list n$tag n$tag]
    }
    return [list np$tag nn$tag]
}

# where everything of one unit lies, in the unit's own frame: x from its left
# edge, y from the bottom of its row; integer nm
proc valdrin::cap_bank_plan {parameters} {
    dict with parameters {}
    set c [to_nm $cap]
    set plate [expr {$c + 1200}]
    set pitch [expr {$plate + 600}]
    set unit_width [expr {2 * $pitch}]

    # the switch is mirrored, drain bus at the bottom over the via4 band
    set geometry [measure {switch_array_paint [cap_bank_switch $parameters]}]
    foreach item [dict get $geometry buses] {
        lassign $item net y1 y2
        set bus_y($net) [list $y1 $y2]
    }
    lassign $bus_y(d) dy1 dy2
    lassign $bus_y(s) sy1 sy2
    lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
    lassign [dict get $geometry spine] gx1 gy1 gx2 gy2
    set origin [expr {300 + $dy2}]

    # rppd pull-downs stand beside the switch in the series topology
    set length [to_nm $pull_down]
    set zone [expr {$topology eq "series" ? 1600 : 0}]
    set switch_width [expr {$ox2 - $ox1}]
    set room [expr {$unit_width - 600 - 2 * $zone}]
    if {$switch_width > $room} {
        error "the unit switch is [expr {$switch_width / 1000.0}] um wide, more than the [expr {$room / 1000.0}] um that the capacitors leave"
    }
    set shift [expr {($unit_width - 600 - $switch_width) / 2 - $ox1}]
    set shift [expr {$shift - $shift % 5}]

    set plate_y1 1000
    set plate_y2 [expr {$plate_y1 + $plate}]
    set tracks [list]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend tracks [expr {1500 + $bit * 480}]
    }
    set tracks_top [expr {[lindex $tracks end] + 240}]
    set source_top [expr {$origin - $sy1}]
    set source_bottom [expr {$origin - $sy2}]
    set row_pitch [expr {max($plate + 1300, $source_top + 600)}]
    set strap [list [expr {$tracks_top + 250}] [expr {$source_top - 45}]]
    if {$topology eq "shunt" && [lindex $strap 1] - [lindex $strap 0] < 500} {
        error "w = $w um leaves no room for the vss strap above the bit tracks"
    }

    set series_via {}
    if {$topology eq "series"} {
        # the source bus reaches its plate through a metal4 riser above the tracks
        set via_y1 [expr {max($source_bottom + 45, $tracks_top + 255)}]
        if {$via_y1 + 245 > $source_top} {
            error "w = $w um leaves no room on the source bus above the bit tracks"
        }
        set series_via [list $via_y1 [expr {$via_y1 + 200}]]
        set row_pitch [expr {max($row_pitch, $plate + 2000)}]
        # the resistor, its contacts and end pads stand between the via4 band and the tap row
        set body_y1 [expr {400 + 430 + 100}]
        set body_y2 [expr {$origin - 300 - 430 - 100}]
        if {$body_y2 - $body_y1 < $length} {
            error "pull_down = $pull_down um is longer than the [expr {($body_y2 - $body_y1) / 1000.0}] um that fits beside the switch"
        }
    }
    set row_pitch [expr {$row_pitch + (10 - $row_pitch % 10) % 10}]

    return [dict create plate $plate pitch $pitch unit_width $unit_width origin $origin \
        shift $shift drain [list [expr {$origin - $dy2}] [expr {$origin - $dy1}]] \
        source [list $source_bottom $source_top] tap [list [expr {$origin - 300}] $origin] \
        spine [list [expr {$shift + $gx1}] [expr {$origin - $gy2}] [expr {$shift + $gx2}] [expr {$origin - $gy1}]] \
        bus_x [lmap x [dict get $geometry bus_x] {expr {$shift + $x}}] \
        switch_x [list [expr {$shift + $ox1}] [expr {$shift + $ox2}]] \
        plate_y [list $plate_y1 $plate_y2] tracks $tracks row_pitch $row_pitch \
        series_via $series_via length $length strap $strap]
}

# a kit device drawn once in its own cell, placed by the lower left of its
# bounding box and flattened into the bank at the end
proc valdrin::cap_bank_place {cell x y} {
    variable painting
    if {!$painting} {
        return
    }
    lassign [placed $x $y $x $y] x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
}

proc valdrin::cap_bank_kit_cell {cell script} {
    set top [cellname list self]
    load $cell
    box values 0 0 0 0
    uplevel 1 $script
    load $top
}

# metals over a rectangle, with each via level 100 nm inside them
proc valdrin::cap_bank_layers {layers x1 y1 x2 y2} {
    foreach layer $layers {
        if {[string match via* $layer]} {
            rect $layer [expr {$x1 + 100}] [expr {$y1 + 100}] [expr {$x2 - 100}] [expr {$y2 - 100}]
        } else {
            rect $layer $x1 $y1 $x2 $y2
        }
    }
}

# via stack between two metals over one 200 nm square
proc valdrin::cap_bank_stack {x y from to} {
    set layers {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set range [lrange $layers [lsearch $layers $from] [lsearch $layers $to]]
    cap_bank_layers $range [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 300}] [expr {$y + 300}]
}

# one unit: two capacitors over their switch; nodes are the inner nets under
# the left and right capacitor, gate is the bit whose track drives it, or vss
proc valdrin::cap_bank_unit {parameters plan x y nodes gate} {
    dict with parameters {}
    dict with plan {}
    lassign $plate_y plate_y1 plate_y2
    lassign $drain drain_y1 drain_y2
    lassign $source source_y1 source_y2
    lassign $tap tap_y1 tap_y2
    lassign $bus_x bus_x1 bus_x2
    lassign $spine spine_x1 spine_y1 spine_x2 spine_y2
    lassign $nodes left_node right_node

    # capacitors; the shunt topology shares one bottom plate
    foreach side {0 1} {
        set px [expr {$x + $side * $pitch}]
        cap_bank_place [dict get $parameters cmim_cell] $px [expr {$y + $plate_y1}]
    }
    set right_x2 [expr {$x + $pitch + $plate}]
    if {$topology eq "shunt"} {
        rect m5 $x [expr {$y + 300}] $right_x2 [expr {$y + $plate_y2}]
        net_label $left_node m5 [expr {$x + 100}] [expr {$y + 350}] [expr {$x + 300}] [expr {$y + 550}]
    } else {
        rect m5 $x [expr {$y + 300}] [expr {$x + $plate}] [expr {$y + $plate_y2}]
        rect m5 [expr {$x + $pitch}] [expr {$y + $plate_y1}] $right_x2 [expr {$y + $plate_y2 + 700}]
        net_label $left_node m5 [expr {$x + 100}] [expr {$y + 350}] [expr {$x + 300}] [expr {$y + 550}]
        net_label $right_node m5 [expr {$right_x2 - 300}] [expr {$y + $plate_y2 + 450}] [expr {$right_x2 - 100}] [expr {$y + $plate_y2 + 650}]
    }

    # switch, mirrored so that its drain bus lies under the via4 band
    in_frame [expr {$x + $shift}] [expr {$y + $origin}] -1 {
        switch_array_paint [cap_bank_switch $parameters]
    }

    # drain bus up to the left plate, clear of the capacitor by more than MIM.i
    set via_x1 [expr {$x + $bus_x1 + 200}]
    set via_x2 [expr {min($via_x1 + 800, $x + $plate - 100)}]
    foreach layer {via3 via4} {
        rect $layer $via_x1 [expr {$y + $drain_y1 + 150}] $via_x2 [expr {$y + $drain_y1 + 350}]
    }
    rect m4 [expr {$via_x1 - 100}] [expr {$y + $drain_y1 + 50}] [expr {$via_x2 + 100}] [expr {$y + $drain_y1 + 450}]

    # tap row as the row's vss rail, across the whole unit
    rect m1 $x [expr {$y + $tap_y1 + 20}] [expr {$x + $unit_width}] [expr {$y + $tap_y2 - 20}]

    if {$topology eq "shunt"} {
        # source bus to the row's metal4 strap, which carries the switches' current
        lassign $strap strap_y1 strap_y2
        rect m4 $x [expr {$y + $strap_y1}] [expr {$x + $unit_width}] [expr {$y + $strap_y2}]
        rect via3 [expr {$x + $bus_x1 + 100}] [expr {$y + max($strap_y1, $source_y1) + 45}] \
            [expr {$x + $bus_x2 - 100}] [expr {$y + min($strap_y2, $source_y2) - 45}]

        # source bus to the rail through metal1 tongues clear of the tap contacts
        foreach tongue [list [expr {$x + $bus_x1 + 200}] [expr {$x + $bus_x2 - 600}]] {
            rect m1 $tongue [expr {$y + $tap_y1 + 20}] [expr {$tongue + 400}] [expr {$y + $tap_y2 + 330}]
            rect via1 [expr {$tongue + 100}] [expr {$y + $tap_y2 + 65}] [expr {$tongue + 300}] [expr {$y + $tap_y2 + 265}]
        }
    } else {
        # source bus up to the right plate's tab above the capacitor
        lassign $series_via via_y1 via_y2
        set rise_x [expr {$x + $bus_x2 - 400}]
        rect via3 $rise_x [expr {$y + $via_y1}] [expr {$rise_x + 200}] [expr {$y + $via_y2}]
        rect m4 [expr {$rise_x - 45}] [expr {$y + $via_y1 - 45}] [expr {$rise_x + 245}] [expr {$y + $plate_y2 + 545}]
        rect via4 $rise_x [expr {$y + $plate_y2 + 300}] [expr {$rise_x + 200}] [expr {$y + $plate_y2 + 500}]
        cap_bank_pull_downs $parameters $plan $x $y
    }

    # gate spine to its bit track, or to the rail for the spare
    set gx [expr {$x + $spine_x1}]
    if {$gate eq "vss"} {
        rect m2 $gx [expr {$y + $spine_y1}] [expr {$x + $spine_x2}] [expr {$y + $tap_y2 - 20}]
        rect via1 [expr {$gx + 100}] [expr {$y + $tap_y1 + 50}] [expr {$gx + 300}] [expr {$y + $tap_y1 + 250}]
    } else {
        set track [lindex $tracks $gate]
        rect m2 $gx [expr {$y + $spine_y1}] [expr {$x + $spine_x2}] [expr {$y + max($spine_y2, $track + 320)}]
        rect via2 [expr {$gx + 100}] [expr {$y + $track + 20}] [expr {$gx + 300}] [expr {$y + $track + 220}]
        rect m3 $gx [expr {$y + $track - 80}] [expr {$x + $spine_x2}] [expr {$y + $track + 320}]
        rect via3 [expr {$gx + 100}] [expr {$y + $track + 20}] [expr {$gx + 300}] [expr {$y + $track + 220}]
    }
}

# rppd pull-downs from each inner node to the rail, one each side of the switch
proc valdrin::cap_bank_pull_downs {parameters plan x y} {
    dict with plan {}
    lassign $switch_x switch_x1 switch_x2
    lassign $drain drain_y1 drain_y2
    lassign $source source_y1 source_y2
    lassign $tap tap_y1 tap_y2
    lassign $bus_x bus_x1 bus_x2
    # the kit's body is centred between contacts 0.2 to 0.36 um beyond each end
    set half [expr {$length / 2}]
    set centre_y [expr {(400 + $tap_y1) / 2}]
    set centre_y [expr {$centre_y - $centre_y % 5}]
    set low [expr {$centre_y - $half - 280}]
    set high [expr {$centre_y + $half + 280}]
    foreach side {left right} centre_x [list [expr {$switch_x1 - 800}] [expr {$switch_x2 + 800}]] {
        set cx [expr {$x + $centre_x}]
        cap_bank_place [dict get $parameters rppd_cell] [expr {$cx - 250}] [expr {$y + $centre_y - $half - 430}]
        # end pads grown past M1.d; the low end goes to the node, the high end to the rail
        rect m1 [expr {$cx - 230}] [expr {$y + $low - 110}] [expr {$cx + 230}] [expr {$y + $low + 110}]
        rect m1 [expr {$cx - 230}] [expr {$y + $high - 110}] [expr {$cx + 230}] [expr {$y + $tap_y2 - 20}]
        if {$side eq "left"} {
            # low end across to the drain bus on metal3
            cap_bank_stack [expr {$cx - 100}] [expr {$y + $low - 100}] m1 m3
            rect m3 [expr {$cx - 145}] [expr {$y + $drain_y1 + 100}] [expr {$cx + 245}] [expr {$y + $low + 145}]
            rect m3 [expr {$cx - 145}] [expr {$y + $drain_y1 + 100}] [expr {$x + $bus_x1 + 100}] [expr {$y + $drain_y1 + 500}]
        } else {
            # low end up to the source bus on metal3
            cap_bank_stack [expr {$cx - 100}] [expr {$y + $low - 100}] m1 m3
            rect m3 [expr {$cx - 145}] [expr {$y + $low - 145}] [expr {$cx + 245}] [expr {$y + $source_y2 - 100}]
            rect m3 [expr {$x + $bus_x2 - 100}] [expr {$y + $source_y2 - 500}] [expr {$cx + 245}] [expr {$y + $source_y2 - 100}]
        }
    }
}

# a dummy capacitor: both plates on vss through a tab on the side that faces out
proc valdrin::cap_bank_dummy {parameters plan x y side} {
    dict with plan {}
    cap_bank_place [dict get $parameters cmim_cell] $x $y
    set x2 [expr {$x + $plate}]
    set y2 [expr {$y + $plate}]
    set cx [expr {$x + $plate / 2}]
    set cy [expr {$y + $plate / 2}]
    # via5 0.62 um, 1.17 um from the capacitor's contact, which sits 0.8 um inside the plate
    switch $side {
        left {
            rect m5 [expr {$x - 1300}] [expr {$cy - 700}] $x [expr {$cy + 700}]
            rect via5 [expr {$x - 1020}] [expr {$cy - 310}] [expr {$x - 400}] [expr {$cy + 310}]
            rect m6 [expr {$x - 1340}] [expr {$cy - 820}] [expr {$x + 800}] [expr {$cy + 820}]
        }
        right {
            rect m5 $x2 [expr {$cy - 700}] [expr {$x2 + 1300}] [expr {$cy + 700}]
            rect via5 [expr {$x2 + 400}] [expr {$cy - 310}] [expr {$x2 + 1020}] [expr {$cy + 310}]
            rect m6 [expr {$x2 - 800}] [expr {$cy - 820}] [expr {$x2 + 1340}] [expr {$cy + 820}]
        }
        bottom {
            rect m5 [expr {$cx - 700}] [expr {$y - 1300}] [expr {$cx + 700}] $y
            rect via5 [expr {$cx - 310}] [expr {$y - 1020}] [expr {$cx + 310}] [expr {$y - 400}]
            rect m6 [expr {$cx - 820}] [expr {$y - 1340}] [expr {$cx + 820}] [expr {$y + 800}]
        }
        top {
            rect m5 [expr {$cx - 700}] $y2 [expr {$cx + 700}] [expr {$y2 + 1300}]
            rect via5 [expr {$cx - 310}] [expr {$y2 + 400}] [expr {$cx + 310}] [expr {$y2 + 1020}]
            rect m6 [expr {$cx - 820}] [expr {$y2 - 800}] [expr {$cx + 820}] [expr {$y2 + 1340}]
        }
    }
}

proc valdrin::cap_bank_draw {parameters} {
    set parameters [cap_bank_check $parameters]
    set plan [cap_bank_plan $parameters]
    dict with plan {}
    set bits [dict get $parameters bits]
    set topology [dict get $parameters topology]
    lassign [cap_bank_grid $bits] columns rows
    set slots [cap_bank_assign $bits]
    lassign $plate_y plate_y1 plate_y2

    # the kit's own capacitor and resistor, each in a cell of its own
    set top [cellname list self]
    set cmim_cell ${top}_cmim
    set rppd_cell ${top}_rppd
    dict set parameters cmim_cell $cmim_cell
    dict set parameters rppd_cell $rppd_cell
    set side [dict get $parameters cap]
    cap_bank_kit_cell $cmim_cell {
        sg13g2::cap_cmim_draw [sg13g2::cap_cmim_check [dict merge [sg13g2::cap_cmim_defaults] \
            [list w $side l $side doports 0]]]
    }
    if {$topology eq "series"} {
        set length [dict get $parameters pull_down]
        cap_bank_kit_cell $rppd_cell {
            sg13g2::rppd_draw [sg13g2::rppd_check [dict merge [sg13g2::rppd_defaults] \
                [list w 0.5 l $length guard 0 bar 0 vias 0 doports 0]]]
        }
    }

    # slot grid with a ring of dummy capacitors; unit rows start one dummy row up
    set x0 $pitch
    set y0 $row_pitch
    set count [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set bit [dict get $slots [list $row $column]]
            set index [expr {[dict exists $count $bit] ? [dict get $count $bit] : 0}]
            dict set count $bit [expr {$index + 1}]
            set x [expr {$x0 + $column * $unit_width}]
            set y [expr {$y0 + $row * $row_pitch}]
            set gate [expr {$bit eq "spare" ? "vss" : $bit}]
            cap_bank_unit $parameters $plan $x $y [cap_bank_nodes $topology $bit $index] $gate
        }
    }
    set array_x2 [expr {$x0 + $columns * $unit_width}]
    set array_y2 [expr {$y0 + $rows * $row_pitch}]

    # dummies: the left and right columns in every unit row, then the bottom and top rows
    set top_y [expr {$array_y2 + $plate_y1}]
    set bottom_y [expr {$y0 + $plate_y1 - $row_pitch}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $row_pitch + $plate_y1}]
        cap_bank_dummy $parameters $plan [expr {$x0 - $pitch}] $y left
        cap_bank_dummy $parameters $plan $array_x2 $y right
    }
    for {set column -1} {$column <= 2 * $columns} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        cap_bank_dummy $parameters $plan $x $bottom_y bottom
        cap_bank_dummy $parameters $plan $x $top_y top
    }

    # dummy plates joined into one ring of metal5
    set ring_x1 [expr {$x0 - $pitch}]
    set ring_x2 [expr {$array_x2 + $plate}]
    rect m5 $ring_x1 $bottom_y [expr {$ring_x1 + $plate}] [expr {$top_y + $plate}]
    rect m5 $array_x2 $bottom_y $ring_x2 [expr {$top_y + $plate}]
    rect m5 $ring_x1 $bottom_y $ring_x2 [expr {$bottom_y + $plate}]
    rect m5 $ring_x1 $top_y $ring_x2 [expr {$top_y + $plate}]

    # vss spines: metal2 to metal4 at the right, metal2 and metal3 at the left
    # under the dummies, where the bit tracks cross on metal4
    set spine_x1 [expr {$ring_x2 + 600}]
    set spine_x2 [expr {$spine_x1 + 3000}]
    set spine_y1 [expr {$bottom_y + 200}]
    set spine_y2 [expr {$top_y + $plate - 200}]
    set left_x1 [expr {$ring_x1 - 1500}]
    set left_x2 [expr {$ring_x1 + 1500}]
    cap_bank_layers {m2 via2 m3 via3 m4} $spine_x1 $spine_y1 $spine_x2 $spine_y2
    cap_bank_layers {m2 via2 m3} $left_x1 $spine_y1 $left_x2 $spine_y2
    lassign $strap strap_y1 strap_y2
    for {set row 0} {$row < $rows} {incr row} {
        set rail_y [expr {$y0 + $row * $row_pitch}]
        lassign $tap tap_y1 tap_y2
        # the tap rail runs on under the dummies to both spines
        rect m1 $left_x1 [expr {$rail_y + $tap_y1 + 20}] $spine_x2 [expr {$rail_y + $tap_y2 - 20}]
        rect via1 [expr {$left_x1 + 100}] [expr {$rail_y + $tap_y1 + 50}] [expr {$left_x2 - 100}] [expr {$rail_y + $tap_y2 - 50}]
        if {$topology eq "shunt"} {
            rect m4 $left_x1 [expr {$rail_y + $strap_y1}] $spine_x2 [expr {$rail_y + $strap_y2}]
            rect via3 [expr {$left_x1 + 100}] [expr {$rail_y + $strap_y1 + 45}] [expr {$left_x2 - 100}] [expr {$rail_y + $strap_y2 - 45}]
        }
        rect via1 [expr {$spine_x1 + 100}] [expr {$rail_y + $tap_y1 + 50}] [expr {$spine_x2 - 100}] [expr {$rail_y + $tap_y2 - 50}]
        # the ring's right side down to the spine, between two dummies, clear of MIM.i
        set stack_y [expr {$rail_y + $plate_y2 + ($row_pitch - $plate) / 2 - 100}]
        cap_bank_stack [expr {$ring_x2 - 400}] $stack_y m2 m5
        rect m2 [expr {$ring_x2 - 500}] [expr {$stack_y - 100}] $spine_x2 [expr {$stack_y + 300}]
    }

    # bit lines at the left on metal3, one via3 to each row's track
    set line_x2 [expr {$ring_x1 - 1300 - 600}]
    set lines {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set lx2 [expr {$line_x2 - ($bits - 1 - $bit) * 700}]
        set lx1 [expr {$lx2 - 400}]
        lappend lines $bit [list $lx1 $lx2]
        rect m3 $lx1 [expr {$bottom_y + 200}] $lx2 $array_y2
    }
    for {set row 0} {$row < $rows} {incr row} {
        set rail_y [expr {$y0 + $row * $row_pitch}]
        foreach {bit span} $lines {
            lassign $span lx1 lx2
            set ty [expr {$rail_y + [lindex $tracks $bit]}]
            rect m4 [expr {$lx1}] $ty [expr {$array_x2 - 300}] [expr {$ty + 240}]
            rect via3 [expr {$lx1 + 100}] [expr {$ty + 20}] [expr {$lx1 + 300}] [expr {$ty + 220}]
        }
    }

    # top plates: a metal6 strip down each capacitor column, and metal7 fingers at
    # the minimum width, to keep the outp fingers far from the outn fingers
    set contact_inset 800
    set comb_y1 [expr {$bottom_y - 1300 - 2000 - 3000}]
    set comb_y2 [expr {$top_y + $plate + 1300 + 2000 + 3000}]
    for {set column 0} {$column < 2 * $columns} {incr column} {
        set cx1 [expr {$x0 + $column * $pitch + $contact_inset}]
        set cx2 [expr {$cx1 + $plate - 2 * $contact_inset}]
        set vx [expr {($cx1 + $cx2) / 2}]
        set vx [expr {$vx - $vx % 5}]
        set first [expr {$y0 + $plate_y1 + $contact_inset}]
        set last [expr {$y0 + ($rows - 1) * $row_pitch + $plate_y2 - $contact_inset}]
        rect m6 $cx1 $first $cx2 $last
        if {$column % 2 == 0} {
            rect m7 [expr {$vx - 1000}] $first [expr {$vx + 1000}] $comb_y2
        } else {
            rect m7 [expr {$vx - 1000}] $comb_y1 [expr {$vx + 1000}] $last
        }
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$y0 + $row * $row_pitch + $plate_y1 + $plate / 2}]
            rect via6 [expr {$vx - 950}] [expr {$cy - 950}] [expr {$vx + 950}] [expr {$cy + 950}]
        }
    }
    set bus_x1 [expr {$x0 + $contact_inset}]
    set bus_x2 [expr {$x0 + (2 * $columns - 1) * $pitch + $plate - $contact_inset}]
    rect m7 $bus_x1 [expr {$comb_y2 - 3000}] $bus_x2 $comb_y2
    rect m7 $bus_x1 $comb_y1 $bus_x2 [expr {$comb_y1 + 3000}]

    # pins
    lassign [bus_middle $bus_x1 $bus_x2] px1 px2
    pin outp m7 $px1 [expr {$comb_y2 - 3000}] $px2 $comb_y2 1
    pin outn m7 $px1 $comb_y1 $px2 [expr {$comb_y1 + 3000}] 2
    set index 3
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [dict get $lines $bit] lx1 lx2
        pin b$bit m3 $lx1 [expr {$bottom_y + 200}] $lx2 [expr {$bottom_y + 1200}] $index
        incr index
    }
    set middle [expr {($spine_y1 + $spine_y2) / 2}]
    set middle [expr {$middle - $middle % 5}]
    # on a tab clear of the spine's vias, which would take the label
    rect m4 $spine_x2 [expr {$middle - 500}] [expr {$spine_x2 + 1000}] [expr {$middle + 500}]
    pin vss m4 $spine_x2 [expr {$middle - 500}] [expr {$spine_x2 + 1000}] [expr {$middle + 500}] $index ground

    # the kit cells are flattened so that the bank is one cell
    variable painting
    if {$painting} {
        foreach instance [cellname list childinst $top] {
            select cell $instance
            flatten -doinplace
        }
        select top cell
        cellname delete $cmim_cell
        if {$topology eq "series"} {
            cellname delete $rppd_cell
        }
    }
}
