source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study gate_poly.tcl]

proc netlist {name} {
    set handle [open [case gate_poly/$name.spice]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# w / (3 l) of a 10 um finger is 25.641 squares, and a two-finger device of
# 20 um has two such fingers in parallel, 12.821 squares
test poly-resistors "each gate finger gets its own poly, the dummy none" -body {
    lassign [poly_netlist [netlist two_fingers]] text fingers
    list $fingers \
        [regexp -all -line {^R\S+_poly } $text] \
        [regexp -line {^RX0_poly g__1 X0_poly \{rsh_rsil \* 25\.6410\d*\} tc1=3\.1e-3 tc2=0\.3e-6$} $text] \
        [regexp -line {^RX2_poly gc X2_poly \{rsh_rsil \* 12\.8205\d*\} } $text] \
        [regexp -line {^X0 m X0_poly s b sg13_lv_nmos } $text] \
        [regexp -line {^X3 s b s b sg13_lv_nmos } $text] \
        [regexp -line {^\.subckt stack_poly d g gc m s b$} $text]
} -result {{g 2 gc 2} 3 1 1 1 1 1}

test poly-before-ends "the resistors are inside the subcircuit" -body {
    lassign [poly_netlist [netlist two_fingers]] text
    set lines [split $text \n]
    expr {[lsearch -regexp $lines {^RX2_poly}] < [lsearch -regexp $lines {^\.ends}]}
} -result 1

# two fingers of 25.641 squares at 7 ohm a square, in parallel
test poly-parallel "the switch gate's poly in parallel is 89.744 ohm at 7 ohm a square" -body {
    lassign [poly_netlist [netlist two_fingers]] text
    near [poly_parallel $text g 7.0] 89.744 0.001
} -result 1

test poly-parallel-none "a gate without poly is refused" -body {
    poly_parallel [netlist two_fingers] g 7.0
} -returnCodes error -result {no poly resistor on g}

test poly-other-cell "a netlist of another cell is refused" -body {
    poly_netlist [netlist other_name]
} -returnCodes error -result {the netlist holds the subcircuit stack_other, not stack_ref}

test poly-empty "an empty netlist is refused" -body {
    poly_netlist ""
} -returnCodes error -result {the netlist holds 0 subcircuits named stack_ref, not one}

test poly-no-cascode "a stack with no finger on gc is refused" -body {
    poly_netlist [netlist no_cascode]
} -returnCodes error -result {no gate finger on gc}

test poly-no-width "a gate finger without its width is refused" -body {
    poly_netlist [netlist no_width]
} -returnCodes error -match glob -result {a gate finger without a usable w, l or ng: X0 m g s b*}

# 4 fF from g__1 and 1 fF from g to gc; the 3 fF on gc is not the switch gate's
test wiring "the switch gate's wiring counts every capacitor on g and its pieces" -body {
    list [near [wiring_ff [netlist two_fingers] g] 5.0 1e-9] [near [wiring_ff [netlist two_fingers] gc] 4.0 1e-9]
} -result {1 1}

test wiring-garbled "a wiring capacitor without a plain value is refused" -body {
    wiring_ff [netlist garbled_cap] g
} -returnCodes error -match glob -result {a wiring capacitor without a plain value: Cw0 g b 4f}

# figures of the three corners from lists of pout and efficiency
proc corners {pout eff} {
    set figures [dict create]
    foreach corner {tt ss_hot ff_cold} power $pout efficiency $eff {
        dict set figures $corner [dict create pout_dbm $power drain_eff_pct $efficiency]
    }
    return $figures
}

set plain [corners {8.0 7.0 9.0} {47.0 46.0 49.0}]

test moves-past "a move 0.001 past either bound is past, 0.001 inside is within" -body {
    list [poly_moves $plain [corners {8.0 7.0 9.0} {48.001 46.0 49.0}]] \
        [poly_moves $plain [corners {8.0 7.0 9.0} {47.999 46.0 49.0}]] \
        [poly_moves $plain [corners {8.0 6.899 9.0} {47.0 46.0 49.0}]] \
        [poly_moves $plain [corners {8.0 6.901 9.0} {47.0 46.0 49.0}]]
} -match glob -result {{drain_eff_pct {1.00* tt 1} pout_dbm {0.0 tt 0}} {drain_eff_pct {0.99* tt 0} pout_dbm {0.0 tt 0}} {drain_eff_pct {0.0 tt 0} pout_dbm {-0.10* ss_hot 1}} {drain_eff_pct {0.0 tt 0} pout_dbm {-0.09* ss_hot 0}}}

test moves-worst "the largest move over the corners is taken whatever its corner and sign" -body {
    list [lrange [dict get [poly_moves $plain [corners {8.0 7.0 9.0} {46.5 46.0 49.8}]] drain_eff_pct] 1 2] \
        [lrange [dict get [poly_moves $plain [corners {8.0 7.0 9.0} {46.2 46.0 49.5}]] drain_eff_pct] 1 2]
} -result {{ff_cold 0} {tt 0}}

test moves-missing "a corner without a figure is refused" -body {
    set poly [corners {8.0 7.0 9.0} {47.0 46.0 49.0}]
    dict unset poly ff_cold
    poly_moves $plain $poly
} -returnCodes error -result {no drain_eff_pct at ff_cold}

cleanupTests
