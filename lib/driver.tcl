source [file join [file dirname [info script]] switch_array.tcl]

proc valdrin::driver_defaults {} {
    return {kit ihp-sg13g2 stages 4 taper 4.0 w 2.0 fingers 32 ratio 2.0 l 0.13 rows 1
        force none force_position output series_in 2.0 series_force 2.0 bus 2.0
        ring_width 0.3 ring_pitch 0.34}
}

proc valdrin::driver_check {parameters} {
    set parameters [with_defaults driver $parameters]
    dict with parameters {}

    kit_path $kit
    need_integer stages $stages 1
    if {$stages > 8} {
        error "stages = $stages is more than 8"
    }
    foreach name {taper w ratio l bus series_in series_force} {
        need_number $name [set $name]
    }
    foreach {name low high} {taper 1 10 ratio 0.5 5 series_in 1 8 series_force 1 8} {
        set value [set $name]
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "$name = $value is outside $low to $high"
        }
    }
    foreach name {w l bus} {
        on_grid $name [set $name]
    }
    need_integer fingers $fingers 1
    need_integer rows $rows 1
    if {$fingers % $rows != 0} {
        error "fingers = $fingers is not a multiple of rows = $rows"
    }
    if {$force ni {none vdd vss}} {
        error "force must be none, vdd or vss, not '$force'"
    }
    if {$force_position ni {rail output}} {
        error "force_position must be rail or output, not '$force_position'"
    }
    guard_ring_check_band ring_width $ring_width ring_pitch $ring_pitch

    # every array of the plan must be one that the switch array draws
    foreach column [driver_columns $parameters] {
        foreach side {n p} {
            if {[dict exists $column $side]} {
                switch_array_check [driver_array $parameters [dict get $column $side]]
            }
        }
    }
    return $parameters
}

# stage sizes: the nmos width of stage k is the final width over taper^(stages-k),
# in as many fingers of about w as it takes, rounded to whole rows
proc valdrin::driver_stages {parameters} {
    dict with parameters {}
    set final [expr {$w * $fingers}]
    set plan {}
    for {set k 1} {$k <= $stages} {incr k} {
        set width [expr {$final / pow($taper, $stages - $k)}]
        if {$width < 0.8 - 1e-9} {
            error "stage $k would be [format %.3f $width] um wide, below one 0.8 um finger"
        }
        set count [expr {max(1, round($width / $w))}]
        set stage_rows [expr {min($rows, $count)}]
        if {$k == 1 && $force ne "none"} {
            set stage_rows 1
        }
        set count [expr {$stage_rows * max(1, round($width / ($w * $stage_rows)))}]
        set wn [expr {5 * round($width / $count * 200.0) / 1000.0}]
        set wp [expr {5 * round($wn * $ratio * 200.0) / 1000.0}]
        lappend plan [dict create fingers $count rows $stage_rows wn $wn wp $wp]
    }
    return $plan
}

# net driven by stage k
proc valdrin::driver_node {k stages} {
    return [expr {$k == $stages ? "out" : "n$k"}]
}

# the gate of the first stage: a nor when the first node is held low, a nand when high
proc valdrin::driver_gate {parameters} {
    dict with parameters {}
    if {$force eq "none"} {
        return inverter
    }
    set high [expr {($force eq "vdd") == ($stages % 2 == 1)}]
    return [expr {$high ? "nand" : "nor"}]
}

