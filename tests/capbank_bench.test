source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root bench capbank.sp]
set omega [expr {2 * acos(-1) * 2.45e9}]

# the capbank bench with bank_ref replaced by a stand-in, each run once
proc bench_run {tag deck standin {vdd 1.2}} {
    set key [list $deck $standin $vdd]
    if {![info exists ::logs] || ![dict exists $::logs $key]} {
        set lines [list ".param vdd=$vdd" [list .include [case capbank/units.spice]] [list .include [case capbank/$standin.spice]]]
        dict set ::logs $key [bench_deck $deck $tag $lines]
    }
    return [dict get $::logs $key]
}

proc standin {name {vdd 1.2}} {
    return [bench_run $name-[string map {. _} $vdd] $::deck $name $vdd]
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# the printed steps that differ from the expected ones by more than 0.01 lsb
proc dnl_misses {log expected} {
    set misses {}
    set values [figures $log dnl_lsb]
    if {[llength $values] != 31} {
        return "[llength $values] values"
    }
    set step 0
    foreach value $values {
        set want [expr {[dict exists $expected $step] ? [dict get $expected $step] : 0}]
        if {![near $value $want 0.01]} {
            lappend misses "$step:$value"
        }
        incr step
    }
    return $misses
}

test dnl-steps "steps of 1.6 and 0.4 lsb read as +0.60 and -0.60, every other as 0.00" -body {
    dnl_misses [standin steps] {15 0.6 23 -0.6}
} -result {}

test dnl-ideal "an ideal bank reads 0.00 at every step and in its inl" -body {
    set log [standin ideal]
    list [dnl_misses $log {}] [near [figure $log inl_lsb] 0 0.01]
} -result {{} 1}

# the deck with its dnl turned round, as the planted bug has it, reads the
# 1.6 lsb step as -0.60, so the test above would fail on it
test dnl-sense "a deck that takes each step downward is caught" -body {
    set work [scratch capbank-sense]
    file copy $deck [file join $work capbank.sp]
    exec patch -s -d $work -p2 < [file join $root tests faults capbank_dnl_sense.patch]
    set log [bench_run sense [file join $work capbank.sp] steps]
    list [expr {[dnl_misses $log {15 0.6 23 -0.6}] eq {}}] [expr {[dnl_misses $log {15 -0.6 23 0.6}] eq {}}]
} -result {0 1}

# the inl is 0.6 lsb at codes 16 to 23 of the steps bank; the bumps bank has
# -8 before +7, the bow bank -3 before +5
test inl-worst "the inl of largest size is read with its sign, wherever it lies" -body {
    list [near [figure [standin steps] inl_lsb] 0.6 0.01] \
        [near [figure [standin bumps] inl_lsb] -8 0.01] \
        [near [figure [standin bow] inl_lsb] 5 0.01]
} -result {1 1 1}

test range-ends "the least and greatest capacitance at codes 0 and 31" -body {
    set ideal [standin ideal]
    set bow [standin bow]
    list [near [figure $ideal c_min_ff] 1600 0.1] [near [figure $ideal c_max_ff] 3150 0.1] \
        [near [figure $bow c_min_ff] 1750 0.1] [near [figure $bow c_max_ff] 3300 0.1]
} -result {1 1 1 1}

# 2000 fF at code 0 and 3550 fF at code 31 would be read by a deck that
# took the ends
test range-middle "the least and greatest capacitance at codes 5 and 25" -body {
    set log [standin bumps]
    list [near [figure $log c_min_ff] 1850 0.1] [near [figure $log c_max_ff] 3600 0.1]
} -result {1 1}

# Q is omega C R with the shunt resistor as the only loss; the switches'
# 1e-4 ohm takes off up to 0.04 %
test q-least "the least Q at code 0 of two banks and at code 12 of a third" -body {
    list [near [figure [standin ideal] q_min] [expr {$omega * 1600e-15 * 100e3}] 2] \
        [near [figure [standin bow] q_min] [expr {$omega * 1750e-15 * 100e3}] 2] \
        [near [figure [standin bumps] q_min] [expr {$omega * 2600e-15 * 50e3}] 2]
} -result {1 1 1}

# an off unit presents 50 fF, an on one 100 fF; the bumps bank adds 400 fF
# at both codes 0 and 16
test off-ratio "the msb's off over on capacitance" -body {
    list [near [figure [standin ideal] off_ratio] 0.5 0.001] \
        [near [figure [standin bumps] off_ratio] [expr {1000.0 / 1800}] 0.001]
} -result {1 1}

test vth "the kit switch's threshold at tt and 27 C" -body {
    near [figure [standin ideal] vth_v] 0.451 0.005
} -result 1

# on units sit at vss and see the 1.3 V drain peak; off units float at half
# the two drains' sum, never below vss
test stress-ideal "the ideal bank: 1.3 V peak, nothing forward, the whole threshold as margin" -body {
    set log [standin ideal]
    set vth_mv [expr {1000 * [figure $log vth_v]}]
    list [near [figure $log vpeak_v] 1.3 0.002] [near [figure $log forward_mv] 0 0.5] \
        [near [figure $log off_margin_mv] $vth_mv 0.5]
} -result {1 1 1}

# the worst at code 0 against less at code 31, then the other way round
test stress-code-zero "worst stress at code 0: 1.5 V, 200 mV forward, 200 mV into the margin" -body {
    set log [standin stress_zero]
    set vth_mv [expr {1000 * [figure $log vth_v]}]
    list [near [figure $log vpeak_v] 1.5 0.002] [near [figure $log forward_mv] 200 1] \
        [near [figure $log off_margin_mv] [expr {$vth_mv - 200}] 1]
} -result {1 1 1}

# n4_12 at -250 mV is on, so the margin is set by the spare at -150 mV
test stress-code-full "worst stress at code 31: 1.55 V, 250 mV forward, 150 mV into the margin" -body {
    set log [standin stress_full]
    set vth_mv [expr {1000 * [figure $log vth_v]}]
    list [near [figure $log vpeak_v] 1.55 0.002] [near [figure $log forward_mv] 250 1] \
        [near [figure $log off_margin_mv] [expr {$vth_mv - 150}] 1]
} -result {1 1 1}

test stress-gate "at vdd 1.5 V the gate of n4_12 stands 1.75 V above its drain" -body {
    near [figure [standin stress_full 1.5] vpeak_v] 1.75 0.002
} -result 1

# the capacitance figures stand, but the stress figures are left out, and
# ngspice names the node that it could not find
test node-missing "a bank without n3_5 prints no stress figure" -body {
    set log [standin missing]
    list [near [figure $log c_min_ff] 1600 0.1] [figure $log vpeak_v] [figure $log forward_mv] \
        [figure $log off_margin_mv] [regexp {xdut\.n3_5 is not available} $log]
} -result {1 none none none 1}

test no-response "a bank that outp does not reach prints no linearity, Q or ratio" -body {
    set log [standin dead]
    list [lsort -unique [figures $log dnl_lsb]] [figure $log inl_lsb] [figure $log q_min] \
        [figure $log off_ratio] [regexp {out of range for divide} $log]
} -result {none none none none 1}

cleanupTests
