source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study bank_pa.tcl]
source [file join $root lib build.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a bench log as the deck prints it: codes from 100 fF in steps, 31 steps
proc bench_log {{codes {}} {skip {}}} {
    if {![llength $codes]} {
        for {set code 0} {$code < 32} {incr code} {
            lappend codes [expr {100.0 + 2.0 * $code}]
        }
    }
    set lines {"vth_v = 0.451"}
    foreach value $codes {
        lappend lines "code_c_ff = $value" "code_q = 50"
    }
    for {set step 0} {$step < 31} {incr step} {
        lappend lines "dnl_lsb = [expr {$step == 7 ? 0.12 : ($step == 19 ? -0.09 : 0.0)}]"
    }
    foreach {name value} {inl_lsb 0.3 c_min_ff 100.0 c_max_ff 162.0 q_min 36.6 off_ratio 0.662
            vpeak_v 1.2979 forward_mv 37.6 off_margin_mv 449.6} {
        if {$name ne $skip} {
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

# the configuration's cells
test names-read "the candidates are read in the order of their entries" -body {
    candidate_names "\[library\]\nlayout = \"y\"\n\n\[\[cell\]\]\nname = \"bank_cap30\"\n\n\[\[bench\]\]\nname = \"capbank\"\n\n\[\[cell\]\]\nname = \"bank_cap24\"\n"
} -result {bank_cap30 bank_cap24}

test names-none "a configuration without a cell entry fails" -body {
    candidate_names "\[library\]\nlayout = \"y\"\n\[\[bench\]\]\nname = \"capbank\"\n"
} -returnCodes error -result {the configuration has no [[cell]] entry}

test names-unnamed "a cell entry without a name fails" -body {
    candidate_names "\[\[cell\]\]\nname = \"bank_cap24\"\n\[\[cell\]\]\nrow = false\n"
} -returnCodes error -result {a [[cell]] entry has no name that is a cell name}

test names-garbled "an unquoted name fails" -body {
    candidate_names "\[\[cell\]\]\nname = bank_cap24\n"
} -returnCodes error -result {a [[cell]] entry has no name that is a cell name}

test names-study "the study's configuration names its five candidates" -body {
    set handle [open [file join $root study bank_pa.toml]]
    set text [read $handle]
    close $handle
    candidate_names $text
} -result {bank_cap24 bank_cap26 bank_cap26_half bank_cap30 bank_cap34}

# the bench's figures
test figures-read "the codes, the steps and each single figure are read" -body {
    set figures [bench_figures test [bench_log]]
    list [llength [dict get $figures codes]] [llength [dict get $figures steps]] [dict get $figures q_min] \
        [dict get $figures off_margin_mv] [lindex [dict get $figures codes] 31]
} -result {32 31 36.6 449.6 162.0}

test figures-missing "a log without one single figure fails" -body {
    bench_figures test [bench_log {} forward_mv]
} -returnCodes error -result {test printed no forward_mv}

test figures-short "a log of 31 codes fails" -body {
    bench_figures test [bench_log [lrange [lrepeat 32 1.0] 1 end]]
} -returnCodes error -result {test printed 31 values of code_c_ff, not 32}

test figures-twice "a single figure printed twice fails" -body {
    bench_figures test "[bench_log]\nq_min = 30"
} -returnCodes error -result {test printed q_min 2 times}

test figures-garbled "a figure that is not a number fails" -body {
    bench_figures test [string map {"q_min = 36.6" "q_min = 3b.6"} [bench_log]]
} -returnCodes error -result {test: q_min '3b.6' is not a number}

# lsb from codes 0 and 31, not from the least and greatest
test lsb-span "the lsb is code 31 less code 0, over 31" -body {
    near [bank_lsb [dict get [bench_figures test [bench_log]] codes]] 2.0 1e-12
} -result 1

test lsb-ends "a code below code 0 and one above code 31 leave the lsb unchanged" -body {
    set codes [lrepeat 32 150.0]
    lset codes 0 100.0
    lset codes 31 131.0
    lset codes 5 90.0
    lset codes 20 140.0
    near [bank_lsb $codes] 1.0 1e-12
} -result 1

test lsb-flat "code 31 equal to code 0 fails" -body {
    bank_lsb [lrepeat 32 100.0]
} -returnCodes error -result {code 31 is not above code 0}

test lsb-short "31 codes fail" -body {
    bank_lsb [lrepeat 31 100.0]
} -returnCodes error -result {31 code capacitances, not 32}

test lsb-garbled "a code that is not a number fails" -body {
    bank_lsb [list 1OO {*}[lrepeat 31 131.0]]
} -returnCodes error -result {code 0 '1OO' is not a number}

# range
test range-span "the range is c_max less c_min" -body {
    near [tuning_range 630.1 937.8] 307.7 1e-9
} -result 1

test range-swapped "c_max below c_min fails, by 0.1 fF" -body {
    tuning_range 937.8 937.7
} -returnCodes error -result {c_max_ff 937.7 is below c_min_ff 937.8}

test range-garbled "a c_min that is not a number fails" -body {
    tuning_range 630,1 937.8
} -returnCodes error -result {c_min_ff '630,1' is not a number}

# least and greatest dnl step
test extremes-order "the least and greatest are found in either order" -body {
    list [extremes dnl {-0.11 0.02 0.14}] [extremes dnl {0.14 0.02 -0.11}] [extremes dnl {0.02 -0.11 0.14 0.01}]
} -result {{-0.11 0.14} {-0.11 0.14} {-0.11 0.14}}

test extremes-one "a single value is both the least and the greatest" -body {
    extremes dnl {0.05}
} -result {0.05 0.05}

test extremes-bench "the bench's steps give their least and greatest" -body {
    extremes dnl [dict get [bench_figures test [bench_log]] steps]
} -result {-0.09 0.12}

test extremes-empty "no values fail" -body {
    extremes dnl {}
} -returnCodes error -result {no values of dnl}

test extremes-garbled "a value that is not a number fails" -body {
    extremes dnl {0.1 nan -0.1}
} -returnCodes error -result {dnl 'nan' is not a number}

# row verdicts of signoff sim
set verdicts "capbank tt: q_min=30
row capbank_dnl, met: 0.26 LSB (at least -0.5, at most 0.5) at tt
row capbank_vpeak, met: 1.29575 V (at most 1.3) at tt
row capbank_q, missed: 24.99 (at least 25) at tt
row capbank_forward, met: 50.7 mV (at most 100) at tt
row capbank_off_margin, met: 449.5 mV (at least 100) at tt
Not a sign-off. Extracted netlists; runs in build/signoff/x/spec"

test verdicts-missed "a missed row is listed, the met ones are not" -body {
    missed_rows [row_verdicts test $verdicts]
} -result capbank_q

test verdicts-met "every row met lists none" -body {
    missed_rows [row_verdicts test [string map {missed met} $verdicts]]
} -result {}

test verdicts-missing "an output without one row fails" -body {
    row_verdicts test [regsub -line {^row capbank_forward.*$} $verdicts {}]
} -returnCodes error -result {signoff sim of test judged no row capbank_forward}

# cpu time
test cpu-read "user and system seconds add up, after time's line on the exit status" -body {
    list [near [cpu_seconds test "97.52,0.88\n"] 98.4 1e-9] \
        [near [cpu_seconds test "Command exited with non-zero status 1\n97.52,0.88\n"] 98.4 1e-9]
} -result {1 1}

test cpu-empty "an empty time file fails" -body {
    cpu_seconds test ""
} -returnCodes error -result {test: '' is not a user and a system time}

test cpu-garbled "a time that is not a number fails" -body {
    cpu_seconds test "97.52,0.8.8"
} -returnCodes error -result {test system time '0.8.8' is not a number}

# signoff's report
proc report {drc {area 3191.7}} {
    set figures [expr {$area eq "" ? "" : "\"bank_a.area_um2\": $area, "}]
    return "{\"verdict\": \"FAIL\", \"figures\": {$figures\"bank_b.area_um2\": 3422.8},
        \"checks\": {\"drc\": {\"status\": \"fail\", \"items\": \[$drc,
            {\"name\": \"bank_b\", \"status\": \"pass\", \"text\": \"no violation\"}\]},
        \"lvs\": {\"status\": \"pass\", \"items\": \[{\"name\": \"bank_a\", \"status\": \"pass\", \"text\": \"196 devices\"},
            {\"name\": \"bank_b\", \"status\": \"pass\", \"text\": \"196 devices\"}\]}}}"
}
set failing {{"name": "bank_a", "status": "fail", "text": "24 TM1.a"}}

test report-read "each candidate's drc, lvs and area are read, a failure with its text" -body {
    set results [layout_results [report $failing] {bank_a bank_b}]
    list [dict get $results bank_a drc] [dict get $results bank_b drc] [dict get $results bank_a lvs] [dict get $results bank_a area]
} -result {{fail {24 TM1.a}} {pass {no violation}} {pass {196 devices}} 3191.7}

test report-no-item "a candidate that the drc check does not list fails" -body {
    layout_results [report {{"name": "bank_c", "status": "pass", "text": "no violation"}}] {bank_a bank_b}
} -returnCodes error -result {the report's drc check has no item bank_a}

test report-no-area "a candidate without an area fails" -body {
    layout_results [report $failing ""] {bank_a bank_b}
} -returnCodes error -result {the report gives no area of bank_a}

test report-garbled "a report that is not json fails" -body {
    layout_results [string range [report $failing] 0 end-5] {bank_a bank_b}
} -returnCodes error -result {the report of signoff run cannot be read}

# the pick: a candidate is clean, meets every row and keeps its dnl within the bound at each corner
proc candidate {c_min {least -0.1} {greatest 0.1} {missed {}} {drc pass} {lvs pass}} {
    set candidate [dict create drc [list $drc ""] lvs [list $lvs ""]]
    foreach corner {tt ss_hot ff_cold} {
        dict set candidate corners $corner [dict create c_min_ff $c_min dnl [list $least $greatest] missed {}]
    }
    dict set candidate corners ss_hot missed $missed
    return $candidate
}

test eligible-edges "dnl steps of exactly the bound either way are eligible" -body {
    list [eligible [candidate 300 -0.25 0.25] 0.25] [eligible [candidate 300 -0.25 0.0] 0.25]
} -result {1 1}

test eligible-past "a step 0.0001 lsb past the bound either way is not" -body {
    list [eligible [candidate 300 -0.2501 0.1] 0.25] [eligible [candidate 300 -0.1 0.2501] 0.25]
} -result {0 0}

test eligible-row "a row missed at one corner is not eligible" -body {
    eligible [candidate 300 -0.1 0.1 capbank_q] 0.25
} -result 0

test eligible-layout "a drc or lvs failure is not eligible" -body {
    list [eligible [candidate 300 -0.1 0.1 {} fail] 0.25] [eligible [candidate 300 -0.1 0.1 {} pass fail] 0.25]
} -result {0 0}

test eligible-corner "a candidate without a run at ff_cold fails" -body {
    set one [candidate 300]
    dict unset one corners ff_cold
    eligible $one 0.25
} -returnCodes error -result {no run at ff_cold}

test pick-least "the least c_min is picked, in either order" -body {
    list [pick [dict create a [candidate 300] b [candidate 264]] 0.25] [pick [dict create b [candidate 264] a [candidate 300]] 0.25]
} -result {b b}

test pick-skip "the least c_min that is not eligible gives way to the next, in either order" -body {
    list [pick [dict create a [candidate 300] b [candidate 264 -0.1 0.26] c [candidate 350]] 0.25] \
        [pick [dict create c [candidate 350] b [candidate 264 -0.1 0.26] a [candidate 300]] 0.25]
} -result {a a}

test pick-tie "of two equal c_min the first is picked" -body {
    pick [dict create a [candidate 300] b [candidate 300]] 0.25
} -result a

test pick-none "no eligible candidate picks none" -body {
    pick [dict create a [candidate 300 -0.3 0.1] b [candidate 264 -0.1 0.1 capbank_dnl]] 0.25
} -result {}

# the amplifier's bank is the chosen candidate, under its own names
test chosen-cell "cells/bank_pa.tcl holds the parameters of bank_cap26" -body {
    expr {[read_cell [file join $root cells bank_pa.tcl]] eq [read_cell [file join $root study bank_pa bank_cap26.tcl]]}
} -result 1

test chosen-netlist "spice/bank_pa.spice is bank_cap26's netlist under the names bank_pa and bank_pa_unit" -body {
    set ours [regsub -all -line {^\*.*\n} [read_text [file join $root spice bank_pa.spice]] {}]
    set candidate [regsub -all -line {^\*.*\n} [read_text [file join $root study bank_pa bank_cap26.spice]] {}]
    expr {$ours eq [string map {bank_cap26_unit bank_pa_unit bank_cap26 bank_pa} $candidate]}
} -result 1


cleanupTests
