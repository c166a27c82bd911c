source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root lib cross_pair.tcl]

# refused parameter files: the build stops with a clear message and leaves nothing
foreach {name pattern} {
    xp_fingers_six.tcl          {fingers = 6 cannot be common-centroid: it must be a multiple of 4}
    xp_fingers_two.tcl          {fingers must be at least 4, not 2}
    xp_fingers_fraction.tcl     {fingers must be an integer, not '8.5'}
    xp_rows_zero.tcl            {rows must be at least 1, not 0}
    xp_rows_three.tcl           {rows = 3 is more than 2}
    xp_dummies_negative.tcl     {dummies must be at least 0, not -1}
    xp_device_word.tcl          {cross_pair draws sg13_lv_nmos or sg13_lv_pmos, not 'sg13_hv_nmos'}
    xp_w_narrow.tcl             {w = 0.795 um is below the minimum finger width of 0.8 um}
    xp_w_off_grid.tcl           {w = 2.002 is not a multiple of the 5 nm grid}
    xp_w_word.tcl               {w must be a number, not 'wide'}
    xp_w_reach.tcl              {w = 15.175 um puts the far end of a finger 20.005 um from its tap}
    xp_pmos_reach.tcl           {w = 15.175 um puts the far end of a finger 20.005 um from its tap}
    xp_l_short.tcl              {l = 0.125 um is below the kit's minimum length of 0.13 um}
    xp_bus_narrow.tcl           {bus = 0.995 um is below the minimum bus width of 1.0 um}
    xp_bus_wide.tcl             {bus = 30.005 um is wider than 30 um}
    xp_latch_word.tcl           {latch must be 0 or 1, not 'yes'}
    xp_latch_pmos.tcl           {a latch takes device sg13_lv_nmos}
    xp_ratio_low.tcl            {ratio = 0.49 is outside 0.5 to 5}
    xp_ratio_high.tcl           {ratio = 5.01 is outside 0.5 to 5}
    xp_series_low.tcl           {series = 0.99 is outside 1 to 8}
    xp_series_high.tcl          {series = 8.01 is outside 1 to 8}
    xp_ring_narrow.tcl          {ring_width = 0.295 um is below the minimum ring width of 0.3 um}
    xp_ring_pitch_tight.tcl     {ring_pitch = 0.335 um is below the minimum contact pitch of 0.34 um}
    xp_kit_nokit.tcl            {kit nokit is not supported}
    xp_unknown_key.tcl          {cross_pair has no parameter 'width'}
    xp_garbled.tcl              {expected 'key value'}
    xp_does_not_exist.tcl       {does not exist}
} {
    test refuse-[file rootname $name] "the build refuses $name" -body {
        set out [scratch refuse]
        file delete $out
        lassign [build_cell [case $name] $out] status output
        list $status [string match *$pattern* $output] [file exists $out] \
            [glob -nocomplain -directory [file dirname $out] .work-*]
    } -result {1 1 0 {}}
}

# the values just inside the same limits pass the check
foreach {name parameters} {
    fingers-four        {fingers 4}
    rows-two            {fingers 4 rows 2}
    dummies-zero        {dummies 0}
    w-finger            {w 0.8}
    w-reach             {w 15.17}
    pmos-reach          {latch 1 w 5.0 ratio 3.034}
    l-kit               {l 0.13}
    bus-narrow          {bus 1.0}
    ratio-low           {latch 1 w 1.6 ratio 0.5}
    ratio-high          {latch 1 ratio 5.0}
    series-low          {latch 1 series 1.0}
    series-high         {latch 1 series 8.0}
} {
    test accept-$name "the check passes $parameters" -body {
        catch {valdrin::cross_pair_check $parameters} message
    } -result 0
}

# buses of 30 um would pass the width limit, but the gate buses then put
# the fingers past the latch-up reach
test bus-wide-reach "the widest bus is refused for its reach, not its width" -body {
    catch {valdrin::cross_pair_check {bus 30.0}} message
    list [string match {*past the 20 um latch-up limit} $message] [string match {*wider than*} $message]
} -result {1 0}

# a common-centroid pattern: as many a as b units, at the same mean position
proc pattern_centroids {fingers rows} {
    set sums {a {0 0 0} b {0 0 0}}
    for {set row 0} {$row < $rows} {incr row} {
        set unit 0
        foreach device [valdrin::cross_pair_pattern $fingers $rows $row] {
            lassign [dict get $sums $device] count x y
            dict set sums $device [list [incr count] [expr {$x + $unit}] [expr {$y + $row}]]
            incr unit
        }
    }
    return [dict map {device sum} $sums {
        lassign $sum count x y
        list $count [expr {double($x) / $count}] [expr {double($y) / $count}]
    }]
}

test pattern "every allowed size puts a and b units at the same centroid" -body {
    set problems {}
    foreach rows {1 2} {
        for {set fingers 4} {$fingers <= 64} {incr fingers 4} {
            set centroids [pattern_centroids $fingers $rows]
            if {[dict get $centroids a] ne [dict get $centroids b] || [lindex [dict get $centroids a] 0] != $fingers / 2} {
                lappend problems "$fingers fingers in $rows rows: $centroids"
            }
        }
    }
    set problems
} -result {}

# one pair of a built cell against its parameters; the source net is s in a
# pair and sn or sp in a latch, and the bulk is b or the rail
proc check_pair {devices type source bulk fingers rows dummies} {
    set problems {}
    set sums {a {} b {}}
    set dummy_count 0
    foreach device $devices {
        lassign $device kind x y nets
        if {$kind ne $type} {
            continue
        }
        lassign $nets device_bulk gate one two
        set pair [lsort [list $one $two]]
        if {$gate eq "db" && $pair eq [lsort [list da $source]]} {
            set name a
        } elseif {$gate eq "da" && $pair eq [lsort [list db $source]]} {
            set name b
        } elseif {$gate eq $bulk && $one eq $source && $two eq $source} {
            incr dummy_count
            continue
        } else {
            continue
        }
        if {$device_bulk ne $bulk} {
            lappend problems "$kind $name has its bulk on $device_bulk"
        }
        dict lappend sums $name [list $x $y]
    }
    foreach name {a b} {
        if {[llength [dict get $sums $name]] != $fingers} {
            lappend problems "$type $name has [llength [dict get $sums $name]] fingers, not $fingers"
        }
    }
    if {$dummy_count != 2 * $dummies * $rows} {
        lappend problems "$type has $dummy_count dummies, not [expr {2 * $dummies * $rows}]"
    }
    if {[llength [dict get $sums a]] && [llength [dict get $sums b]]} {
        foreach axis {0 1} label {x y} {
            set centre {}
            foreach name {a b} {
                set values [lmap point [dict get $sums $name] {lindex $point $axis}]
                lappend centre [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
            }
            set offset [expr {abs([lindex $centre 0] - [lindex $centre 1])}]
            if {$offset > 5} {
                lappend problems "$type centroids of a and b are [format %.1f $offset] nm apart in $label"
            }
        }
    }
    return $problems
}

# the width and length that magic read for every transistor of a kind
proc sizes {back kind} {
    set found {}
    foreach device [dict get $back read] {
        lassign $device type d g s b w l
        if {"sg13_lv_${type}mos" eq $kind} {
            lappend found [list $w $l]
        }
    }
    return [lsort -unique $found]
}

# nets that the devices touching a net take it to: every device with a
# terminal on the net, as kind, gate and the other terminal
proc neighbours {devices net} {
    set found {}
    foreach device $devices {
        lassign $device kind x y nets
        lassign $nets bulk gate one two
        if {$one eq $net} {
            lappend found [list $kind $gate $two]
        } elseif {$two eq $net} {
            lappend found [list $kind $gate $one]
        }
    }
    return [lsort -unique $found]
}

# pairs: the pair and its dummies, each gate on the other's drain, the centroids
foreach cell [list [file join $root cells xpair_ref.tcl] [case xp_pmos_one_row.tcl]] {
    set name [file rootname [file tail $cell]]
    set parameters [valdrin::cross_pair_check [dict remove [read_cell $cell] generator]]
    dict with parameters {}
    set back [placed_devices $cell]
    set devices [dict get $back devices]

    test drc-$name "$name is clean in magic's rules" -body {
        dict get $back drc
    } -result 0

    test pair-$name "$name has equal common-centroid devices, each gate on the other's drain, and its dummies" -body {
        check_pair $devices $device s b $fingers $rows $dummies
    } -result {}

    test sizes-$name "$name has fingers of the drawn width and length" -body {
        sizes $back $device
    } -result [list [list [expr {$w + 0}] [expr {$l + 0}]]]

    test nets-$name "$name has nothing on da and db but the pair" -body {
        list [neighbours $devices da] [neighbours $devices db]
    } -result [list [list [list $device db s]] [list [list $device da s]]]

    test ring-$name "$name passes the ring check" -body {
        set gds [file join $root build tests placed-$name $name.gds]
        catch {exec python3 [file join $root lib ring_check.py] $gds 2>@1} output
        string match "*ring check PASS*1 closed rings*" $output
    } -result 1
}

# latches: both pairs, and each pair's sources reach their rail only
# through the series device of the disable
foreach cell [list [file join $root cells latch_ref.tcl] [case lt_two_rows.tcl]] {
    set name [file rootname [file tail $cell]]
    set parameters [valdrin::cross_pair_check [dict remove [read_cell $cell] generator]]
    dict with parameters {}
    set back [placed_devices $cell]
    set devices [dict get $back devices]
    set wp [valdrin::cross_pair_pmos_width $w $ratio]
    set count [expr {round($series * $fingers)}]

    test drc-$name "$name is clean in magic's rules" -body {
        dict get $back drc
    } -result 0

    test pairs-$name "$name has both pairs common-centroid, each gate on the other's drain" -body {
        concat [check_pair $devices sg13_lv_nmos sn vss $fingers $rows $dummies] \
            [check_pair $devices sg13_lv_pmos sp vdd $fingers $rows $dummies]
    } -result {}

    test series-$name "$name opens both supply paths through its disable devices" -body {
        list [neighbours $devices sn] [neighbours $devices sp]
    } -result [list \
        [list {sg13_lv_nmos da db} {sg13_lv_nmos db da} {sg13_lv_nmos disable_n vss} {*}[expr {$dummies ? {{sg13_lv_nmos vss sn}} : {}}]] \
        [list {sg13_lv_pmos da db} {sg13_lv_pmos db da} {sg13_lv_pmos disable vdd} {*}[expr {$dummies ? {{sg13_lv_pmos vdd sp}} : {}}]]]

    test disable-$name "$name has the planned fingers in each disable device" -body {
        set found {}
        foreach gate {disable_n disable} {
            set fingers_found 0
            foreach device $devices {
                if {[lindex $device 3 1] eq $gate} {
                    incr fingers_found
                }
            }
            lappend found $fingers_found
        }
        set found
    } -result [list $count $count]

    test rails-$name "$name has no latch node on a rail" -body {
        list [neighbours $devices vss] [neighbours $devices vdd]
    } -result {{{sg13_lv_nmos disable_n sn}} {{sg13_lv_pmos disable sp}}}

    test ring-$name "$name passes the ring check with two rings" -body {
        set gds [file join $root build tests placed-$name $name.gds]
        catch {exec python3 [file join $root lib ring_check.py] $gds 2>@1} output
        string match "*ring check PASS*2 closed rings*" $output
    } -result 1
}

cleanupTests
