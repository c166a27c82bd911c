source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study drain_charge.tcl]

set deck [file join $root study drain_charge.sp]
set standins [case drain_charge/models_overlap]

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
# 0.6 V, the cascode gate at 1.0 V; 2 fF overlap and 1 fF fringe a finger,
# the overlaps to psp103's overlap voltage, and 7.8 fC from the channel
proc stand_in_hand {} {
    hand_charge [netlist_parts [case drain_charge/hand_stack.spice]] $::standins mos_tt 27 {d 1.2 m 0.6} {gc 1.0 g 0.0 b 0.0} 7.8
}

proc overlap_charge {gate swing} {
    set terms [kit_terms $::standins mos_tt {pre_layout 0 ng 1 rfmode 0}]
    expr {2.0 * ([overlap_voltage $terms 27 $gate] - [overlap_voltage $terms 27 [expr {$gate - $swing}]])}
}

test hand-terms "each term of the stand-in slice reads its hand value" -body {
    set hand [stand_in_hand]
    set charge [dict get $hand charge]
    set mid_overlap [expr {[overlap_charge 1.0 0.6] + [overlap_charge 0.0 0.6]}]
    # the round total with every overlap at its whole 2 fF held 4.8 fC of overlaps
    set total [expr {19.727494 - 4.8 + [overlap_charge 1.0 1.2] + $mid_overlap}]
    list [near [dict get $charge drain_bottom] 0.906513 1e-4] [near [dict get $charge drain_sti] 0.0966479 1e-4] \
        [near [dict get $charge drain_gate_edge] 0.0966479 1e-4] [near [dict get $charge drain_overlap] [overlap_charge 1.0 1.2] 1e-6] \
        [near [dict get $charge drain_fringe] 1.2 1e-4] [near [dict get $charge mid_bottom] 1.015757 1e-4] \
        [near [dict get $charge mid_overlap] $mid_overlap 1e-6] [near [dict get $charge mid_fringe] 1.2 1e-4] \
        [near [dict get $charge channel] 7.8 1e-9] [near [dict get $hand total] $total 1e-4]
} -result {1 1 1 1 1 1 1 1 1 1}

test hand-wiring "wiring to held nets counts, from d to m and between the gates not" -body {
    set charge [dict get [stand_in_hand] charge]
    list [near [dict get $charge drain_wiring] 1.2 1e-6] [near [dict get $charge mid_wiring] 1.2 1e-6]
} -result {1 1}

test hand-gate-unknown "a device whose gate has no voltage is refused" -body {
    hand_charge [netlist_parts [case drain_charge/hand_stack.spice]] $standins mos_tt 27 {d 1.2 m 0.6} {gc 1.0 b 0.0} 7.8
} -returnCodes error -result {X1 has its gate on g, which has no voltage}

test hand-channel-garbled "a channel's charge that is not a number or is negative is refused" -body {
    set parts [netlist_parts [case drain_charge/hand_stack.spice]]
    list [catch {hand_charge $parts $standins mos_tt 27 {d 1.2 m 0.6} {gc 1.0 g 0.0 b 0.0} 7,8} one] $one \
        [catch {hand_charge $parts $standins mos_tt 27 {d 1.2 m 0.6} {gc 1.0 g 0.0 b 0.0} -0.1} two] $two
} -result {1 {the channel's charge '7,8' is not a number of fC} 1 {the channel's charge '-0.1' is not a number of fC}}

# psp103 charges the overlap to the gate's voltage at flat band, close to it
# in accumulation and short of it as the overlap depletes
test overlap-voltage "the overlap's voltage is 0 at 0 V, near the voltage in accumulation and short of it in depletion" -body {
    set terms [kit_terms $models mos_tt {pre_layout 0 ng 1 rfmode 0}]
    list [expr {abs([overlap_voltage $terms 27 0.0]) < 1e-12}] [near [overlap_voltage $terms 27 1.0] 0.93963 1e-4] \
        [near [overlap_voltage $terms 27 -0.6] -0.50974 1e-4]
} -result {1 1 1}

