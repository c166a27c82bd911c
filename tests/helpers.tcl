package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK) ihp-sg13g2
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc scratch {name} {
    set path [file join $::root build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# build a cell file; returns the exit status and what the build printed
proc build_cell {cell outdir} {
    set status [catch {exec tclsh [file join $::root lib build.tcl] $cell $outdir 2>@1} output]
    return [list $status $output]
}

# magic's own drc count and the transistors extracted from a layout
proc readback {mag} {
    set work [scratch readback-[file rootname [file tail $mag]]]
    set script [file join $work run.tcl]
    set handle [open $script w]
    puts $handle [list set mag [file normalize $mag]]
    puts $handle [list set work $work]
    puts $handle [list source [file join $::root tests readback.tcl]]
    close $handle
    set log [exec magic -dnull -noconsole -rcfile $::rcfile $script </dev/null 2>@1]
    if {![regexp -line {^readback drc (\d+)$} $log -> drc]} {
        error "magic printed no drc count:\n$log"
    }
    # a switch array's gates are on g and its dummies on the bulk; every
    # transistor is also listed with its kind (n or p) under devices
    set result [dict create drc $drc gates {} dummies {} devices {} ports {}]
    set handle [open [file join $work readback.spice]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} {
            dict set result ports $ports
        }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sg13_lv_([np])mos .*\mw=([0-9.]+)u l=([0-9.]+)u} $line -> d g s b kind w l]} {
            continue
        }
        dict lappend result devices [list $kind $d $g $s $b $w $l]
        dict lappend result [expr {$g eq "g" ? "gates" : "dummies"}] [list $d $g $s $b $w $l]
    }
    close $handle
    return $result
}

# a bench deck run at the typical corner, its title line replaced by the
# models and the given lines; returns what ngspice printed
proc bench_deck {deck tag lines} {
    set name [file rootname [file tail $deck]]
    set work [scratch bench-$name-$tag]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
    set handle [open $deck]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open [file join $work run.sp] w]
    puts $handle "* $name bench, $tag"
    puts $handle ".lib cornerMOSlv.lib mos_tt"
    puts $handle [join $lines \n]
    puts $handle [join $body \n]
    close $handle
    catch {exec sh -c "cd [list $work] && ngspice -b run.sp" 2>@1} log
    return $log
}

# every value printed under a name, in order; none when there is no number
proc figures {log name} {
    return [lmap {line value} [regexp -all -inline -line "^$name = (\\S*)\$" $log] {
        expr {[string is double -strict $value] ? $value : "none"}
    }]
}

# the one value printed under a name, or none when there is not exactly one
proc figure {log name} {
    set values [figures $log $name]
    return [expr {[llength $values] == 1 ? [lindex $values 0] : "none"}]
}

# devices of a built cell as magic extracts them, with the position of each,
# and as readback lists them under read, with their sizes;
# a .ext line holds the lower left of the device's first tile and its nets in quotes
proc placed_devices {cell} {
    set out [scratch placed-[file rootname [file tail $cell]]]
    lassign [build_cell $cell $out] status output
    if {$status} {
        error "build failed: $output"
    }
    set mag [file join $out [file rootname [file tail $cell]].mag]
    set back [readback $mag]
    set handle [open [file rootname $mag].ext]
    set text [read $handle]
    close $handle
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $text -> scale]} {
        error "no scale line in the extraction"
    }
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) } $line -> type x y]} {
            continue
        }
        set nets [lmap quoted [regexp -all -inline {"[^"]*"} $line] {string trim $quoted \"}]
        # nanometres: the scale is in units of 10 nm
        lappend devices [list $type [expr {$x * $scale * 10}] [expr {$y * $scale * 10}] $nets]
    }
    return [dict create drc [dict get $back drc] devices $devices read [dict get $back devices]]
}

# mismatch parameters of the kit's lv devices, each the sigma of one draw
proc mismatch_parameters {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach kind {nmos pmos} {
        foreach name {delvto factuo dl dw} {
            if {![regexp -line "^\\.param sg13g2_lv_${kind}_${name}_mm\\s*=\\s*(\\S+)" $text -> value]} {
                error "$path gives no $name mismatch for $kind"
            }
            dict set found $kind $name $value
        }
    }
    return $found
}

# device lines of a netlist: name d g s b model w l ng, lengths in um
proc netlist_devices {path} {
    set handle [open $path]
    set devices {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)$} $line \
                -> name d g s b model w l ng]} {
            lappend devices [list $name $d $g $s $b $model $w $l $ng]
        }
    }
    close $handle
    if {![llength $devices]} {
        error "$path has no device lines"
    }
    return $devices
}

# a netlist with one device changed: a gate offset in volts, a width
# factor, a length step in um
proc moved_netlist {header devices target gate_shift width_factor length_step} {
    set lines [list $header]
    foreach device $devices {
        lassign $device name d g s b model w l ng
        if {$name eq $target} {
            if {$gate_shift != 0} {
                lappend lines "V$name $g ${name}_gate $gate_shift"
                set g ${name}_gate
            }
            set w [expr {$w * $width_factor}]
            set l [expr {$l + $length_step}]
        }
        lappend lines [format "%s %s %s %s %s %s w=%.6fu l=%.6fu ng=%d" $name $d $g $s $b $model $w $l $ng]
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# bound of the pair's mismatch sigma against its estimate: a device lost
# from either side moves the ratio by sqrt(2), which must fail from the
# observed 1.05, so the bound is below 1.05 * sqrt(2) and 1.414 / 1.05
set xpair_spread_factor 1.3

# 1 if measured is within a factor of factor of expected, either way
proc within_factor {measured expected factor} {
    expr {$measured >= $expected / $factor && $measured <= $expected * $factor}
}

# a file of the last rflib sign-off's record, which must exist
proc signoff_record {args} {
    set path [file join $::root build signoff rflib {*}$args]
    if {![file exists $path]} {
        error "$path is missing: the record of 'signoff run signoff/rflib.toml' is made by 'make signoff'"
    }
    return $path
}

# sigma of a 3sigma row from the bounds that signoff wrote for it
proc signoff_sigma {path row} {
    if {![file exists $path]} {
        error "$path is missing: the record of 'signoff run signoff/rflib.toml' is made by 'make signoff'"
    }
    set handle [open $path]
    set bounds {}
    foreach line [split [read $handle] \n] {
        if {[string match "$row,*" $line]} {
            set fields [split $line ,]
            lappend bounds [lindex $fields end-2]
        }
    }
    close $handle
    if {[llength $bounds] != 2 || ![string is double -strict [lindex $bounds 0]] || ![string is double -strict [lindex $bounds 1]]} {
        error "$path holds no pair of $row bounds: $bounds"
    }
    return [expr {abs([lindex $bounds 1] - [lindex $bounds 0]) / 6.0}]
}