# columns from left to right: a gate net with the nmos and pmos arrays under it;
# an array is {fingers rows w s d}, fingers counted over all rows
proc valdrin::driver_columns {parameters} {
    set plan [driver_stages $parameters]
    set stages [dict get $parameters stages]
    set gate [driver_gate $parameters]
    set at_rail [expr {[dict get $parameters force_position] eq "rail"}]
    set columns {}
    for {set k 1} {$k <= $stages} {incr k} {
        set stage [lindex $plan [expr {$k - 1}]]
        dict with stage {}
        set input [expr {$k == 1 ? "in" : "n[expr {$k - 1}]"}]
        set node [driver_node $k $stages]
        set n [list $fingers $rows $wn vss $node]
        set p [list $fingers $rows $wp vdd $node]
        if {$k > 1 || $gate eq "inverter"} {
            lappend columns [dict create gate $input n $n p $p]
            continue
        }

        # each device of the series pair has series_in or series_force times
        # the stage's fingers; the force device sits at the rail or at the node
        set in_count [expr {max(1, round([dict get $parameters series_in] * $fingers))}]
        set force_count [expr {max(1, round([dict get $parameters series_force] * $fingers))}]
        set width [expr {$gate eq "nor" ? $wp : $wn}]
        set rail [expr {$gate eq "nor" ? "vdd" : "vss"}]
        if {$at_rail} {
            set outer [list $force_count 1 $width $rail mid]
            set inner [list $in_count 1 $width mid $node]
        } else {
            set outer [list $in_count 1 $width $rail mid]
            set inner [list $force_count 1 $width mid $node]
        }
        set side [expr {$gate eq "nor" ? "p" : "n"}]
        set other [expr {$side eq "p" ? "n" : "p"}]
        set parallel [set $other]
        set in_column [dict create gate in $other $parallel]
        set force_column [dict create gate force $other $parallel]
        if {$at_rail} {
            dict set in_column $side $inner
            dict set force_column $side $outer
        } else {
            dict set in_column $side $outer
            dict set force_column $side $inner
        }
        lappend columns $in_column $force_column
    }
    return $columns
}

# switch array parameters of one array of a column
proc valdrin::driver_array {parameters array} {
    lassign $array fingers rows w s d
    return [dict create kit [dict get $parameters kit] w $w l [dict get $parameters l] \
        fingers [expr {$fingers / $rows}] rows $rows dummies 0 bus [dict get $parameters bus] taps rows]
}