test overlap-doping "a doping past the model's clip of 1e27 reads as 1e27, and a heavier doping depletes less" -body {
    set terms [kit_terms $models mos_tt {pre_layout 0 ng 1 rfmode 0}]
    set clipped [overlap_voltage [dict replace $terms novo 1e27] 27 -0.6]
    list [expr {[overlap_voltage [dict replace $terms novo 1e28] 27 -0.6] == $clipped}] \
        [expr {$clipped < [overlap_voltage $terms 27 -0.6]}]
} -result {1 1}

test hand-pre-layout "the overlap follows pre_layout: 20 nm extracted, 29 nm drawn" -body {
    list [near [dict get [kit_terms $standins mos_tt {pre_layout 0 ng 1 rfmode 0}] lov] 2.0e-8 1e-9] \
        [near [dict get [kit_terms $standins mos_tt {pre_layout 1 ng 1 rfmode 0}] lov] 2.9e-8 1e-9]
} -result {1 1}

test hand-corner "the corner's multipliers are read from its own section" -body {
    list [near [dict get [kit_terms $standins mos_ss {pre_layout 0 ng 1 rfmode 0}] cjorbot] 1.08e-3 1e-9] \
        [near [dict get [kit_terms $standins mos_tt {pre_layout 0 ng 1 rfmode 0}] cjorbot] 1.0e-3 1e-9]
} -result {1 1}

test hand-kit "the kit's own card gives its overlap after extraction, its oxide and its overlap doping" -body {
    set terms [kit_terms $models mos_tt {pre_layout 0 ng 1 rfmode 0}]
    list [near [dict get $terms lov] 2.0423e-8 1e-6] [near [dict get $terms toxo] 2.2404e-9 1e-6] [dict get $terms swjuncap] \
        [near [dict get $terms novo] 3.5714e25 1e-6] [dict get $terms swjunasym]
} -result {1 1 3.0 1 0.0}

test hand-missing-parameter "a card without pgat is refused" -body {
    kit_terms [case drain_charge/models_no_pgat] mos_tt {pre_layout 0 ng 1 rfmode 0}
} -returnCodes error -match glob -result {*sg13g2_moslv_parm.lib gives sg13g2_lv_nmos_psp no pgat}

test hand-missing-novo "a card without novo is refused" -body {
    kit_terms [case drain_charge/models] mos_tt {pre_layout 0 ng 1 rfmode 0}
} -returnCodes error -match glob -result {*sg13g2_moslv_parm.lib gives sg13g2_lv_nmos_psp no novo}

test hand-asymmetric "a card with asymmetric junctions is refused" -body {
    set folder [scratch drain-charge-asymmetric]
    file copy [file join $standins cornerMOSlv.lib] $folder
    write_text [file join $folder sg13g2_moslv_parm.lib] \
        [string map {"swjunasym     =  0.0" "swjunasym     =  1.0"} [read_text [file join $standins sg13g2_moslv_parm.lib]]]
    kit_terms $folder mos_tt {pre_layout 0 ng 1 rfmode 0}
} -returnCodes error -match glob -result {*swjunasym 0 does, and the kit has swjunasym 1.0}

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

test ratio-study-bound "measured over hand just inside the study's bound passes and just past it fails" -body {
    lassign $bound low high
    list [catch {hand_ratio charge [expr {$low * 10 + 0.001}] 10 $bound}] [catch {hand_ratio charge [expr {$high * 10 - 0.001}] 10 $bound}] \
        [catch {hand_ratio charge [expr {$low * 10 - 0.001}] 10 $bound}] [catch {hand_ratio charge [expr {$high * 10 + 0.001}] 10 $bound}]
} -result {0 0 1 1}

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

