# usage: tclsh bench/picker.tcl FILE --pout-min DBM --vpeak-max V --err-max DB

# only plain decimals are taken, and scan converts them, because expr would
# read 067 as octal 55 and take 0x10 and 0b1 as numbers
proc decimal {what value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$what '$value' is not a number"
    }
    set number [scan $value %f]
    if {abs($number) == Inf} {
        error "$what '$value' is not a number"
    }
    return $number
}

proc check_limits {limits} {
    if {[catch {dict size $limits}]} {
        error "limits '$limits' are not a dict"
    }
    set checked [dict create]
    foreach key {pout_min vpeak_max err_max} {
        if {![dict exists $limits $key]} {
            error "limits lack $key"
        }
        dict set checked $key [decimal "limit $key" [dict get $limits $key]]
    }
    if {[dict get $checked err_max] < 0} {
        error "limit err_max [dict get $limits err_max] is negative"
    }
    return $checked
}

proc check_points {points} {
    if {![llength $points]} {
        error "no points to pick from"
    }
    set names {}
    set checked {}
    set number 0
    foreach point $points {
        incr number
        if {[catch {dict size $point}]} {
            error "point $number '$point' is not a dict"
        }
        if {![dict exists $point name]} {
            error "point $number has no name"
        }
        set name [dict get $point name]
        # an empty name would read as no pick
        if {$name eq ""} {
            error "point $number has an empty name"
        }
        if {$name in $names} {
            error "point $name is listed twice"
        }
        lappend names $name
        foreach key {eff pout vpeak err} {
            if {![dict exists $point $key]} {
                error "point $name has no $key"
            }
            dict set point $key [decimal "point $name $key" [dict get $point $key]]
        }
        lappend checked $point
    }
    return $checked
}

# efficiency and drain peak both rise as the tank capacitance falls, so the
# most efficient point is often the one that breaks the peak bound
proc pick_point {points limits} {
    set limits [check_limits $limits]
    set points [check_points $points]
    set pout_min [dict get $limits pout_min]
    set vpeak_max [dict get $limits vpeak_max]
    set err_max [dict get $limits err_max]

    set pick ""
    foreach point $points {
        lassign [lmap key {name eff pout vpeak err} {dict get $point $key}] name eff pout vpeak err
        if {$pout < $pout_min || $vpeak > $vpeak_max || $err < -$err_max || $err > $err_max} {
            continue
        }
        if {$pick eq "" || $eff > $best_eff || ($eff == $best_eff && $vpeak < $best_vpeak)} {
            set pick $name
            set best_eff $eff
            set best_vpeak $vpeak
        }
    }
    return $pick
}

proc read_table {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set columns {}
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        # header
        if {![llength $columns]} {
            foreach column $fields {
                if {$column in $columns} {
                    error "$path:$number: column $column is named twice"
                }
                lappend columns $column
            }
            foreach column {name eff pout vpeak err} {
                if {$column ni $columns} {
                    error "$path:$number: no column $column"
                }
            }
            continue
        }

        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] columns, got [llength $fields]"
        }
        set point [dict create]
        foreach column $columns value $fields {
            dict set point $column $value
        }
        foreach key {eff pout vpeak err} {
            if {[catch {dict set point $key [decimal $key [dict get $point $key]]} message]} {
                error "$path:$number: $message"
            }
        }
        lappend points $point
    }
    if {![llength $columns]} {
        error "$path: no header"
    }
    if {![llength $points]} {
        error "$path: no points"
    }
    return $points
}

proc main {arguments} {
    set usage "usage: tclsh bench/picker.tcl FILE --pout-min DBM --vpeak-max V --err-max DB"
    set options {--pout-min pout_min --vpeak-max vpeak_max --err-max err_max}
    set limits [dict create]
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match --* $word]} {
            lappend files $word
            continue
        }
        if {![dict exists $options $word]} {
            error "unknown option $word\n$usage"
        }
        set key [dict get $options $word]
        if {[dict exists $limits $key]} {
            error "$word is given twice"
        }
        if {![llength $arguments]} {
            error "$word needs a value"
        }
        set arguments [lassign $arguments value]
        dict set limits $key [decimal $word $value]
    }
    if {[llength $files] != 1} {
        error $usage
    }
    dict for {option key} $options {
        if {![dict exists $limits $key]} {
            error "$option is missing\n$usage"
        }
    }

    set pick [pick_point [read_table [lindex $files 0]] $limits]
    puts "pick = [expr {$pick eq "" ? "none" : $pick}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "picker: $message"
        exit 1
    }
}
