namespace eval valdrin {
    variable kits {ihp-sg13g2}
    # where a generator's own frame lands in the cell: x shift, y shift, y sense
    variable frame {0 0 1}
    # zero while a generator only measures what it would draw
    variable painting 1
}

# coordinates are integer nanometres, so every edge stays on the 5 nm grid
proc valdrin::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# a rectangle in the current frame, as cell coordinates
proc valdrin::placed {x1 y1 x2 y2} {
    variable frame
    lassign $frame dx dy sense
    if {$sense > 0} {
        return [list [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]
    }
    return [list [expr {$dx + $x1}] [expr {$dy - $y2}] [expr {$dx + $x2}] [expr {$dy - $y1}]]
}

# runs a drawing script with its frame moved to x, y and, for a sense of -1, mirrored in y
proc valdrin::in_frame {x y sense script} {
    variable frame
    set saved $frame
    set frame [list $x $y $sense]
    catch {uplevel 1 $script} result options
    set frame $saved
    return -options $options $result
}

proc valdrin::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    foreach v [list $x1 $y1 $x2 $y2] {
        if {$v % 5 != 0} {
            error "$layer edge $v nm is off the 5 nm grid"
        }
    }
    variable painting
    if {!$painting} {
        return
    }
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# runs a drawing script that paints nothing, for the geometry that it returns
proc valdrin::measure {script} {
    variable painting
    set saved $painting
    set painting 0
    catch {uplevel 1 $script} result options
    set painting $saved
    return -options $options $result
}

proc valdrin::pin {name layer x1 y1 x2 y2 index {use signal}} {
    variable painting
    if {!$painting} {
        return
    }
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
    port use $use
    port class bidirectional
}

# a net name on a shape, without a port
proc valdrin::net_label {name layer x1 y1 x2 y2} {
    variable painting
    if {!$painting} {
        return
    }
    lassign [placed $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# a generator's parameters over its defaults, refusing a key it does not have
proc valdrin::with_defaults {generator parameters} {
    set defaults [${generator}_defaults]
    set parameters [dict merge $defaults $parameters]
    foreach key [dict keys $parameters] {
        if {$key ni [dict keys $defaults]} {
            error "$generator has no parameter '$key'"
        }
    }
    return $parameters
}

# kit checks shared by every generator

proc valdrin::kit_path {kit} {
    variable kits
    if {$kit ni $kits} {
        error "kit $kit is not supported (supported: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        error "kit $kit is not installed under $::env(PDK_ROOT)"
    }
    return $path
}

# minimum W and L of a kit device, taken from the kit's own magic defaults
proc valdrin::kit_minimum {kit device} {
    set path [kit_path $kit]
    set fet [file join $path libs.tech magic ihp-sg13g2-fet.tcl]
    if {[info commands ::sg13g2::${device}_defaults] eq ""} {
        namespace eval ::sg13g2 {}
        namespace eval :: [list source $fet]
    }
    set defaults [::sg13g2::${device}_defaults]
    return [list [dict get $defaults wmin] [dict get $defaults lmin]]
}

proc valdrin::to_nm {value} {
    return [expr {round($value * 1000.0)}]
}

proc valdrin::on_grid {name value} {
    set nm [expr {$value * 1000.0}]
    if {abs($nm - round($nm)) > 1e-6 || round($nm) % 5 != 0} {
        error "$name = $value is not a multiple of the 5 nm grid"
    }
}

proc valdrin::need_integer {name value min} {
    if {![string is integer -strict $value]} {
        error "$name must be an integer, not '$value'"
    }
    if {$value < $min} {
        error "$name must be at least $min, not $value"
    }
}

# a pin's span across the middle of a bus, at most 1 um long
proc valdrin::bus_middle {x1 x2} {
    set middle [expr {($x1 + $x2) / 2}]
    set middle [expr {$middle - $middle % 5}]
    set half [expr {min(500, $middle - $x1)}]
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

proc valdrin::need_number {name value} {
    if {![string is double -strict $value]} {
        error "$name must be a number, not '$value'"
    }
}
