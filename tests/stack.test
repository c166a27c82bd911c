source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root lib switch_array.tcl]

# refused stacks: the build stops with a clear message and leaves nothing
foreach {name pattern} {
    stk_cascode_two.tcl     {cascode must be 0 or 1, not '2'}
    stk_cascode_word.tcl    {cascode must be 0 or 1, not 'yes'}
    stk_pmos.tcl            {cascode is drawn for sg13_lv_nmos only}
    stk_bus_narrow.tcl      {bus = 1.095 um is below the 1.1 um}
    stk_reach.tcl           {20.005 um from its tap}
    stk_garbled.tcl         {expected 'key value'}
} {
    test refuse-[file rootname $name] "the build refuses $name" -body {
        set out [scratch refuse]
        file delete $out
        lassign [build_cell [case $name] $out] status output
        list $status [string match *$pattern* $output] [file exists $out]
    } -result {1 1 0}
}

test reach-limit "a finger whose far end is exactly 20 um from its tap is accepted" -body {
    dict get [valdrin::switch_array_check [dict remove [read_cell [case stk_reach_limit.tcl]] generator]] w
} -result 18.8

test plain-columns "the plain array's columns still alternate s and d" -body {
    lmap column {0 1 2 3 4 5 6} {valdrin::switch_array_column_net $column 1 4}
} -result {s s d s d s s}

test stack-columns "a stack's columns run s m d m, and an odd count ends on d" -body {
    list [lmap column {0 1 2 3 4 5 6 7} {valdrin::switch_array_column_net $column 1 3 1}] \
        [lmap gate {1 2 3 4 5 6} {valdrin::switch_array_gate_net $gate 1}]
} -result {{s s m d m s m d} {g gc gc g g gc}}

# each device of a stack by its terminals: the switch from s to m on g,
# the cascode from m to d on gc, and dummies with their gate on the bulk
proc kind {device} {
    lassign $device type d g s b
    set ends [lsort [list $d $s]]
    if {$g eq "g" && $ends eq {m s} && $b eq "b"} {
        return switch
    }
    if {$g eq "gc" && $ends eq {d m} && $b eq "b"} {
        return cascode
    }
    if {$g eq "b" && $d eq $s && $d in {s d} && $b eq "b"} {
        return dummy
    }
    return other
}

foreach cell [list [file join $root cells stack_ref.tcl] [case stk_two_rows.tcl] [case stk_ring_three.tcl]] {
    set name [file rootname [file tail $cell]]
    set parameters [valdrin::switch_array_check [dict remove [read_cell $cell] generator]]
    dict with parameters {}
    set out [scratch $name]
    lassign [build_cell $cell $out] status output
    set back [readback [file join $out $name.mag]]
    set kinds [dict create switch {} cascode {} dummy {} other {}]
    foreach device [dict get $back devices] {
        dict lappend kinds [kind $device] $device
    }

    test build-$name "$name builds and is clean in magic's rules" -body {
        list $status [dict get $back drc]
    } -result {0 0}

    test ports-$name "$name has the ports of a stack, in its netlist's order" -body {
        dict get $back ports
    } -result {d g gc m s b}

    test counts-$name "$name has fingers times rows of each device and its dummies, and nothing else" -body {
        lmap kind {switch cascode dummy other} {llength [dict get $kinds $kind]}
    } -result [list [expr {$fingers * $rows}] [expr {$fingers * $rows}] [expr {2 * $dummies * $rows}] 0]

    test sizes-$name "every finger of $name has the drawn w and l" -body {
        lsort -unique [lmap device [dict get $back devices] {
            list [expr {[lindex $device 5] / $w}] [expr {[lindex $device 6] / $l}]
        }]
    } -result {{1.0 1.0}}

    # the midpoint reaches nothing but the shared diffusions
    test middle-$name "m of $name joins only switch and cascode fingers" -body {
        lsort -unique [lmap device [dict get $back devices] {
            if {"m" ni [lrange $device 1 4]} continue
            kind $device
        }]
    } -result {cascode switch}
}

test ring-stk_ring_three "a stack in its ring passes the ring check" -body {
    set gds [file join $root build tests stk_ring_three stk_ring_three.gds]
    catch {exec python3 [file join $root lib ring_check.py] $gds 2>@1} output
    string match "*ring check PASS*1 closed rings*" $output
} -result 1

cleanupTests
