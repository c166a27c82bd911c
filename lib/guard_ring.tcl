source [file join [file dirname [info script]] drawing.tcl]

proc valdrin::guard_ring_defaults {} {
    return {kit ihp-sg13g2 box {0 0 4.0 4.0} tap p width 0.3 pitch 0.34}
}

proc valdrin::guard_ring_check {parameters} {
    set parameters [with_defaults guard_ring $parameters]
    dict with parameters {}

    kit_path $kit
    if {$tap ni {p n}} {
        error "tap must be p or n, not '$tap'"
    }
    guard_ring_check_box $box
    guard_ring_check_band width $width pitch $pitch
    return $parameters
}

proc valdrin::guard_ring_check_box {box} {
    if {[catch {llength $box} count] || $count != 4} {
        error "box must be four numbers x1 y1 x2 y2, not '$box'"
    }
    foreach name {x1 y1 x2 y2} value $box {
        need_number box $value
        on_grid "box $name" $value
    }
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 < 0.5 - 1e-9 || $y2 - $y1 < 0.5 - 1e-9} {
        error "box $box is smaller than 0.5 um on a side"
    }
}

# ring width and contact pitch, under the names that the caller gives them
proc valdrin::guard_ring_check_band {width_name width pitch_name pitch} {
    need_number $width_name $width
    need_number $pitch_name $pitch
    # one row of contacts needs 0.16 um plus 0.07 um of diffusion each side
    if {$width < 0.3 - 1e-9} {
        error "$width_name = $width um is below the minimum ring width of 0.3 um"
    }
    if {$width > 5.0 + 1e-9} {
        error "$width_name = $width um is wider than 5 um"
    }
    if {$pitch < 0.34 - 1e-9} {
        error "$pitch_name = $pitch um is below the minimum contact pitch of 0.34 um"
    }
    # LU.d1: no tap diffusion more than 6 um beyond a contact, where a centred
    # row can leave 0.07 um plus half of up to pitch - 5 nm at the end of a side
    if {$pitch > 11.865 + 1e-9} {
        error "$pitch_name = $pitch um leaves tap diffusion more than 6 um from a contact (LU.d1)"
    }
    on_grid $width_name $width
    on_grid $pitch_name $pitch
}

# contact positions along a span, centred, so that the pitch is kept exactly
proc valdrin::contact_row {from to pitch} {
    set span [expr {$to - $from}]
    if {$span < 160} {
        return {}
    }
    set count [expr {($span - 160) / $pitch + 1}]
    set spare [expr {$span - 160 - ($count - 1) * $pitch}]
    set start [expr {$from + ($spare / 2) - ($spare / 2) % 5}]
    set positions {}
    for {set k 0} {$k < $count} {incr k} {
        lappend positions [expr {$start + $k * $pitch}]
    }
    return $positions
}

# paints a ring whose inner edge is the box; integer nm throughout
proc valdrin::guard_ring_paint {x1 y1 x2 y2 tap width pitch} {
    set diffusion [expr {$tap eq "p" ? "psd" : "nsd"}]
    set cut [expr {$tap eq "p" ? "psc" : "nsc"}]
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # an n ring sits in one well with the devices it encloses
    if {$tap eq "n"} {
        rect nwell [expr {$ox1 - 240}] [expr {$oy1 - 240}] [expr {$ox2 + 240}] [expr {$oy2 + 240}]
    }

    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]
    foreach side $sides {
        rect $diffusion {*}$side
        rect m1 {*}$side
    }

    # rows of contacts across the width; Cnt.b1 asks 0.2 um past four rows
    set across [contact_row 70 [expr {$width - 70}] 340]
    if {[llength $across] > 4} {
        set across [contact_row 70 [expr {$width - 70}] 360]
    }

    # top and bottom sides run corner to corner, the left and right sides
    # fill in between them 0.18 um clear of the corner contacts
    foreach y [list $oy1 $y2] {
        foreach offset $across {
            foreach x [contact_row [expr {$ox1 + 70}] [expr {$ox2 - 70}] $pitch] {
                rect $cut $x [expr {$y + $offset}] [expr {$x + 160}] [expr {$y + $offset + 160}]
            }
        }
    }
    foreach x [list $ox1 $x2] {
        foreach offset $across {
            foreach y [contact_row [expr {$y1 + 110}] [expr {$y2 - 110}] $pitch] {
                rect $cut [expr {$x + $offset}] $y [expr {$x + $offset + 160}] [expr {$y + 160}]
            }
        }
    }
}

proc valdrin::guard_ring_draw {parameters} {
    set parameters [guard_ring_check $parameters]
    dict with parameters {}
    lassign [lmap value $box {to_nm $value}] x1 y1 x2 y2
    set width [to_nm $width]
    guard_ring_paint $x1 $y1 $x2 $y2 $tap $width [to_nm $pitch]
    pin b m1 $x2 $y1 [expr {$x2 + $width}] $y2 1 [expr {$tap eq "p" ? "ground" : "power"}]
}
