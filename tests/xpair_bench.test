source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# the pair and latch benches with their cells replaced by stand-ins
proc bench_run {tag deck standin {parameters ""}} {
    bench_deck $deck $tag [list ".param vdd=1.2 $parameters" [list .include [file normalize $standin]]]
}

set xpair [file join $root bench xpair.sp]
set latch [file join $root bench latch.sp]

test mismatch-high "101 uA on a and 99 uA on b read as +2.00 %" -body {
    set value [figure [bench_run high $xpair [case xpair/sources.spice] "current_a=101u current_b=99u"] mismatch_pct]
    format %+.2f $value
} -result +2.00

test mismatch-low "99 uA on a and 101 uA on b read as -2.00 %" -body {
    set value [figure [bench_run low $xpair [case xpair/sources.spice] "current_a=99u current_b=101u"] mismatch_pct]
    format %+.2f $value
} -result -2.00

test currents "the two drain currents are printed in uA" -body {
    set log [bench_run currents $xpair [case xpair/sources.spice] "current_a=101u current_b=99u"]
    list [format %.2f [figure $log current_a_ua]] [format %.2f [figure $log current_b_ua]]
} -result {101.00 99.00}

# the deck with its sense turned round, as the planted bug has it
test mismatch-sense "a deck that takes b less a is caught" -body {
    set work [scratch xpair-sense]
    file copy $xpair [file join $work xpair.sp]
    exec patch -s -d $work -p2 < [file join $root tests faults xpair_sense.patch]
    set value [figure [bench_run sense [file join $work xpair.sp] [case xpair/sources.spice] "current_a=101u current_b=99u"] mismatch_pct]
    format %+.2f $value
} -result -2.00

test mismatch-open "a pair whose drains carry nothing prints no mismatch" -body {
    figure [bench_run open $xpair [case xpair/open.spice]] mismatch_pct
} -result none

# 1 + 2 + 0.5 + 0.25 uA from the four inputs at vdd; the 4 uA from
# disable_n, which the bench holds at vss, is not supply current
test disabled-sum "the disabled current is the sum from every input held at vdd" -body {
    format %.3f [figure [bench_run currents $latch [case latch/currents.spice]] idd_disabled_ua]
} -result 3.750

# the release is at 70 ps, where disable crosses vdd/2, and the ramps are
# 0.9 vdd apart when 0.1 + 1.1 (t - 100 ps) / 400 ps = 1.08, at 456.36 ps
test regeneration "the ramps read 386.4 ps from the release to 0.9 vdd" -body {
    set value [figure [bench_run ramps $latch [case latch/ramps.spice]] regen_ps]
    expr {abs($value - 386.36) < 1.0}
} -result 1

test regeneration-backwards "a latch that settles the other way prints no time" -body {
    set log [bench_run backwards $latch [case latch/backwards.spice]]
    list [figure $log regen_ps] [regexp {regenerated .*failed} $log]
} -result {none 1}

cleanupTests