test corner-read "a run's section, temperature and vdd are read, and a second vdd that differs fails" -body {
    set folder [scratch drain-charge-corner]
    set header ".lib /kit/cornerMOSlv.lib mos_ss\n.temp 85\n.param vdd=1.14\n.param vpa=0.57"
    write_text [file join $folder run.sp] "* run\n$header\nVcascode cascode 0 1\n.param vdd=1.14\n.end\n"
    set one [run_corner $folder]
    write_text [file join $folder run.sp] "* run\n$header\n.param vdd=1.2\n.end\n"
    list $one [catch {run_corner $folder} message] $message
} -result {{mos_ss 85 1.14} 1 {*/run.sp gives vdd as '1.14', '1.2', not one number}} -match glob

# midpoint bound of 0.05 V around 0.6 V
test midpoint-inside "the run's midpoint just inside either side of its bound passes" -body {
    list [near [midpoint_check mid 0.6499 0.6 0.05] 0.0499 1e-6] [near [midpoint_check mid 0.5501 0.6 0.05] -0.0499 1e-6]
} -result {1 1}

test midpoint-high "a midpoint just over its bound fails" -body {
    midpoint_check mid 0.6501 0.6 0.05
} -returnCodes error -result {mid: the run's midpoint is 0.6501 V, +0.0501 V from the cascode's own 0.6000 V, outside 0.05 V}

test midpoint-low "a midpoint just under its bound fails" -body {
    midpoint_check mid 0.5499 0.6 0.05
} -returnCodes error -result {mid: the run's midpoint is 0.5499 V, -0.0501 V from the cascode's own 0.6000 V, outside 0.05 V}

test midpoint-garbled "a garbled midpoint is refused" -body {
    midpoint_check mid 0.6.1 0.6 0.05
} -returnCodes error -result {mid: '0.6.1' is not a number}

# stand-in slice with round terms: two terminals on m of 1 fF bottom, 0.1 fF
# sti and 0.1 fF gate edge, each with 2 fF overlap and 1 fF fringe, and 2 fF of wiring to s
test start-capacitance "m's capacitance at 0 V counts its junctions, overlaps, fringe and wiring to held nets" -body {
    near [start_capacitance [netlist_parts [case drain_charge/hand_stack.spice]] $standins mos_tt 27 m {d m}] 10.4e-15 1e-3
} -result 1

# the stand-in slice on the kit's model, its cascode alone at 1.0 V with d at
# 1.2 V and m's capacitance at 0 V, once and four times over
set kit_parts [netlist_parts [case drain_charge/kit_stack.spice]]
set quarter [expr {0.25 / 2.45e9}]
proc alone {name {factor 1}} {
    if {![info exists ::alone_runs($name)]} {
        set capacitance [expr {$factor * [start_capacitance $::kit_parts $::models mos_tt 27 m {d m}]}]
        set ::alone_runs($name) [list $capacitance [cascode_run [scratch drain-charge-alone-$name] $::kit_parts $::models mos_tt 27 1.0 1.2 \
            $capacitance $::quarter]]
    }
    return $::alone_runs($name)
}

test cascode-criterion "the midpoint's current is the criterion, capacitance * slope / quarter, and falls with four times the capacitance" -body {
    lassign [alone one] capacitance one
    lassign [alone four 4] capacitance_four four
    list [near [dict get $one current_a] [expr {$capacitance * [dict get $one slope_v] / $quarter}] 0.01] \
        [near [dict get $four current_a] [expr {$capacitance_four * [dict get $four slope_v] / $quarter}] 0.01] \
        [expr {[dict get $one v_mid_v] - [dict get $four v_mid_v] > 0.04}] [expr {[dict get $one v_mid_v] > 0.5 && [dict get $one v_mid_v] < 0.7}]
} -result {1 1 1 1}

test cascode-turned "both cascode fingers are run, the one turned round included" -body {
    alone one
    set alone_deck [read_text [file join $root build tests drain-charge-alone-one run.sp]]
    list [regexp -all -line {^x\d+ \S+ g \S+ 0 sg13_lv_nmos } $alone_deck] [regexp -line {^x0 d g m 0 } $alone_deck] [regexp -line {^x1 m g d 0 } $alone_deck]
} -result {2 1 1}

