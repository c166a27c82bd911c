source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study switch_sizing.tcl]
source [file join $root lib driver.tcl]
source [file join $root lib build.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# loss split: 2.0 ohm of a branch and 500 mA^2 give 1.000 mW by hand
test loss-hand "the on part's hand value is ron times the current's square" -body {
    set split [loss_split {pstack_mw 3.0 pon_mw 0.9 square_ma2 500} 2.0]
    list [near [dict get $split hand_mw] 1.0 1e-9] [near [dict get $split rest_mw] 2.1 1e-9] \
        [dict get $split conduction_mw] [dict get $split stack_mw]
} -result {1 1 0.9 3.0}

test loss-on-over-all "an on part above the whole loss is refused" -body {
    loss_split {pstack_mw 0.9 pon_mw 0.901 square_ma2 500} 2.0
} -returnCodes error -result {the on part 0.901 mW is more than the stacks' whole loss 0.9 mW}

test loss-on-equal "an on part equal to the whole loss leaves no rest" -body {
    dict get [loss_split {pstack_mw 0.9 pon_mw 0.9 square_ma2 500} 2.0] rest_mw
} -result 0.0

test loss-negative "a negative figure is refused" -body {
    loss_split {pstack_mw 3.0 pon_mw -0.001 square_ma2 500} 2.0
} -returnCodes error -result {pon_mw is negative: -0.001}

test loss-missing "a missing figure is refused" -body {
    loss_split {pstack_mw 3.0 square_ma2 500} 2.0
} -returnCodes error -result {the loss split printed no pon_mw}

test loss-garbled "a figure that is not a number is refused" -body {
    loss_split {pstack_mw 3.0 pon_mw 0.9 square_ma2 5OO} 2.0
} -returnCodes error -result {square_ma2 '5OO' is not a number}

test loss-ron "an on-resistance of zero or a word is refused" -body {
    list [catch {loss_split {pstack_mw 3.0 pon_mw 0.9 square_ma2 500} 0} one] $one \
        [catch {loss_split {pstack_mw 3.0 pon_mw 0.9 square_ma2 500} ohm} two] $two
} -result {1 {on-resistance '0' is not a positive number} 1 {on-resistance 'ohm' is not a positive number}}

# hand ratio: a bound of 0.8 to 1.25 around a hand value of 10
test hand-inside "measured over hand just inside either bound passes" -body {
    list [near [hand_ratio drive 8.001 10 {0.8 1.25}] 0.8001 1e-9] [near [hand_ratio drive 12.499 10 {0.8 1.25}] 1.2499 1e-9]
} -result {1 1}

test hand-low "measured over hand just under the low bound fails" -body {
    hand_ratio drive 7.999 10 {0.8 1.25}
} -returnCodes error -result {drive: measured over hand is 0.800, outside 0.8 to 1.25}

test hand-high "measured over hand just over the high bound fails" -body {
    hand_ratio drive 12.501 10 {0.8 1.25}
} -returnCodes error -result {drive: measured over hand is 1.250, outside 0.8 to 1.25}

# a factor of 2 either way is caught by the study's own bounds
test hand-factor-two "half and twice the hand value fail the drive bound" -body {
    set bound [dict get $bounds drive]
    list [catch {hand_ratio drive 5 10 $bound}] [catch {hand_ratio drive 20 10 $bound}] \
        [catch {hand_ratio conduction 5 10 [dict get $bounds conduction]}] \
        [catch {hand_ratio conduction 20 10 [dict get $bounds conduction]}]
} -result {1 1 1 1}

test hand-zero "a hand value of zero is refused" -body {
    hand_ratio drive 1.0 0 {0.8 1.25}
} -returnCodes error -result {drive: the hand value 0 is not positive}

test hand-garbled "a measured value that is not a number is refused" -body {
    hand_ratio drive 1,0 1 {0.8 1.25}
} -returnCodes error -result {drive: '1,0' is not a number}

test hand-bound "a bound that is not a pair is refused" -body {
    hand_ratio drive 1.0 1.0 {0.8}
} -returnCodes error -result {drive: the bound '0.8' is not a low and a high}

# a sweep result at the three corners for one pick
proc results {pick duty_tt duty_ss duty_ff pout_ss pae} {
    set results [dict create]
    foreach corner {tt ss_hot ff_cold} duty [list $duty_tt $duty_ss $duty_ff] {
        dict set results $corner $pick [dict create duty_err_pct $duty pout_dbm 8.0 pae_pct $pae]
    }
    dict set results ss_hot $pick pout_dbm $pout_ss
    return $results
}

test eligible-edges "a duty error of 1 % and 6 dBm at ss_hot are eligible" -body {
    list [eligible [results 0.1p 1.0 -1.0 0.5 6.0 25] 0.1p] [eligible [results 0.1p -1.0 0.0 1.0 6.0 25] 0.1p]
} -result {1 1}

test eligible-duty "a duty error 0.001 past 1 % at any corner, either sign, is not eligible" -body {
    list [eligible [results 0.1p 1.001 0 0 7 25] 0.1p] [eligible [results 0.1p 0 -1.001 0 7 25] 0.1p] \
        [eligible [results 0.1p 0 0 1.001 7 25] 0.1p] [eligible [results 0.1p -1.001 0 0 7 25] 0.1p]
} -result {0 0 0 0}

test eligible-pout "5.999 dBm at ss_hot or at tt is not eligible" -body {
    set results [results 0.1p 0 0 0 7 25]
    dict set results tt 0.1p pout_dbm 5.999
    list [eligible [results 0.1p 0 0 0 5.999 25] 0.1p] [eligible $results 0.1p]
} -result {0 0}

test eligible-no-pick "no pick is not eligible" -body {
    eligible [results 0.1p 0 0 0 7 25] ""
} -result 0

test eligible-no-corner "a pick without a run at a corner is refused" -body {
    set results [results 0.1p 0 0 0 7 25]
    dict unset results ff_cold
    eligible $results 0.1p
} -returnCodes error -result {the pick 0.1p has no run at ff_cold}

test eligible-garbled "a garbled duty error is refused" -body {
    eligible [results 0.1p 0.5% 0 0 7 25] 0.1p
} -returnCodes error -result {duty_err_pct '0.5%' is not a number}

# three points at tt, ss_hot and ff_cold: the first is the most efficient,
# but its agreement at ss_hot is 0.201 dB past the row
test sweep-points-corner "a point whose agreement fails at ss_hot only is not picked" -body {
    set results [dict create]
    foreach name {0.02p 0.06p} eff {50.0 49.0} err_ss {-0.201 -0.19} {
        foreach corner {tt ss_hot ff_cold} {
            dict set results $corner $name [dict create drain_eff_pct $eff pout_dbm 8.1 vpeak_v 1.2 pout_fft_err_db -0.1]
        }
        dict set results ss_hot $name pout_fft_err_db $err_ss
    }
    set points [sweep_points $results {0.02p 0.06p}]
    list [dict get [lindex $points 0] err] [pick_point $points $limits] [pick_point [lreverse $points] $limits]
} -result {-0.201 0.06p 0.06p}

proc variant {pick results} {
    dict create pick $pick results $results
}

test best-pae "the higher pae of two eligible variants is chosen, in both orders" -body {
    set a [variant 0.1p [results 0.1p 0 0 0 7 25.0]]
    set b [variant 0.1p [results 0.1p 0 0 0 7 25.1]]
    list [best [dict create a $a b $b]] [best [dict create b $b a $a]]
} -result {b b}

test best-ineligible "a variant of higher pae out of duty is passed over, in both orders" -body {
    set a [variant 0.1p [results 0.1p 0 0 0 7 25.0]]
    set b [variant 0.1p [results 0.1p 0 1.2 0 7 29.0]]
    list [best [dict create a $a b $b]] [best [dict create b $b a $a]]
} -result {a a}

test best-none "no eligible variant chooses none" -body {
    best [dict create a [variant "" [results 0.1p 0 0 0 7 25]] b [variant 0.1p [results 0.1p 0 0 0 5 26]]]
} -result {}

# a centring candidate from its duty errors at three corners and its drive at tt
proc candidate {tt ss ff drive} {
    dict create tt [dict create duty_err_pct $tt pdrive_mw $drive] \
        ss_hot [dict create duty_err_pct $ss pdrive_mw 1.0] ff_cold [dict create duty_err_pct $ff pdrive_mw 1.0]
}

test centred-drive "of two candidates within the bound the lower drive is chosen, in both orders" -body {
    set a [candidate 0.1 -0.5 0.2 9.0]
    set b [candidate 0.0 0.0 0.0 9.001]
    list [centred [dict create a $a b $b] 0.5] [centred [dict create b $b a $a] 0.5]
} -result {a a}

test centred-bound "a candidate 0.001 past the bound at one corner loses to one inside, in both orders" -body {
    set a [candidate 0.1 -0.501 0.2 5.0]
    set b [candidate 0.4 0.4 0.4 9.0]
    list [centred [dict create a $a b $b] 0.5] [centred [dict create b $b a $a] 0.5]
} -result {b b}

test centred-worst "with none inside, the least worst duty error of either sign is chosen, in both orders" -body {
    set a [candidate 0.1 -0.9 0.2 5.0]
    set b [candidate 0.8 0.8 -0.8 9.0]
    list [centred [dict create a $a b $b] 0.5] [centred [dict create b $b a $a] 0.5]
} -result {b b}

test ranked-order "candidates rank by worst duty error, then by drive, in both orders" -body {
    set a [candidate 0.1 -0.6 0.2 5.0]
    set b [candidate 0.3 0.3 -0.3 9.0]
    set c [candidate -0.3 0.0 0.1 8.0]
    list [ranked [dict create a $a b $b c $c]] [ranked [dict create c $c b $b a $a]]
} -result {{c b a} {c b a}}

test ranked-garbled "a candidate without tt is refused" -body {
    ranked [dict create a [dict create ss_hot {duty_err_pct 0.1 pdrive_mw 1}]]
} -returnCodes error -result {the candidate a has no run at tt}

test centred-none "no candidate is refused" -body {
    centred {} 0.5
} -returnCodes error -result {no driver candidate to centre}

test centred-missing "a corner without its drive power is refused" -body {
    centred [dict create a [dict create tt {duty_err_pct 0.1}]] 0.5
} -returnCodes error -result {the candidate a at tt printed no pdrive_mw}

test centred-no-tt "a candidate without tt is refused" -body {
    centred [dict create a [dict create ss_hot {duty_err_pct 0.1 pdrive_mw 1}]] 0.5
} -returnCodes error -result {the candidate a has no run at tt}

test centred-garbled "a garbled duty error is refused" -body {
    centred [dict create a [candidate 0.1 -0.1x 0.0 1.0]] 0.5
} -returnCodes error -result {duty_err_pct '-0.1x' is not a number}

test centring-figures "a centring run's figures are read" -body {
    centring_figures run "duty_err_pct = -0.25\npdrive_mw = 3.5"
} -result {duty_err_pct -0.25 pdrive_mw 3.5}

test centring-no-crossing "a gate that never crosses vdd/2 leaves the driver out" -body {
    centring_figures run "duty_err_pct = \npdrive_mw = 1.18\n meas tran rise1 when v(g)=5.700000e-01 rise=1 td=1.632650e-09 failed!"
} -result {}

test centring-no-duty "no duty figure without a failed measure of the gate is refused" -body {
    centring_figures run "pdrive_mw = 1.18\n meas tran pdrive avg drive_power failed!"
} -returnCodes error -result {run printed no duty_err_pct}

test centring-empty "an empty log is refused" -body {
    centring_figures run ""
} -returnCodes error -match glob -result {run printed no figures:*}

test corners-limits "the amplifier's limits give three corners with their models, vdd and temperature" -body {
    limit_corners [file join $root signoff cmcd_pa.limits.toml]
} -result {tt {process tt vdd 1.2 temp 27} ss_hot {process ss vdd 1.14 temp 85} ff_cold {process ff vdd 1.26 temp -40}}

test corners-missing "a missing limits file is refused" -body {
    limit_corners [file join $root tests cases switch_sizing nofile.toml]
} -returnCodes error -match glob -result {*nofile.toml: no such file}

test corners-garbled "a corner without its temperature is refused" -body {
    limit_corners [case switch_sizing/no_temp.toml]
} -returnCodes error -match glob -result {*no_temp.toml: a corner without temp}

# switched capacitance: a gate on n1 counts its gate, a drain on n1 or out
# its drain, the switch seven gates; an input device's gate is the lo's
test switched-sum "the capacitance a branch switches counts the right terminals" -body {
    set devices [list \
        [dict create name XN1 drain n1 gate in] \
        [dict create name XP4 drain mid gate force] \
        [dict create name XN5 drain out gate n1] \
        [dict create name XS drain m gate g]]
    set values {cg_xn1_ff 100 cd_xn1_ff 1 cg_xp4_ff 1000 cd_xp4_ff 2000 cg_xn5_ff 10 cd_xn5_ff 20 cg_xs_ff 3 cd_xs_ff 5000}
    switched_capacitance $devices $values
} -result 52.0

test switched-missing "a device without its capacitances is refused" -body {
    switched_capacitance [list [dict create name XN1 drain n1 gate in]] {cg_xn1_ff 1}
} -returnCodes error -result {the capacitance deck printed no cd_xn1_ff}

# the committed driver is the study's decision as the driver stress study
# mended it, and another is refused
set chosen [driver_parameters 560 {taper 4.0 ratio 3.0 series_in 2.0 w 4.0}]
set mended [dict merge $chosen {taper 4.5 ratio 2.1 force_position output series_in 1.5 series_force 6.0}]

test driver-cell "cells/drv_pa.tcl holds the chosen driver with its mend" -body {
    check_driver_cell $mended
} -result {}

test driver-cell-other "a chosen driver that cells/drv_pa.tcl does not hold is refused" -body {
    check_driver_cell [dict replace $mended ratio 2.5]
} -returnCodes error -result {cells/drv_pa.tcl has ratio 2.1, the chosen driver 2.5}

# the deck, run with stand-ins: a branch is 1 ohm while on, each driver's
# output follows its lo, loads it with 1 kohm and draws 1.44 mW from vdd
proc standin_deck {tag {lo_width "period / 2 - edge"}} {
    set handle [open [file join $::root study switch_sizing_tran.sp]]
    set text [read $handle]
    close $handle
    set text [string map [list ".include ../bench/inductors.lib" ".include [file join $::root bench inductors.lib]"] $text]
    set edited [regsub -line {^(Vlop lop 0 pulse\(0 \{vdd\} 0 \{edge\} \{edge\}) \{period / 2 - edge\}} $text "\\1 {$lo_width}"]
    if {$edited eq $text && $lo_width ne "period / 2 - edge"} {
        error "the deck's lop source was not found"
    }
    set path [file join [scratch switch-sizing-$tag] tran.sp]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    set log [bench_deck $path $tag [list ".param vdd=1.2 vpa=0.6" [list .include [case switch_sizing/standin.spice]]]]
    return $log
}

set plain [standin_deck plain]

test deck-on-loss "the on part equals 1 ohm times the current's square" -body {
    set pon [figure $plain pon_mw]
    set square [figure $plain square_ma2]
    list [expr {$square > 100}] [near [expr {$pon / ($square / 1000.0)}] 1.0 0.01]
} -result {1 1}

# two drivers of 1 kohm from 1.2 V
test deck-drive "the drivers' supply reads 2.88 mW" -body {
    near [figure $plain pdrive_mw] 2.88 0.003
} -result 1

# each lo into 1 kohm: (T/2 - 40 ps + 80 ps / 3) / T of 1.44 mW, twice
test deck-lo "the lo sources read 1.346 mW" -body {
    near [figure $plain plo_mw] 1.3458 0.005
} -result 1

test deck-duty-plain "the stand-in's 50 % lo reads no duty error" -body {
    near [figure $plain duty_err_pct] 0.0 0.02
} -result 1

test deck-duty-low "a 48 % lo on the p branch reads -2.00 %" -body {
    near [figure [standin_deck low "0.48 * period - edge"] duty_err_pct] -2.0 0.02
} -result 1

test deck-duty-high "a 52 % lo on the p branch reads +2.00 %" -body {
    near [figure [standin_deck high "0.52 * period - edge"] duty_err_pct] 2.0 0.02
} -result 1


cleanupTests
