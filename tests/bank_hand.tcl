# Hand value of bank_ref's full-scale capacitance and the readers that it
# needs, shared by tests/bank_hand.test and tests/record/bank_hand.test.
#
# The full-scale capacitance of bank_ref that the capbank bench measured on
# the extracted netlist at tt, against the kit's cap_cmim model worked by
# hand: at code 31 every unit's drain capacitor goes to vss through its on
# switch and counts in full, and the spare unit, off, adds about half a unit.
# The wiring adds the extracted capacitors from outp to every other net, all
# of which are at ac ground at code 31 (outn, vss, the bits and the nodes of
# the on units); without them the hand value is about 9 % low.

set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# area term of the typical corner (F per um2) and perimeter term (F per um)
proc cmim_terms {corners model} {
    set text [read_text $corners]
    if {![regexp {\.LIB cap_typ\n(.*?)\.ENDL cap_typ} $text -> block]
            || ![regexp -line {^\.param cap_carea\s*=\s*(\S+)$} $block -> area]} {
        error "$corners gives no typical cap_carea"
    }
    if {![regexp {\.model cmim_core C \([^)]*CJSW=(\S+)\)} [read_text $model] -> perimeter]} {
        error "$model gives no CJSW for cmim_core"
    }
    return [list $area $perimeter]
}

# femtofarads at full scale: every bit's units plus half of the spare's
proc hand_full_scale {terms side bits} {
    lassign $terms area perimeter
    set unit [expr {$area * $side * $side + $perimeter * 4 * $side}]
    return [expr {1e15 * ((1 << $bits) - 1 + 0.5) * $unit}]
}

# femtofarads of extracted capacitors with one end on outp
proc outp_wiring {netlist} {
    set total 0.0
    set count 0
    foreach line [split [read_text $netlist] \n] {
        if {![regexp {^C\S* (\S+) (\S+) (\S+)$} $line -> one two value]} {
            continue
        }
        set ends [lmap net [list $one $two] {expr {[regexp {^outp(__.*)?$} $net] ? 1 : 0}}]
        if {[tcl::mathop::+ {*}$ends] != 1} {
            continue
        }
        if {![regexp {^([0-9.eE+-]+)([fap]?)$} $value -> number unit]} {
            error "$netlist: capacitor value '$value' is not understood"
        }
        set total [expr {$total + $number * [dict get {{} 1e15 f 1.0 a 1e-3 p 1e3} $unit]}]
        incr count
    }
    if {!$count} {
        error "$netlist has no capacitor on outp"
    }
    return $total
}

proc bench_figure {log name} {
    set text [read_text $log]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$log prints no $name"
    }
    if {![string is double -strict $value]} {
        error "$log prints $name as '$value'"
    }
    return $value
}

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

set terms [cmim_terms [file join $models cornerCAP.lib] [file join $models capacitors_mod.lib]]
set cell [read_cell [file join $root cells bank_ref.tcl]]

