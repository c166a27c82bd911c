source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The cases under tests/cases/fft are written by tests/cases/fft/make_cases.tcl.

set period [expr {1 / 2.45e9}]

proc fft {args} {
    exec python3 [file join $::root bench fft.py] {*}$args
}

# the exit status and message of a run that must fail
proc refusal {args} {
    if {![catch {exec python3 [file join $::root bench fft.py] {*}$args} message options]} {
        return [list 0 $message]
    }
    lassign [dict get $options -errorcode] kind process status
    if {$kind ne "CHILDSTATUS"} {
        return [list $kind $message]
    }
    return [list $status $message]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance}
}

# 10 log10(1 V^2 / (2 * 100 ohm) / 1 mW) = 6.9897 dBm
test fft-sine "a 1 V sine into 100 ohm reads 6.99 dBm, all of it in the fundamental" -body {
    set log [fft [case fft/sine_1v.txt] --start 0 --periods 10]
    list [near [figure $log pout_dbm] 6.9897 0.01] [near [figure $log pout_fft_err_db] 0 0.01]
} -result {1 1}

test fft-load "the same sine into 50 ohm reads 10.00 dBm" -body {
    format %.2f [figure [fft [case fft/sine_1v.txt] --start 0 --periods 10 --rl 50] pout_dbm]
} -result 10.00

# the load takes 1.01 times the fundamental's power, so 10 log10(1 / 1.01) = -0.0432 dB
test fft-third "a third at 0.1 V on an uneven grid reads -20 dBc" -body {
    set log [fft [case fft/hd3_20dbc.txt] --start 0 --periods 10]
    set hd3 [figure $log hd3_dbc]
    list [near $hd3 -20.0 0.05] [expr {$hd3 < 0}] [near [figure $log pout_fft_err_db] -0.0432 0.005]
} -result {1 1 1}

# 0.5 V with 0.2 V of third: 10 log10(0.25 / 200 / 1e-3) = 0.9691 dBm and
# 20 log10(0.4) = -7.9588 dBc; a clean 1 V from the fifth period on
test fft-window-early "a window over the first three periods reads only them" -body {
    set log [fft [case fft/window.txt] --start 0 --periods 3]
    list [near [figure $log pout_dbm] 0.9691 0.01] [near [figure $log hd3_dbc] -7.9588 0.05]
} -result {1 1}

test fft-window-late "a window over periods five to eight reads the clean sine" -body {
    set log [fft [case fft/window.txt] --start [expr {5 * $period}] --periods 4]
    list [near [figure $log pout_dbm] 6.9897 0.01] [expr {[figure $log hd3_dbc] < -60}]
} -result {1 1}

# ngspice writes a breakpoint's time twice, and the later value holds
test fft-breakpoint "a time written twice keeps its second value" -body {
    set log [fft [case fft/breakpoint.txt] --start 0 --periods 10]
    list [near [figure $log pout_dbm] 6.9897 0.01] [near [figure $log pout_fft_err_db] 0 0.01]
} -result {1 1}

test fft-exact-end "a file that ends on the window's end passes" -body {
    near [figure [fft [case fft/exact_end.txt] --start 0 --periods 10] pout_dbm] 6.9897 0.01
} -result 1

test fft-sparse-limit "8 points a period pass" -body {
    near [figure [fft [case fft/sparse_limit.txt] --start 0 --periods 10] pout_dbm] 6.9897 0.01
} -result 1

foreach {name pattern} {
    missing.txt         {missing.txt: no such file}
    empty.txt           {empty.txt: no time points}
    garbled.txt         {garbled.txt:251: expected a time and a voltage}
    nan.txt             {nan.txt:251: expected a time and a voltage}
    backwards.txt       {backwards.txt:252: time goes back}
    three_columns.txt   {three_columns.txt:1: expected a time and a voltage}
    short_end.txt       {before the window end}
    sparse_under.txt    {79 time points in 10 periods}
    zero.txt            {no fundamental}
    third_only.txt      {no fundamental}
} {
    test fft-bad-[file rootname $name] "a file that is $name fails" -body {
        lassign [refusal [case fft/$name] --start 0 --periods 10] status message
        list $status [string match "fft.py: *$pattern*" $message] [llength [split $message \n]]
    } -result {1 1 1}
}

test fft-bad-start "a window that starts before the file fails" -body {
    lassign [refusal [case fft/sine_1v.txt] --start=-1e-10 --periods 10] status message
    list $status [string match "*after the window start*" $message]
} -result {1 1}

foreach periods {2.5 0 -1} {
    test fft-bad-periods-$periods "$periods periods fail" -body {
        lassign [refusal [case fft/sine_1v.txt] --start 0 --periods=$periods] status message
        list $status [string match "*not a positive whole number of periods*" $message]
    } -result {2 1}
}