# the stand-in slice driven on the kit's model from 0 V, d to 1.2 V and m to
# the cascode's own midpoint with the cascode gate at 1.0 V, and m to 0.6 V
# with both gates at 0 V; the charge of both sources against the hand value
test hand-against-kit "the hand value reads the kit's charge of a slice within 1 %, with and without the cascode's channel" -body {
    set alone [lindex [alone one] 1]
    set v_mid [dict get $alone v_mid_v]
    set text [join [list "* stand-in slice on the kit's model" ".lib [file join $models cornerMOSlv.lib] mos_tt" .temp\ 27 \
        ".include [case drain_charge/kit_stack.spice]" "Vgc gc 0 1.0" \
        "Vd1 d1 0 pwl(0 0 1n 1.2)" "Vm1 m1 0 pwl(0 0 1n $v_mid)" "X1 d1 0 gc m1 0 0 stack_kit" \
        "Vd2 d2 0 pwl(0 0 1n 1.2)" "Vm2 m2 0 pwl(0 0 1n 0.6)" "X2 d2 0 0 m2 0 0 stack_kit" \
        .control "set num_threads=1" "tran 1p 1n" "let last = length(time) - 1" \
        "let on = -1e15 * integ(i(vd1) + i(vm1))" "let off = -1e15 * integ(i(vd2) + i(vm2))" \
        "let q_on = on\[last\]" "let q_off = off\[last\]" {echo "q_on_fc = $&q_on"} {echo "q_off_fc = $&q_off"} .endc .end] \n]
    set log [run_deck [scratch drain-charge-kit] $text]
    set on [hand_charge $kit_parts $models mos_tt 27 [dict create d 1.2 m $v_mid] {gc 1.0 g 0.0 b 0.0} [dict get $alone channel_fc]]
    set off [hand_charge $kit_parts $models mos_tt 27 {d 1.2 m 0.6} {gc 0.0 g 0.0 b 0.0} 0.0]
    list [near [figure $log q_on_fc] [dict get $on total] 0.01] [near [figure $log q_off_fc] [dict get $off total] 0.01] \
        [expr {[dict get $alone channel_fc] > 0.1 * [dict get $on total]}]
} -result {1 1 1}

test cascode-missing-model "a model folder without cornerMOSlv.lib fails the run" -body {
    cascode_run [scratch drain-charge-alone-missing] $kit_parts [case drain_charge/no_models] mos_tt 27 1.0 1.2 30e-15 $quarter
} -returnCodes error -match glob -result {*no_models/cornerMOSlv.lib: no such file}

test cascode-wrong-model "a corner library without the device fails the run" -body {
    cascode_run [scratch drain-charge-alone-wrong] $kit_parts $standins mos_tt 27 1.0 1.2 30e-15 $quarter
} -returnCodes error -match glob -result {*ngspice.log: ngspice reported *}

test cascode-none "a slice without a cascode from d to m is refused" -body {
    set parts [dict create devices [lrange [dict get $kit_parts devices] 2 3] capacitors {}]
    cascode_run [scratch drain-charge-alone-none] $parts $models mos_tt 27 1.0 1.2 30e-15 $quarter
} -returnCodes error -result {the slice has no cascode from d to m with its gate on gc}

test cascode-garbled-input "a garbled bias is refused" -body {
    cascode_run [scratch drain-charge-alone-garbled] $kit_parts $models mos_tt 27 1,0 1.2 30e-15 $quarter
} -returnCodes error -result {cascode: '1,0' is not a number}

# stand-in logs copied into a folder as ngspice.log
proc cascode_log {name} {
    set folder [scratch drain-charge-log-$name]
    file copy [case drain_charge/cascode_$name.txt] [file join $folder ngspice.log]
    return $folder
}

test cascode-log-garbled "a garbled midpoint in the cascode's log fails" -body {
    cascode_figures [cascode_log garbled]
} -returnCodes error -match glob -result {*ngspice.log printed v_mid_v as '0.59.7502', not a number}

