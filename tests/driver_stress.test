source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study driver_stress.tcl]
source [file join $root lib driver.tcl]
source [file join $root lib build.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# 50 fF of a 1.2 V edge of 40 ps is 1.5 mA, 75 mV through 20 mS, reached to
# 1 - exp(-2) in 20 ps on 200 fF
test hand-value "the hand overshoot is the slope's current through the hold, charged to the crest" -body {
    near [overshoot_hand 50 200 20 1.2 40 20] [expr {75.0 * (1 - exp(-2.0))}]
} -result 1

test hand-slow "a crest long after the edge starts reaches the current times the hold" -body {
    near [overshoot_hand 50 200 20 1.2 40 1000] 75.0 1e-6
} -result 1

test hand-zero "a conductance of zero is refused" -body {
    overshoot_hand 50 200 0 1.2 40 20
} -returnCodes error -result {the hand overshoot needs positive figures, not '0'}

test hand-word "a capacitance that is not a number is refused" -body {
    overshoot_hand 50 2OO 20 1.2 40 20
} -returnCodes error -result {the hand overshoot needs positive figures, not '2OO'}

test hand-deck "the hand deck holds two copies of every device, the copies' nets apart and the rails shared" -body {
    set text [hand_deck ".subckt drv in force out vdd vss\nXN1 n1 in vss vss sg13_lv_nmos w=8u l=0.13u ng=2\nXP1 n1 in mid vdd sg13_lv_pmos w=48u l=0.13u ng=4\n.ends"]
    list [regexp -line {^XN1_a n1_a in_a vss vss sg13_lv_nmos w=8u l=0.13u ng=2$} $text] \
        [regexp -line {^XP1_b n1_b in_b mid_b vdd sg13_lv_pmos w=48u l=0.13u ng=4$} $text] \
        [regexp -all -line {^X[NP]1_[ab] } $text]
} -result {1 1 4}

test hand-deck-empty "a netlist without devices is refused" -body {
    hand_deck ".subckt drv in force out vdd vss\n.ends"
} -returnCodes error -result {the driver's netlist has no device}

test hand-bound-low "measured over hand just under 0.67 fails" -body {
    hand_ratio overshoot 66.9 100 $::hand_bound
} -returnCodes error -result {overshoot: measured over hand is 0.669, outside 0.67 to 1.5}

test hand-bound-high "measured over hand just over 1.5 fails" -body {
    hand_ratio overshoot 150.1 100 $::hand_bound
} -returnCodes error -result {overshoot: measured over hand is 1.501, outside 0.67 to 1.5}

# the attempts start from the switch sizing's driver, and the committed
# driver is the mend
test sizing-base "the attempts' base is the switch sizing's driver" -body {
    set sizing [driver_parameters 560 {taper 4.0 ratio 3.0 series_in 2.0 w 4.0}]
    set base [valdrin::driver_check $::sizing]
    set differ {}
    dict for {key value} [valdrin::driver_check $sizing] {
        if {[dict get $base $key] != $value && [dict get $base $key] ne $value} {
            lappend differ $key
        }
    }
    set differ
} -result {}

test mend-cell "cells/drv_pa.tcl holds the attempt mend" -body {
    check_driver_cell [attempt_parameters [dict get $::attempts mend]]
} -result {}

test mend-other "an attempt that cells/drv_pa.tcl does not hold is refused" -body {
    check_driver_cell [attempt_parameters [dict get $::attempts node_force]]
} -returnCodes error -match glob -result {cells/drv_pa.tcl has *}

# an attempt's figures at every corner, some of them changed
proc attempt {changes} {
    set attempt [dict create]
    foreach corner $::corners {
        dict set attempt drv $corner [dict create duty_err_pct 0.5 vpeak_v 1.25]
        dict set attempt tran $corner [dict create duty_err_pct 0.5 vpair_driver_v 1.25 vpair_v 1.29 pae_pct 28.0]
    }
    foreach {path value} $changes {
        dict set attempt {*}$path $value
    }
    return $attempt
}

test verdict-met "an attempt within every bound has no miss" -body {
    verdict [attempt {}]
} -result {}

test verdict-duty "a duty error just past 1 % at one corner is a miss, either sign" -body {
    list [verdict [attempt {{tran ss_hot duty_err_pct} -1.001}]] [verdict [attempt {{tran tt duty_err_pct} 1.001}]] \
        [verdict [attempt {{tran tt duty_err_pct} 0.999}]]
} -result {{{duty -1.00 % at ss_hot}} {{duty +1.00 % at tt}} {}}

test verdict-driver "a driver pair just over 1.28 V at ff_cold is a miss, in the bench or in the amplifier" -body {
    list [verdict [attempt {{drv ff_cold vpeak_v} 1.2801}]] [verdict [attempt {{tran ff_cold vpair_driver_v} 1.2801}]] \
        [verdict [attempt {{drv tt vpeak_v} 1.2801}]]
} -result {{{drv vpeak_v 1.2801 V at ff_cold}} {{tran vpair_driver_v 1.2801 V at ff_cold}} {}}

test verdict-deck "a pair of the whole amplifier just over 1.3 V at ff_cold is a miss" -body {
    verdict [attempt {{tran ff_cold vpair_v} 1.3001}]
} -result {{tran vpair_v 1.3001 V at ff_cold}}

test verdict-pae "pae just under 25 % at tt is a miss" -body {
    verdict [attempt {{tran tt pae_pct} 24.99}]
} -result {{pae 24.99 % at tt}}

test verdict-missing "a corner without figures is a miss, and nothing else is judged" -body {
    set broken [attempt {{tran tt pae_pct} 1.0}]
    dict set broken drv ss_hot {}
    verdict $broken
} -result {{no drv figures at ss_hot}}

test verdict-garbled "a figure that is not a number is refused" -body {
    verdict [attempt {{tran tt pae_pct} 2x}]
} -returnCodes error -result {pae_pct '2x' is not a number}

cleanupTests
