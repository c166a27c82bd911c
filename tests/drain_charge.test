source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study drain_charge.tcl]

set deck [file join $root study drain_charge.sp]
set standins [case drain_charge/models]

proc near {value expected fraction} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $fraction * abs($expected)}
}

# the deck with its stacks replaced by a stand-in, each run once
proc standin {name {vdd 1.2}} {
    set key [list $name $vdd]
    if {![info exists ::logs] || ![dict exists $::logs $key]} {
        dict set ::logs $key [bench_deck $::deck $name-[string map {. _} $vdd] \
            [list ".param vdd=$vdd" [list .include [case drain_charge/$name.spice]]]]
    }
    return [dict get $::logs $key]
}

# 12.5 fF/um of device width, 1 pF on the 560 um slice
test charge-ideal "an ideal 1 pF reads 1200 fC to 1.2 V, 1300 fC to 1.3 V and 1000 fF" -body {
    set log [standin ideal]
    list [near [figure $log q_560_fc] 1200 0.01] [near [figure $log q_560_1v3_fc] 1300 0.01] \
        [near [figure $log c_ls_560_ff] 1000 0.01] [near [figure $log c_ls_560_1v3_ff] 1000 0.01]
} -result {1 1 1 1}

test charge-ideal-widths "every width's capacitor reads 12.5 fF per um" -body {
    set log [standin ideal]
    lmap width $widths {near [figure $log c_ls_${width}_ff_um] 12.5 0.01}
} -result {1 1 1 1 1}

test charge-ideal-bias "the cascode bias follows vdd: 1.0 V at 1.2 V and 1.05 V at 1.26 V" -body {
    list [near [figure [standin ideal] v_cascode_v] 1.0 0.001] [near [figure [standin ideal 1.26] v_cascode_v] 1.05 0.001]
} -result {1 1}

# a second capacitor behind a resistor: tau de-rates it at the peak by
# (1 + w tau exp(-T / (4 tau))) / (1 + (w tau)^2)
proc behind {peak} {
    set tau [expr {100 * 0.5e-12}]
    set omega_tau [expr {2 * acos(-1) * 2.45e9 * $tau}]
    set v_mid [expr {$peak * (1 + $omega_tau * exp(-0.25 / 2.45e9 / $tau)) / (1 + $omega_tau ** 2)}]
    return [list [expr {500 * $peak + 500 * $v_mid}] $v_mid]
}

test charge-behind "a capacitor behind 100 ohm reads its hand charge, and m its hand voltage" -body {
    set log [standin behind]
    lassign [behind 1.2] q v_mid
    lassign [behind 1.3] q_high v_mid_high
    list [near [figure $log q_560_fc] $q 0.01] [near [figure $log v_mid_560_v] $v_mid 0.01] \
        [near [figure $log q_560_1v3_fc] $q_high 0.01] [near [figure $log v_mid_560_1v3_v] $v_mid_high 0.01]
} -result {1 1 1 1}

# the first capacitor alone would read 500 fF and both at full swing 1000 fF
test charge-behind-apart "the reading is apart from either capacitor alone and from both at full swing" -body {
    set c [figure [standin behind] c_ls_560_ff]
    list [near $c 500 0.01] [near $c 1000 0.01] [expr {$c > 800 && $c < 900}]
} -result {0 0 1}

test charge-junction "a graded junction reads the hand charge of junction_charge" -body {
    set log [standin junction]
    list [near [figure $log q_560_fc] [expr {1e15 * [junction_charge 1e-12 0.7 0.31 1.2]}] 0.01] \
        [near [figure $log q_560_1v3_fc] [expr {1e15 * [junction_charge 1e-12 0.7 0.31 1.3]}] 0.01]
} -result {1 1}

# 1 pF, 0.7 V, grading 0.5 to 1.2 V: 1.4 (sqrt(2.714) - 1) = 0.9065 pC
test junction-hand "the graded junction's charge by hand" -body {
    list [near [junction_charge 1e-12 0.7 0.5 1.2] 0.906513e-12 1e-5] [near [junction_charge 1e-12 0.7 0 1.2] 1.2e-12 1e-9]
} -result {1 1}

test junction-refused "a grading of 1 and a garbled voltage are refused" -body {
    list [catch {junction_charge 1e-12 0.7 1.0 1.2} one] $one [catch {junction_charge 1e-12 0.7 0.5 1,2} two] $two
} -result {1 {junction: a built-in voltage of 0.7 V and grading of 1.0 have no charge} 1 {junction: '1,2' is not a number}}

# hand value of the stand-in slice with round model terms: d to 1.2 V, m to
# 0.6 V; 2 fF overlap and 1 fF fringe a finger, 13 fF of channel
test hand-terms "each term of the stand-in slice reads its hand value" -body {
    set hand [hand_charge [netlist_parts [case drain_charge/hand_stack.spice]] $standins mos_tt 27 1.2 0.6]
    set charge [dict get $hand charge]
    list [near [dict get $charge drain_bottom] 0.906513 1e-4] [near [dict get $charge drain_sti] 0.0966479 1e-4] \
        [near [dict get $charge drain_gate_edge] 0.0966479 1e-4] [near [dict get $charge drain_overlap] 2.4 1e-4] \
        [near [dict get $charge drain_fringe] 1.2 1e-4] [near [dict get $charge mid_bottom] 1.015757 1e-4] \
        [near [dict get $charge mid_overlap] 2.4 1e-4] [near [dict get $charge mid_fringe] 1.2 1e-4] \
        [near [dict get $charge channel] 7.8 1e-4] [near [dict get $hand total] 19.727494 1e-4]
} -result {1 1 1 1 1 1 1 1 1 1}

