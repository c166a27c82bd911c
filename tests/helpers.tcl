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
