source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root lib switch_array.tcl]

# refused parameter files: the build stops with a clear message and leaves nothing
foreach {name pattern} {
    w_below_kit.tcl         {below the kit's minimum width of 0.15 um}
    w_below_finger.tcl      {below the minimum finger width of 0.8 um}
    w_past_tap_reach.tcl    {20.005 um from its tap}
    w_off_grid.tcl          {not a multiple of the 5 nm grid}
    w_not_number.tcl        {w must be a number}
    l_below_kit.tcl         {below the kit's minimum length of 0.13 um}
    fingers_fraction.tcl    {fingers must be an integer, not '2.5'}
    fingers_zero.tcl        {fingers must be at least 1}
    rows_zero.tcl           {rows must be at least 1}
    dummies_negative.tcl    {dummies must be at least 0}
    bus_narrow.tcl          {below the minimum bus width}
    bus_wide.tcl            {wider than 30 um}
    kit_nokit.tcl           {kit nokit is not supported}
    unknown_key.tcl         {no parameter 'width'}
    twice.tcl               {w is given twice}
    no_generator.tcl        {names no generator}
    generator_unknown.tcl   {no generator 'nosuch'}
    garbled_line.tcl        {expected 'key value'}
    garbled_brace.tcl       {expected 'key value'}
    does_not_exist.tcl      {does not exist}
} {
    test refuse-[file rootname $name] "the build refuses $name" -body {
        set out [scratch refuse]
        file delete $out
        lassign [build_cell [case $name] $out] status output
        list $status [string match *$pattern* $output] [file exists $out] \
            [glob -nocomplain -directory [file dirname $out] .work-*]
    } -result {1 1 0 {}}
}

# layouts read back: every finger and dummy where the parameters put it
foreach cell [list [file join $root cells sw_ref.tcl] [case sw_small.tcl] [case sw_single.tcl] [case sw_wide.tcl] [case sw_pmos.tcl]] {
    set name [file rootname [file tail $cell]]
    set parameters [valdrin::switch_array_check [dict remove [read_cell $cell] generator]]
    set out [scratch $name]
    lassign [build_cell $cell $out] status output

    test build-$name "$name builds" -body {
        list $status [file exists [file join $out $name.gds]]
    } -result {0 1}

    set back [readback [file join $out $name.mag]]
    dict with parameters {}

    test drc-$name "$name is clean in magic's rules" -body {
        dict get $back drc
    } -result 0

    test fingers-$name "$name has fingers times rows gates on g" -body {
        llength [dict get $back gates]
    } -result [expr {$fingers * $rows}]

    test width-$name "$name has the drawn gate width on g" -body {
        set total 0.0
        foreach device [dict get $back gates] {
            set total [expr {$total + [lindex $device 4]}]
        }
        format %.3f $total
    } -result [format %.3f [expr {$w * $fingers * $rows}]]

    test length-$name "every gate of $name has the drawn w and l" -body {
        lsort -unique [lmap device [dict get $back gates] {
            list [expr {[lindex $device 4] / $w}] [expr {[lindex $device 5] / $l}]
        }]
    } -result {{1.0 1.0}}

    # a dummy beside a drain column, as with an odd finger count, sits on d
    test dummies-$name "$name has its dummies off, both sides on one net" -body {
        list [llength [dict get $back dummies]] [lsort -unique [lmap device [dict get $back dummies] {
            lassign $device d g s b
            list [expr {$d eq $s && $d in {s d}}] $g $b
        }]]
    } -result [list [expr {2 * $dummies * $rows}] [expr {$dummies ? {{1 b b}} : {}}]]
}

cleanupTests