proc valdrin::driver_device {side} {
    return [expr {$side eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
}

# metal3 along a bus from x1 to x2
proc valdrin::driver_run {x1 x2 span} {
    lassign $span y1 y2
    rect m3 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc valdrin::driver_draw {parameters} {
    set parameters [driver_check $parameters]
    dict with parameters {}
    set columns [driver_columns $parameters]
    set gate [driver_gate $parameters]
    set ring_width [to_nm $ring_width]
    set ring_pitch [to_nm $ring_pitch]

    # sizes of every array before anything is painted
    set cursor 0
    set places {}
    set n_top 0
    set p_depth 0
    foreach column $columns {
        set right 0
        set local [dict create]
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            set array [dict merge [driver_array $parameters [dict get $column $side]] \
                [list device [driver_device $side]]]
            set geometry [measure {switch_array_paint $array}]
            dict set local $side [list $array $geometry]
            lassign [dict get $geometry outline] ox1 oy1 ox2 oy2
            lassign [dict get $geometry spine] sx1
            set right [expr {max($right, $ox2)}]
            if {$side eq "n"} {
                set n_top [expr {max($n_top, $oy2)}]
            } else {
                set p_depth [expr {max($p_depth, $oy2)}]
            }
        }
        # the gate spine of every array starts at the same local x
        set x [expr {$cursor - $sx1}]
        lappend places [list $x $local]
        set cursor [expr {$x + $right + 300}]
    }
    set strap_x1 $cursor
    set strap_x2 [expr {$cursor + 1000}]
    set right_edge [expr {$strap_x2 + 300}]

    # nmos frames face up from y = 0, pmos frames face down from y_p; the rings
    # sit 0.3 um outside the arrays and 1 um apart
    set n_box [list -300 -300 $right_edge [expr {$n_top + 300}]]
    set y_p [expr {$n_top + 300 + 2 * $ring_width + 1000 + 300 + $p_depth}]
    set p_box [list -300 [expr {$y_p - $p_depth - 300}] $right_edge [expr {$y_p + 300}]]

    # arrays
    set placed {}
    foreach place $places column $columns {
        lassign $place x local
        set entry [dict create gate [dict get $column gate]]
        foreach side {n p} {
            if {![dict exists $local $side]} {
                continue
            }
            lassign [dict get $local $side] array geometry
            lassign [dict get $column $side] fingers rows width s d
            set y [expr {$side eq "n" ? 0 : $y_p}]
            set sense [expr {$side eq "n" ? 1 : -1}]
            in_frame $x $y $sense {switch_array_paint $array}
            set global [switch_array_placed $geometry $x $y $sense]
            dict set global s $s
            dict set global d $d
            dict set global frame [list $x $y $sense]
            dict set global local $geometry
            dict set entry $side $global
        }
        lappend placed $entry
    }

    # rings, with every array's bulk spine run out to both sides of its ring
    guard_ring_paint {*}$n_box p $ring_width $ring_pitch
    guard_ring_paint {*}$p_box n $ring_width $ring_pitch
    foreach entry $placed {
        foreach side {n p} box [list $n_box $p_box] {
            if {[dict exists $entry $side]} {
                lassign [dict get $entry $side bulk_x] bx1 bx2
                rect m1 $bx1 [lindex $box 1] $bx2 [lindex $box 3]
            }
        }
    }

    # sources on a rail are tied to the taps under them, and rails of
    # neighbouring columns are joined on metal2 and metal3
    set previous {n {} p {}}
    foreach entry $placed {
        foreach side {n p} rail {vss vdd} {
            if {![dict exists $entry $side]} {
                dict set previous $side {}
                continue
            }
            set array [dict get $entry $side]
            if {[dict get $array s] ne $rail} {
                dict set previous $side {}
                continue
            }
            lassign [dict get $array frame] x y sense
            in_frame $x $y $sense {switch_array_tie [dict get $array local]}
            lassign [dict get $array bus_x] dx1 ex2
            set last [dict get $previous $side]
            if {$last ne ""} {
                lassign [dict get $last bus_x] lx1 lx2
                set outer [expr {$side eq "n" ? 0 : "end"}]
                lassign [lindex [lsort -integer -index 0 [switch_array_buses $array s]] $outer] y1 y2
                rect m2 $lx2 $y1 $dx1 $y2
                rect m3 $lx2 $y1 $dx1 $y2
            }
            dict set previous $side $array
        }
    }

    # spine of each column: its own gate bars, joined across the rows
    set spines {}
    foreach entry $placed {
        set ys {}
        foreach side {n p} {
            if {[dict exists $entry $side]} {
                foreach bar [dict get $entry $side bars] {
                    lappend ys [expr {$bar - 200}] [expr {$bar + 200}]
                }
                set spine_x [dict get $entry $side spine_x]
            }
        }
        lappend spines [list $spine_x $ys]
    }

    # the first stage's gate: the parallel pair joined on its node, the
    # series pair joined through mid in the force column's spine
    set count [llength $placed]
    if {$gate ne "inverter"} {
        set side [expr {$gate eq "nor" ? "p" : "n"}]
        set other [expr {$side eq "p" ? "n" : "p"}]
        set node [driver_node 1 $stages]
        lassign $placed in_column force_column
        lassign [dict get $in_column $other bus_x] ax1 ax2
        lassign [dict get $in_column $side bus_x] sx1 sx2
        lassign [dict get $in_column $other spine_x] in_x1 in_x2
        lassign [dict get $force_column $other bus_x] bx1 bx2
        lassign [dict get $force_column $side bus_x] fx1 fx2
        lassign [dict get $force_column $other spine_x] force_x1 force_x2
        foreach span [switch_array_buses [dict get $in_column $other] d] {
            driver_run $ax2 $bx1 $span
        }
        set mid_ys {}
        if {$force_position eq "rail"} {
            # the in device is at the node, and its bus is strapped to the
            # parallel pair's bus over the in spine
            set strap_ys {}
            foreach span [concat [switch_array_buses [dict get $in_column $side] d] \
                    [switch_array_buses [dict get $in_column $other] d]] {
                driver_run $in_x1 $ax1 $span
                lappend strap_ys {*}$span
            }
            rect m3 $in_x1 [tcl::mathfunc::min {*}$strap_ys] $in_x2 [tcl::mathfunc::max {*}$strap_ys]
            foreach span [switch_array_buses [dict get $in_column $side] s] {
                driver_run $sx2 $force_x2 $span
                lappend mid_ys {*}$span
            }
            foreach span [switch_array_buses [dict get $force_column $side] d] {
                driver_run $force_x1 $fx1 $span
                lappend mid_ys {*}$span
            }
        } else {
            foreach span [switch_array_buses [dict get $in_column $side] d] {
                driver_run $sx2 $force_x2 $span
                lappend mid_ys {*}$span
            }
            foreach span [switch_array_buses [dict get $force_column $side] s] {
                driver_run $force_x1 $fx1 $span
                lappend mid_ys {*}$span
            }
        }
        set mid_y1 [tcl::mathfunc::min {*}$mid_ys]
        set mid_y2 [tcl::mathfunc::max {*}$mid_ys]
        rect m3 $force_x1 $mid_y1 $force_x2 $mid_y2
        net_label mid m3 $force_x1 $mid_y1 $force_x2 $mid_y2
    }

    # every node goes on metal3 to the spine of the column that it drives,
    # or to the output strap; the in column of a gate reaches it through the
    # force column
    set strap_ys {}
    for {set c [expr {$gate eq "inverter" ? 0 : 1}]} {$c < $count} {incr c} {
        set entry [lindex $placed $c]
        set target [expr {$c + 1 < $count ? $c + 1 : ""}]
        foreach side {n p} {
            set array [dict get $entry $side]
            if {[dict get $array d] eq "mid"} {
                continue
            }
            lassign [dict get $array bus_x] dx1 ex2
            foreach span [switch_array_buses $array d] {
                if {$target eq ""} {
                    driver_run $ex2 $strap_x2 $span
                    lappend strap_ys {*}$span
                    continue
                }
                lassign [lindex $spines $target] spine_x ys
                lassign $spine_x x1 x2
                driver_run $ex2 $x2 $span
                lassign $span y1 y2
                rect via2 [expr {$x1 + 45}] [expr {$y1 + 5}] [expr {$x2 - 45}] [expr {$y2 - 5}]
                lset spines $target 1 [concat $ys $span]
            }
        }
    }

    # spines, the output strap and the pins
    foreach spine $spines entry $placed {
        lassign $spine spine_x ys
        lassign $spine_x x1 x2
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect m2 $x1 $y1 $x2 $y2
        set net [dict get $entry gate]
        if {$net eq "in"} {
            pin in m2 $x1 $y1 $x2 $y2 1
        } elseif {$net eq "force"} {
            pin force m2 $x1 $y1 $x2 $y2 2
        } else {
            net_label $net m2 $x1 $y1 $x2 $y2
        }
    }
    set strap_y1 [tcl::mathfunc::min {*}$strap_ys]
    set strap_y2 [tcl::mathfunc::max {*}$strap_ys]
    rect m3 $strap_x1 $strap_y1 $strap_x2 $strap_y2
    pin out m3 $strap_x1 $strap_y1 $strap_x2 $strap_y2 3

    # supply pins on the last source bus of each rail
    foreach side {n p} name {vss vdd} index {5 4} use {ground power} {
        foreach entry [lreverse $placed] {
            set array [dict get $entry $side]
            if {[dict get $array s] eq $name} {
                break
            }
        }
        lassign [bus_middle {*}[dict get $array bus_x]] x1 x2
        set spans [lsort -integer -index 0 [switch_array_buses $array s]]
        lassign [lindex $spans [expr {$side eq "n" ? 0 : "end"}]] y1 y2
        pin $name m3 $x1 $y1 $x2 $y2 $index $use
    }
}