# a clean sine's third sits at the interpolation floor, near -170 dBc, and is
# left out
test fft-points "64 and 1024 points a period agree within 0.01 dB" -body {
    set apart {}
    foreach {name start periods names} [list \
            sine_1v.txt 0 10 {pout_dbm pload_dbm pout_fft_err_db} \
            hd3_20dbc.txt 0 10 {pout_dbm pload_dbm pout_fft_err_db hd3_dbc} \
            window.txt 0 3 {pout_dbm pload_dbm pout_fft_err_db hd3_dbc} \
            sparse_limit.txt 0 10 {pout_dbm pload_dbm pout_fft_err_db}] {
        set coarse [fft [case fft/$name] --start $start --periods $periods --points 64]
        set fine [fft [case fft/$name] --start $start --periods $periods --points 1024]
        foreach quantity $names {
            if {![near [figure $coarse $quantity] [figure $fine $quantity] 0.01]} {
                lappend apart "$name $quantity"
            }
        }
    }
    set apart
} -result {}

# copies of fft.py with the deliberate bugs of tests/faults, which the
# figures above must not accept
proc planted {patch args} {
    set work [scratch fft-[file rootname $patch]]
    file mkdir [file join $work bench]
    file copy [file join $::root bench fft.py] [file join $work bench fft.py]
    exec patch -s -d $work -p1 < [file join $::root tests faults $patch]
    exec python3 [file join $work bench fft.py] {*}$args
}

test planted-amplitude "a copy that halves every amplitude reads the sine 6.02 dB low" -body {
    set log [planted fft_half_amplitude.patch [case fft/sine_1v.txt] --start 0 --periods 10]
    list [near [figure $log pout_dbm] 6.9897 0.01] [format %.2f [figure $log pout_fft_err_db]]
} -result {0 -6.02}

test planted-sense "a copy that turns the third's ratio round reads +20 dBc" -body {
    set hd3 [figure [planted fft_hd3_sense.patch [case fft/hd3_20dbc.txt] --start 0 --periods 10] hd3_dbc]
    list [near $hd3 -20.0 0.05] [format %.1f $hd3]
} -result {0 20.0}

# the case's sine crests at a quarter period, and every period after it
test fft-lead-zero "a crest at the given time leads by nothing" -body {
    set log [fft [case fft/sine_1v.txt] --start 0 --periods 10 --crest [expr {5.25 * $period}]]
    near [figure $log lead_deg] 0 0.01
} -result 1

test fft-lead-early "a crest an eighth of a period before the given time leads by 45 degrees" -body {
    format %.2f [figure [fft [case fft/sine_1v.txt] --start 0 --periods 10 --crest [expr {0.375 * $period}]] lead_deg]
} -result 45.00

test fft-lead-late "a crest an eighth of a period after the given time lags by 45 degrees" -body {
    format %.2f [figure [fft [case fft/sine_1v.txt] --start 0 --periods 10 --crest [expr {0.125 * $period}]] lead_deg]
} -result -45.00

test fft-lead-third "a third harmonic does not move the fundamental's crest" -body {
    set log [fft [case fft/hd3_20dbc.txt] --start 0 --periods 10 --crest [expr {0.25 * $period}]]
    near [figure $log lead_deg] 0 0.05
} -result 1

test fft-lead-none "no lead is printed without a crest time" -body {
    regexp {lead_deg} [fft [case fft/sine_1v.txt] --start 0 --periods 10]
} -result 0

test fft-lead-window "a window that starts later reads the same lead" -body {
    set log [fft [case fft/sine_1v.txt] --start [expr {2 * $period}] --periods 6 --crest [expr {5.375 * $period}]]
    format %.2f [figure $log lead_deg]
} -result 45.00

test fft-lead-wrap "leads past half a period wrap round to the other side" -body {
    set early [fft [case fft/sine_1v.txt] --start 0 --periods 10 --crest [expr {0.625 * $period}]]
    set late [fft [case fft/sine_1v.txt] --start 0 --periods 10 --crest [expr {0.875 * $period}]]
    list [format %.2f [figure $early lead_deg]] [format %.2f [figure $late lead_deg]]
} -result {135.00 -135.00}

test fft-lead-nan "a crest time that is not finite is refused" -body {
    lindex [refusal [case fft/sine_1v.txt] --start 0 --periods 10 --crest nan] 0
} -result 2

test fft-lead-word "a crest time that is not a number is refused" -body {
    lindex [refusal [case fft/sine_1v.txt] --start 0 --periods 10 --crest late] 0
} -result 2

cleanupTests
