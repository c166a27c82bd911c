set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK) ihp-sg13g2
set work [file join $root build study latch_role]
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

# models, temperature and vdd
set corners {
    tt {mos_tt 27 1.2}
    ss {mos_ss 85 1.14}
    ff {mos_ff -40 1.26}
}

# lon delay and width of the out_n chain's final inverter
set cases {
    exact  {0 1}
    skew   {10p 1}
    narrow {0 0.95}
}

# latch nmos width per device in um, and its fingers
set sizes {2 1 5 2 10 5 20 10 40 20}

# widths also run at ss and ff, and the one whose disabled current is reported
set candidates {10 20}
set recommended 20

# cpu seconds of every reaped child, ngspice included
proc child_seconds {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    set fields [string range $stat [expr {[string last ) $stat] + 2}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# drv_ref renamed to drv_n, with every device on out scaled in width
proc driver_copy {file scale} {
    set handle [open [file join $::root spice drv_ref.spice]]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^X\w+ out } $line] && [regexp {w=([0-9.]+)u} $line -> width]} {
            regsub {w=[0-9.]+u} $line "w=[expr {$width * $scale}]u" line
        }
        lappend lines [string map {".subckt drv_ref " ".subckt drv_n "} $line]
    }
    close $handle
    set handle [open $file w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# one ngspice process in a folder of its own, the deck's title line replaced
# by the models, temperature and parameters
proc simulate {name models parameters {scale 1}} {
    lassign $models mos temperature vdd
    set folder [file join $::work $name]
    file mkdir $folder
    file copy $::spiceinit $folder
    file copy [file join $::root spice drv_ref.spice] $folder
    driver_copy [file join $folder drv_n.spice] $scale
    set handle [open [file join $::root study latch_role.sp]]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle "* latch role, $name"
    puts $handle ".lib cornerMOSlv.lib $mos"
    puts $handle ".temp $temperature"
    puts $handle ".param vdd=$vdd $parameters"
    puts $handle [join $body \n]
    close $handle

    catch {exec sh -c "cd [list $folder] && ngspice -b run.sp" 2>@1} log
    set handle [open [file join $folder ngspice.log] w]
    puts $handle $log
    close $handle
    set figures [dict create run $name]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    if {[dict size $figures] == 1} {
        error "$name printed no figures:\n$log"
    }
    return $figures
}

# both chains on the lo, with the latch placed or not
proc drive {corner case latch width fingers} {
    lassign [dict get $::cases $case] skew scale
    set name $corner-$case-[expr {$latch ? "latch$width" : "none"}]
    set parameters "mode=1 with_latch=$latch width=${width}u fingers=$fingers skew=$skew gate_load=1"
    return [simulate $name [dict get $::corners $corner] $parameters $scale]
}

file delete -force $work
file mkdir $work
set start [child_seconds]

# chains
set rows {}
foreach corner [dict keys $corners] {
    foreach case [dict keys $cases] {
        # ngspice fails on the deck without width and fingers, even with no latch placed
        set bare [drive $corner $case 0 2 1]
        lappend rows [list $corner $case - $bare $bare]
        foreach {width fingers} $sizes {
            if {$corner ne "tt" && $width ni $candidates} {
                continue
            }
            lappend rows [list $corner $case $width [drive $corner $case 1 $width $fingers] $bare]
        }
    }
}

# regeneration into the switch gates and into 20 fF
set regeneration {}
foreach corner [dict keys $corners] {
    foreach {width fingers} $sizes {
        if {$corner ne "tt" && $width ni $candidates} {
            continue
        }
        set times {}
        foreach {load gate} {gate 1 cap 0} {
            set figures [simulate $corner-regeneration-$load-latch$width [dict get $corners $corner] \
                "mode=2 with_latch=1 width=${width}u fingers=$fingers skew=0 gate_load=$gate"]
            lappend times [dict get $figures regeneration_ps]
        }
        lappend regeneration [list $corner $width {*}$times]
    }
}

# disabled latch with both nodes at vdd, every corner at 27 C
set disabled {}
foreach corner [dict keys $corners] {
    set models [lreplace [dict get $corners $corner] 1 1 27]
    set figures [simulate $corner-disabled-latch$recommended $models \
        "mode=3 with_latch=1 width=${recommended}u fingers=[dict get $sizes $recommended] skew=0 gate_load=0"]
    lappend disabled [list $corner [lindex $models 2] $figures]
}
set seconds [expr {[child_seconds] - $start}]

# tables
set text {}
lappend text "generated by: tclsh study/latch_role.tcl (from the repository root, PDK=ihp-sg13g2, PDK_ROOT=$::env(PDK_ROOT))"
lappend text ""
lappend text "two drv_ref chains at 2.45 GHz into 700 um switch gates, tt at 27 C and 1.2 V, ss at 85 C and 1.14 V, ff at -40 C and 1.26 V"
lappend text "cases: exact (lon the complement of lop), skew (lon 10 ps late), narrow (out_n chain's final inverter 5 % narrower)"
lappend text "latch width is per nmos of the pair, with pmos twice that, and each series device twice its pair's device"
lappend text "skew is out_n falling less out_p rising at vdd/2, duty errors are the high time over two settled periods less 50 %"
lappend text "power is drawn from vdd by both chains and the latch, and the series currents are peaks over the same two periods"
lappend text [format "%-6s %-7s %8s %8s %9s %9s %9s %9s %11s %11s  %s" \
    corner case "latch um" "skew ps" "duty p %" "duty n %" "power mW" "added mW" "series n mA" "series p mA" run]
foreach row $rows {
    lassign $row corner case width figures bare
    set added [expr {[dict get $figures power_mw] - [dict get $bare power_mw]}]
    set series {- -}
    if {[dict exists $figures series_n_ma]} {
        set series [list [format %.2f [dict get $figures series_n_ma]] [format %.2f [dict get $figures series_p_ma]]]
    }
    lappend text [format "%-6s %-7s %8s %8.2f %9.3f %9.3f %9.3f %9.3f %11s %11s  %s" \
        $corner $case $width [dict get $figures skew_ps] [dict get $figures duty_p_pct] [dict get $figures duty_n_pct] \
        [dict get $figures power_mw] $added {*}$series [dict get $figures run]]
}

lappend text ""
lappend text "regeneration of the latch alone from vdd/2 +- 50 mV, time from the start of the 40 ps release of disable"
lappend text "at 50 ps to |v(da) - v(db)| = 0.9 vdd, each node loaded by one 700 um switch gate or by 20 fF"
lappend text [format "%-6s %8s %12s %12s" corner "latch um" "gate ps" "20 fF ps"]
foreach row $regeneration {
    lappend text [format "%-6s %8s %12.1f %12.1f" {*}$row]
}

lappend text ""
lappend text "latch of $recommended um disabled (disable at vdd, disable_n at 0) with both nodes held at vdd, at 27 C,"
lappend text "total current from vdd, both node sources and disable"
lappend text [format "%-6s %6s %12s  %s" corner "vdd V" "current uA" run]
foreach row $disabled {
    lassign $row corner vdd figures
    lappend text [format "%-6s %6s %12.3e  %s" $corner $vdd [dict get $figures supply_ua] [dict get $figures run]]
}

lappend text ""
set runs [expr {[llength $rows] + 2 * [llength $regeneration] + [llength $disabled]}]
lappend text [format "ngspice cpu time %.1f s in %d runs" $seconds $runs]

puts [join $text \n]
set handle [open [file join $root study latch_role.txt] w]
puts $handle [join $text \n]
close $handle
