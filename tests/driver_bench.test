source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# the driver bench with drv_ref replaced by a stand-in
proc bench_run {tag deck standin duty} {
    bench_deck $deck $tag [list ".param vdd=1.2 duty=$duty" [list .include [file normalize $standin]]]
}

set deck [file join $root bench driver.sp]
set pulse [case driver/pulse.spice]

test duty-low "a 48 % pulse reads as -2.00 %" -body {
    set value [figure [bench_run low $deck $pulse 0.48] duty_err_pct]
    expr {abs($value + 2.0) <= 0.02}
} -result 1

test duty-high "a 52 % pulse reads as +2.00 %" -body {
    set value [figure [bench_run high $deck $pulse 0.52] duty_err_pct]
    expr {abs($value - 2.0) <= 0.02}
} -result 1

# the deck with its sense turned round, as the planted bug has it, reads
# the 48 % pulse as +2, so the test above would fail on it
test duty-sense "a deck that measures the low time is caught" -body {
    set work [scratch driver-sense]
    file copy $deck [file join $work driver.sp]
    set patch [file join $root tests faults duty_sense.patch]
    exec patch -s -d $work -p2 < $patch
    set value [figure [bench_run sense [file join $work driver.sp] $pulse 0.48] duty_err_pct]
    list [expr {abs($value + 2.0) <= 0.02}] [expr {abs($value - 2.0) <= 0.02}]
} -result {0 1}

# an output that never crosses half the supply leaves no duty figure, and
# ngspice reports the measurement that failed, which voids the run
test duty-no-crossing "an output with no crossing prints no duty figure" -body {
    set log [bench_run flat $deck [case driver/flat.spice] 0.5]
    list [figure $log duty_err_pct] [regexp {rise1 .*failed} $log]
} -result {none 1}

# the stand-in's 20 ps linear edges take 16 ps from 10 to 90 %
test edges "the stand-in's edges read as 16 ps" -body {
    set log [bench_run edges $deck $pulse 0.5]
    list [expr {abs([figure $log rise_ps] - 16.0) < 0.1}] [expr {abs([figure $log fall_ps] - 16.0) < 0.1}]
} -result {1 1}

# the stand-in's force acts through 1 kohm and 10 fF, whose output lags a
# ramp by its time constant, 10 ps, once past the ramp's first few tau
test forced-stand-in "the stand-in reads 0 mV of forced excursion and 10 ps of force delay" -body {
    set log [bench_run forced $deck $pulse 0.5]
    list [expr {abs([figure $log forced_mv]) < 0.01}] [expr {abs([figure $log force_delay_ps] - 10.0) < 0.5}]
} -result {1 1}

cleanupTests