test cascode-log-error "an error of ngspice in the cascode's log fails, whatever it printed after" -body {
    cascode_figures [cascode_log error]
} -returnCodes error -match glob -result {*ngspice.log: ngspice reported error: measure  v_mid  when(when) : out of interval}

test cascode-log-missing "a folder without ngspice.log fails" -body {
    cascode_figures [case drain_charge/no_run]
} -returnCodes error -match glob -result {*no_run has no ngspice.log}

# the deck with the 560 um slice alone
proc slice_deck {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^[VX][dh]?(\d+) } $line -> width] && $width != 560} {
            continue
        }
        lappend kept $line
    }
    if {[regsub -line {^foreach width .*$} [join $kept \n] {foreach width 560} text] != 1 \
            || [regexp -all -line {^[VX][dh]?560 } $text] != 4} {
        error "the deck's widths were not found"
    }
    return $text
}

# the clean deck and a copy with the deliberate bug of
# tests/faults/drain_charge_gate_vdd.patch, each with the 560 um slice alone,
# as two benches of one signoff sim at tt on one core; returns its folder
proc fault_run {} {
    if {[info exists ::fault_out]} {
        return $::fault_out
    }
    set work [scratch drain-charge-fault]
    set relative [string range $work [string length $::root]+1 end]
    set tree [file join $work tree]
    file mkdir [file join $tree study]
    file copy $::deck [file join $tree study]
    exec patch -s -d $tree -p1 < [file join $::root tests faults drain_charge_gate_vdd.patch]
    write_text [file join $work clean.sp] [slice_deck [read_text $::deck]]
    write_text [file join $work gate_vdd.sp] [slice_deck [read_text [file join $tree study drain_charge.sp]]]
    write_text [file join $work drain_charge.toml] [join [list {include = "signoff/cmcd_pa.limits.toml"} "" \
        {[library]} {cells = ["stack_560"]} {layout = "build/study/switch_sizing/{cell}.gds"} \
        {schematic = "study/switch_sizing/{cell}.spice"} {parasitics = "rc"} "" \
        {[[bench]]} {name = "charge"} "deck = \"$relative/clean.sp\"" "" \
        {[[bench]]} {name = "gate_vdd"} "deck = \"$relative/gate_vdd.sp\""] \n]\n

    set stacks [file join $::root build study switch_sizing]
    if {![file exists [file join $stacks stack_560.gds]]} {
        lassign [build_cell [file join $::root study switch_sizing stack_560.tcl] $stacks] status output
        if {$status} {
            error "stack_560 did not build:\n$output"
        }
    }
    catch {exec sh -c "cd [list $::root] && signoff sim [list $relative/drain_charge.toml] charge gate_vdd --corner tt\
        --out [list $relative/signoff] -j 1" 2>@1} output
    if {![regexp -line {^Not a sign-off} $output]} {
        error "signoff sim did not finish:\n$output"
    }
    set ::fault_out [file join $work signoff]
    return $::fault_out
}

test fault-clean "the clean deck's 560 um slice at tt passes the hand check" -body {
    dict get [hand_check [fault_run] charge tt 560 [scratch drain-charge-fault-clean]] failures
} -result {}

test fault-gate-vdd "with the cascode gate at vdd both the charge and the midpoint fail the hand check" -body {
    set run [file join [fault_run] spec gate_vdd tt]
    set check [hand_check [fault_run] gate_vdd tt 560 [scratch drain-charge-fault-gate-vdd]]
    set failures [dict get $check failures]
    list [figure [read_text [file join $run run.log]] v_cascode_v] [llength $failures] \
        [string match "drain charge at 560 um, tt: measured over hand is *, outside [join $bound { to }]" [lindex $failures 0]] \
        [string match "midpoint at 560 um, tt: *" [lindex $failures 1]] [expr {[dict get $check ratio] > 1.1}]
} -result {1.2 2 1 1 1}

cleanupTests
