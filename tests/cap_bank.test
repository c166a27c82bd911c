source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root lib cap_bank.tcl]

# refused parameter files: the build stops with a clear message and leaves nothing
foreach {name pattern} {
    bank_topology_word.tcl      {topology must be shunt or series, not 'ladder'}
    bank_bits_one.tcl           {bits must be at least 2, not 1}
    bank_bits_seven.tcl         {bits = 7 is more than 6}
    bank_bits_fraction.tcl      {bits must be an integer, not '2.5'}
    bank_cap_small.tcl          {cap = 1.99 um is outside 2.0 to 20.0}
    bank_cap_large.tcl          {cap = 20.01 um is outside 2.0 to 20.0}
    bank_cap_off_grid.tcl       {cap / 2 = 1.8775 is not a multiple of the 5 nm grid}
    bank_cap_word.tcl           {cap must be a number, not 'wide'}
    bank_pull_down_short.tcl    {pull_down = 0.49 um is below the kit's minimum rppd length}
    bank_pull_down_long.tcl     {pull_down = 2.64 um is longer than the 2.63 um that fits beside the switch}
    bank_switch_wide.tcl        {the unit switch is 10.825 um wide, more than the 10.5 um}
    bank_series_narrow.tcl      {w = 1.415 um leaves no room on the source bus above the bit tracks}
    bank_w_narrow.tcl           {below the minimum finger width of 0.8 um}
    bank_fingers_zero.tcl       {fingers must be at least 1, not 0}
    bank_unknown_key.tcl        {cap_bank has no parameter 'units'}
    bank_kit_nokit.tcl          {kit nokit is not supported}
    bank_garbled.tcl            {expected 'key value', got 'bits 5 6'}
    bank_does_not_exist.tcl     {does not exist}
} {
    test refuse-[file rootname $name] "the build refuses $name" -body {
        set out [scratch refuse]
        file delete $out
        lassign [build_cell [case $name] $out] status output
        list $status [string match *$pattern* $output] [file exists $out] \
            [glob -nocomplain -directory [file dirname $out] .work-*]
    } -result {1 1 0 {}}
}

# the value at each limit that is just inside it passes the check
foreach name {bank_pull_down_fits.tcl bank_switch_fits.tcl bank_series_fits.tcl} {
    test accept-[file rootname $name] "the check accepts $name" -body {
        set cell [read_cell [case $name]]
        catch {valdrin::cap_bank_check [dict remove $cell generator]}
    } -result 0
}

# bit of an inner node, or none for a rail
proc node_bit {net} {
    if {[regexp {^n[pn]?(\d)_\d+$} $net -> bit]} {
        return $bit
    }
    if {[regexp {^n[pn]?spare$} $net]} {
        return spare
    }
    return none
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# units, switches, pull-downs, centroids and dummies of a bank against its parameters
proc check_bank {cell} {
    set parameters [valdrin::cap_bank_check [dict remove [read_cell $cell] generator]]
    dict with parameters {}
    lassign [valdrin::cap_bank_grid $bits] columns rows
    set back [placed_devices $cell]
    set problems {}
    if {[dict get $back drc] != 0} {
        lappend problems "magic drc [dict get $back drc]"
    }

    set caps {}
    set dummies {}
    set switches [dict create]
    set resistors [dict create]
    foreach device [dict get $back devices] {
        lassign $device type x y nets
        switch $type {
            cap_cmim {
                lassign [lrange $nets end-1 end] top bottom
                if {$top eq "vss" && $bottom eq "vss"} {
                    lappend dummies [list $x $y]
                } else {
                    lappend caps [list $top $bottom $x $y]
                }
            }
            sg13_lv_nmos {
                lassign $nets bulk gate one two
                if {$gate ne "vss" || [node_bit $one] ne "none" || [node_bit $two] ne "none"} {
                    dict lappend switches [list $gate [lsort [list $one $two]]] $x
                }
            }
            rppd {
                lassign [lrange $nets end-1 end] one two
                dict lappend resistors [lsort [list $one $two]] $x
            }
        }
    }

    # each unit: a capacitor from each drain, the unit's fingers on its bit
    set nodes [dict create]
    foreach cap $caps {
        lassign $cap top bottom x y
        dict lappend nodes $bottom $top
    }
    set units [dict create]
    dict for {node tops} $nodes {
        set bit [node_bit $node]
        if {$topology eq "shunt"} {
            if {[lsort $tops] ne {outn outp}} {
                lappend problems "$node has capacitors to $tops"
            }
            set key [list [expr {$bit eq "spare" ? "vss" : "b$bit"}] [lsort [list $node vss]]]
            dict lappend units $bit $node
        } else {
            set want [expr {[string index $node 1] eq "p" ? "outp" : "outn"}]
            if {$tops ne $want} {
                lappend problems "$node has capacitors to $tops"
            }
            if {[string index $node 1] eq "n"} {
                continue
            }
            set partner nn[string range $node 2 end]
            set key [list [expr {$bit eq "spare" ? "vss" : "b$bit"}] [lsort [list $node $partner]]]
            dict lappend units $bit $node
            foreach end [list $node $partner] {
                if {![dict exists $resistors [lsort [list $end vss]]] \
                        || [llength [dict get $resistors [lsort [list $end vss]]]] != 1} {
                    lappend problems "$end has no single pull-down"
                }
            }
        }
        if {![dict exists $switches $key] || [llength [dict get $switches $key]] != $fingers} {
            lappend problems "$node has no switch of $fingers fingers on [lindex $key 0]"
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set count [expr {[dict exists $units $bit] ? [llength [dict get $units $bit]] : 0}]
        if {$count != (1 << $bit)} {
            lappend problems "bit $bit has $count units"
        }
    }
    if {![dict exists $units spare] || [llength [dict get $units spare]] != 1} {
        lappend problems "no single spare unit"
    }

    # centroids: the mean of all active capacitors is the centre; the slot grid's
    # steps are two capacitor pitches across and one row pitch up
    set xs [lsort -real -unique [lmap cap $caps {lindex $cap 2}]]
    set ys [lsort -real -unique [lmap cap $caps {lindex $cap 3}]]
    set step_x [expr {2 * ([lindex $xs 1] - [lindex $xs 0])}]
    set step_y [expr {[lindex $ys 1] - [lindex $ys 0]}]
    set centre_x [mean [lmap cap $caps {lindex $cap 2}]]
    set centre_y [mean [lmap cap $caps {lindex $cap 3}]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set mine [lmap cap $caps {expr {[node_bit [lindex $cap 1]] eq $bit ? $cap : [continue]}}]
        set dx [expr {abs([mean [lmap cap $mine {lindex $cap 2}]] - $centre_x)}]
        set dy [expr {abs([mean [lmap cap $mine {lindex $cap 3}]] - $centre_y)}]
        set limit_x [expr {$bit == 0 ? $step_x : 5}]
        set limit_y [expr {$bit == 0 ? $step_y : 5}]
        if {$dx > $limit_x || $dy > $limit_y} {
            lappend problems "bit $bit centroid is [format %.0f $dx] nm, [format %.0f $dy] nm from the centre"
        }
    }

    # dummies: a ring one capacitor wide around the active capacitors
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    set pitch_x [expr {$step_x / 2}]
    set ring {}
    for {set column -1} {$column <= 2 * $columns} {incr column} {
        set x [expr {$x1 + $column * $pitch_x}]
        lappend ring [list $x [expr {$y1 - $step_y}]] [list $x [expr {$y2 + $step_y}]]
    }
    foreach y $ys {
        lappend ring [list [expr {$x1 - $pitch_x}] $y] [list [expr {$x2 + $pitch_x}] $y]
    }
    set found [lsort [lmap dummy $dummies {format %.0f,%.0f {*}$dummy}]]
    set wanted [lsort [lmap place $ring {format %.0f,%.0f {*}$place}]]
    if {$found ne $wanted} {
        lappend problems "dummies at [llength $found] places, not the [llength $wanted] of the ring"
    }
    return $problems
}

foreach name {bank_ref.tcl bank_shunt_small.tcl bank_series_ref.tcl bank_series_small.tcl} {
    set cell [expr {$name eq "bank_ref.tcl" ? [file join $root cells $name] : [case $name]}]
    test readback-[file rootname $name] "$name reads back as its parameters say" -body {
        check_bank $cell
    } -result {}
}

# a generator that put a unit of bit 3 on bit 4 would move both centroids and counts
test readback-assign "the slot plan gives every bit its count and pairs about the centre" -body {
    set problems {}
    foreach bits {2 3 4 5 6} {
        lassign [valdrin::cap_bank_grid $bits] columns rows
        set slots [valdrin::cap_bank_assign $bits]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set count [llength [lmap {slot value} $slots {expr {$value eq $bit ? 1 : [continue]}}]]
            if {$count != (1 << $bit)} {
                lappend problems "$bits bits: bit $bit has $count slots"
            }
        }
        if {[dict size $slots] != $columns * $rows} {
            lappend problems "$bits bits: [dict size $slots] slots filled"
        }
    }
    set problems
} -result {}

# the kit's magic rules write EXTBlock (111/0) from rsil only, so an rppd drawn by
# the kit's own procedure reaches GDS without it and sign-off LVS finds no resistor
test series-extblock "every rppd body of a series bank is under EXTBlock in its GDS" -body {
    set out [scratch bank-extblock]
    lassign [build_cell [case bank_series_small.tcl] $out] status output
    set gds [file join $out bank_series_small.gds]
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer):
    index = layout.find_layer(layer, 0)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
bodies = region(128)
print(len(bodies), len(bodies - region(111)))
}
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    lassign [exec $python -c $script $gds] count bare
    list [expr {$count > 0}] $bare
} -result {1 0}

cleanupTests
