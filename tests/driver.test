source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root lib driver.tcl]

# refused parameter files: the build stops with a clear message and leaves nothing
foreach {name pattern} {
    drv_stages_zero.tcl         {stages must be at least 1}
    drv_stages_nine.tcl         {stages = 9 is more than 8}
    drv_stages_fraction.tcl     {stages must be an integer, not '2.5'}
    drv_taper_low.tcl           {taper = 0.99 is outside 1 to 10}
    drv_taper_high.tcl          {taper = 10.01 is outside 1 to 10}
    drv_w_narrow.tcl            {below the minimum finger width of 0.8 um}
    drv_w_off_grid.tcl          {w = 1.002 is not a multiple of the 5 nm grid}
    drv_w_word.tcl              {w must be a number}
    drv_ratio_low.tcl           {ratio = 0.49 is outside 0.5 to 5}
    drv_ratio_high.tcl          {ratio = 5.01 is outside 0.5 to 5}
    drv_fingers_zero.tcl        {fingers must be at least 1}
    drv_rows_zero.tcl           {rows must be at least 1}
    drv_rows_uneven.tcl         {fingers = 9 is not a multiple of rows = 2}
    drv_force_word.tcl          {force must be none, vdd or vss, not 'high'}
    drv_position_word.tcl       {force_position must be rail or output, not 'middle'}
    drv_series_in_low.tcl       {series_in = 0.99 is outside 1 to 8}
    drv_series_force_high.tcl   {series_force = 8.01 is outside 1 to 8}
    drv_l_short.tcl             {below the kit's minimum length}
    drv_bus_narrow.tcl          {below the minimum bus width}
    drv_ring_narrow.tcl         {ring_width = 0.295 um is below the minimum ring width}
    drv_ring_pitch_tight.tcl    {ring_pitch = 0.335 um is below the minimum contact pitch}
    drv_stage_narrow.tcl        {stage 1 would be 0.500 um wide, below one 0.8 um finger}
    drv_pmos_reach.tcl          {past the 20 um latch-up limit}
    drv_kit_nokit.tcl           {kit nokit is not supported}
    drv_unknown_key.tcl         {driver has no parameter 'width'}
    drv_garbled.tcl             {expected 'key value'}
    drv_does_not_exist.tcl      {does not exist}
} {
    test refuse-[file rootname $name] "the build refuses $name" -body {
        set out [scratch refuse]
        file delete $out
        lassign [build_cell [case $name] $out] status output
        list $status [string match *$pattern* $output] [file exists $out] \
            [glob -nocomplain -directory [file dirname $out] .work-*]
    } -result {1 1 0 {}}
}

# every transistor that magic read back: kind, gate, the two other nets in order, bulk, width
proc transistors {back} {
    lmap device [dict get $back devices] {
        lassign $device kind d g s b w
        list $kind $g [lsort [list $d $s]] $b $w
    }
}

# total width of each group of parallel fingers, keyed by kind, gate and the other nets
proc groups {devices} {
    set totals [dict create]
    foreach device $devices {
        lassign $device kind g pair b w
        set key [list $kind $g $pair]
        if {![dict exists $totals $key]} {
            dict set totals $key 0.0
        }
        dict set totals $key [expr {[dict get $totals $key] + $w}]
    }
    return [dict map {key value} $totals {format %.3f $value}]
}

# the same groups as the generator's plan puts them
proc planned {parameters} {
    set totals [dict create]
    foreach column [valdrin::driver_columns $parameters] {
        foreach side {n p} {
            if {[dict exists $column $side]} {
                lassign [dict get $column $side] fingers rows w s d
                dict set totals [list $side [dict get $column gate] [lsort [list $s $d]]] \
                    [format %.3f [expr {$fingers * $w}]]
            }
        }
    }
    return $totals
}

# nmos width of stage k from the parameters alone, as the taper asks
proc tapered {parameters k} {
    dict with parameters {}
    return [expr {$w * $fingers / pow($taper, $stages - $k)}]
}

foreach cell [list [file join $root cells drv_ref.tcl] [case drv_four.tcl] [case drv_nand.tcl] [case drv_plain.tcl]] {
    set name [file rootname [file tail $cell]]
    set parameters [valdrin::driver_check [dict remove [read_cell $cell] generator]]
    set out [scratch $name]
    lassign [build_cell $cell $out] status output

    test build-$name "$name builds" -body {
        list $status [file exists [file join $out $name.gds]]
    } -result {0 1}

    set back [readback [file join $out $name.mag]]
    set devices [transistors $back]
    dict with parameters {}
    set gate [valdrin::driver_gate $parameters]

    test drc-$name "$name is clean in magic's rules" -body {
        dict get $back drc
    } -result 0

    test rings-$name "$name passes the ring check" -body {
        set status [catch {exec python3 [file join $root lib ring_check.py] [file join $out $name.gds]} result]
        list $status [regexp {ring check PASS: .*: 2 closed rings} $result]
    } -result {0 1}

    test plan-$name "$name has exactly the planned finger groups" -body {
        set have [groups $devices]
        set want [planned $parameters]
        list [expr {[lsort [dict keys $have]] eq [lsort [dict keys $want]]}] \
            [lsort -unique [lmap key [dict keys $want] {expr {[dict exists $have $key] && [dict get $have $key] == [dict get $want $key]}}]]
    } -result {1 1}

    test bulk-$name "every nmos of $name sits on vss and every pmos on vdd" -body {
        lsort -unique [lmap device $devices {list [lindex $device 0] [lindex $device 3]}]
    } -result {{n vss} {p vdd}}

    # stage k drives its node; its nmos is the device on that node with the stage's input
    test stages-$name "$name has $stages stages, each as wide as the taper asks to the 5 nm grid" -body {
        set widths {}
        for {set k 1} {$k <= $stages} {incr k} {
            set node [valdrin::driver_node $k $stages]
            set input [expr {$k == 1 ? "in" : "n[expr {$k - 1}]"}]
            set total 0.0
            foreach device $devices {
                lassign $device kind g pair b w
                if {$kind eq "n" && $g eq $input && ($node in $pair || "mid" in $pair)} {
                    set total [expr {$total + $w}]
                }
            }
            # a nand's series in device is series_in times the stage's width
            if {$k == 1 && $gate eq "nand"} {
                set total [expr {$total / $series_in}]
            }
            # each finger is rounded to the grid, by at most 2.5 nm
            set count [dict get [lindex [valdrin::driver_stages $parameters] [expr {$k - 1}]] fingers]
            set slack [expr {0.0025 * $count + 0.001}]
            lappend widths [expr {abs($total - [tapered $parameters $k]) <= $slack}]
        }
        list [llength $widths] [lsort -unique $widths]
    } -result [list $stages 1]

    if {$gate ne "inverter"} {
        set side [expr {$gate eq "nor" ? "p" : "n"}]
        set rail [expr {$gate eq "nor" ? "vdd" : "vss"}]
        set node [valdrin::driver_node 1 $stages]
        test series-$name "$name has its force device at the $force_position side of the series pair" -body {
            set force_pair {}
            set in_pair {}
            foreach device $devices {
                lassign $device kind g pair
                if {$kind eq $side && "mid" in $pair} {
                    lappend [expr {$g eq "force" ? "force_pair" : "in_pair"}] $pair
                }
            }
            list [lsort -unique $force_pair] [lsort -unique $in_pair]
        } -result [if {$force_position eq "rail"} {
            list [list [lsort [list $rail mid]]] [list [lsort [list mid $node]]]
        } else {
            list [list [lsort [list mid $node]]] [list [lsort [list $rail mid]]]
        }]
    }

    test pins-$name "$name has the pins of its gate" -body {
        lsort [dict get $back ports]
    } -result [lsort [concat in out vdd vss [expr {$force eq "none" ? "" : "force"}]]]
}

cleanupTests