test hand-wiring "wiring to held nets counts, from d to m and between the gates not" -body {
    set charge [dict get [hand_charge [netlist_parts [case drain_charge/hand_stack.spice]] $standins mos_tt 27 1.2 0.6] charge]
    list [near [dict get $charge drain_wiring] 1.2 1e-6] [near [dict get $charge mid_wiring] 1.2 1e-6]
} -result {1 1}

test hand-pre-layout "the overlap follows pre_layout: 20 nm extracted, 29 nm drawn" -body {
    list [near [dict get [kit_terms $standins mos_tt {pre_layout 0 ng 1 rfmode 0}] lov] 2.0e-8 1e-9] \
        [near [dict get [kit_terms $standins mos_tt {pre_layout 1 ng 1 rfmode 0}] lov] 2.9e-8 1e-9]
} -result {1 1}

test hand-corner "the corner's multipliers are read from its own section" -body {
    list [near [dict get [kit_terms $standins mos_ss {pre_layout 0 ng 1 rfmode 0}] cjorbot] 1.08e-3 1e-9] \
        [near [dict get [kit_terms $standins mos_tt {pre_layout 0 ng 1 rfmode 0}] cjorbot] 1.0e-3 1e-9]
} -result {1 1}

test hand-kit "the kit's own card gives its overlap after extraction and its oxide" -body {
    set terms [kit_terms $models mos_tt {pre_layout 0 ng 1 rfmode 0}]
    list [near [dict get $terms lov] 2.0423e-8 1e-6] [near [dict get $terms toxo] 2.2404e-9 1e-6] [dict get $terms swjuncap]
} -result {1 1 3.0}

test hand-missing-parameter "a card without pgat is refused" -body {
    kit_terms [case drain_charge/models_no_pgat] mos_tt {pre_layout 0 ng 1 rfmode 0}
} -returnCodes error -match glob -result {*sg13g2_moslv_parm.lib gives sg13g2_lv_nmos_psp no pgat}

test hand-missing-section "a corner section that is not there is refused" -body {
    kit_terms $standins mos_fs {pre_layout 0 ng 1 rfmode 0}
} -returnCodes error -match glob -result {*cornerMOSlv.lib has no section mos_fs}

test hand-missing-value "an expression whose name has no value is refused" -body {
    evaluate {2e-16 / ng} {rfmode 0}
} -returnCodes error -result {'2e-16 / ng' uses ng, which has no value}

# a bound of 0.8 to 1.25 around a hand value of 10
test ratio-inside "measured over hand just inside either bound passes" -body {
    list [near [hand_ratio charge 8.001 10 {0.8 1.25}] 0.8001 1e-9] [near [hand_ratio charge 12.499 10 {0.8 1.25}] 1.2499 1e-9]
} -result {1 1}

test ratio-low "measured over hand just under the low bound fails" -body {
    hand_ratio charge 7.999 10 {0.8 1.25}
} -returnCodes error -result {charge: measured over hand is 0.800, outside 0.8 to 1.25}

test ratio-high "measured over hand just over the high bound fails" -body {
    hand_ratio charge 12.501 10 {0.8 1.25}
} -returnCodes error -result {charge: measured over hand is 1.250, outside 0.8 to 1.25}

test ratio-factor-two "half and twice the hand value fail the study's bound" -body {
    list [catch {hand_ratio charge 5 10 $bound}] [catch {hand_ratio charge 20 10 $bound}]
} -result {1 1}

test greatest-order "the greatest of unequal values is picked in both orders" -body {
    list [greatest {tt 1.74 ss_hot 1.72 ff_cold 1.77}] [greatest {ff_cold 1.77 ss_hot 1.72 tt 1.74}] \
        [greatest {tt 1.70 ss_hot 1.72}] [greatest {ss_hot 1.72 tt 1.70}]
} -result {ff_cold ff_cold ss_hot ss_hot}

test greatest-garbled "a garbled value and no values are refused" -body {
    list [catch {greatest {tt 1.74 ss_hot 1.7x}} one] $one [catch {greatest {}} two] $two
} -result {1 {ss_hot: '1.7x' is not a number} 1 {nothing to compare}}

# the stand-in log copied into a run folder as run.log, because .gitignore
# leaves every *.log out of the repository
proc garbled_run {} {
    set folder [scratch drain-charge-garbled]
    file copy [case drain_charge/garbled.txt] [file join $folder run.log]
    return $folder
}

test figures-read "a run's figures are read" -body {
    charge_figures [garbled_run] {q_560_fc c_ls_560_ff_um}
} -result {q_560_fc 167.1 c_ls_560_ff_um 1.74062}

test figures-no-log "a run folder without run.log is refused" -body {
    charge_figures [case drain_charge/no_run] {q_560_fc}
} -returnCodes error -match glob -result {*no_run has no run.log}

test figures-garbled "a garbled figure is refused" -body {
    charge_figures [garbled_run] {c_ls_560_ff}
} -returnCodes error -match glob -result {*run.log printed c_ls_560_ff as '139.2.5', not a number}

test figures-twice "a figure printed twice is refused" -body {
    charge_figures [garbled_run] {v_mid_560_v}
} -returnCodes error -match glob -result {*run.log printed v_mid_560_v more than once}

test figures-missing "a figure not printed is refused" -body {
    charge_figures [garbled_run] {q_980_fc}
} -returnCodes error -match glob -result {*run.log printed no q_980_fc}

test spice-number "spice numbers read with their suffixes, and a word is refused" -body {
    list [spice_number 1.9p] [spice_number 10.38u] [spice_number 5.62892e-15] [spice_number 2MEG] [catch {spice_number ohm} message] $message
} -result {1.9e-12 1.038e-5 5.62892e-15 2000000.0 1 {'ohm' is not a number}}

cleanupTests
