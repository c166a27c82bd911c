source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Signoff's bounds of the pair's mismatch, read for the spread comparison in
# tests/record/xpair_spread.test, which runs after the sign-off that writes
# the record ('make signoff'), and the factor that it applies.

test factor-limits "a spread just inside the factor of 1.3 either way passes, just past it fails" -body {
    list [within_factor 1.299 1.0 $xpair_spread_factor] [within_factor 1.301 1.0 $xpair_spread_factor] \
        [within_factor 0.770 1.0 $xpair_spread_factor] [within_factor 0.768 1.0 $xpair_spread_factor]
} -result {1 0 1 0}

# the sign-off of 2026-12-22 gave 0.571 % against an estimate of 0.542 %
test factor-faults "at the recorded point a device lost from either side or a doubled sigma fails" -body {
    set measured 0.571
    set expected 0.542
    list [within_factor $measured $expected $xpair_spread_factor] \
        [within_factor $measured [expr {$expected / sqrt(2)}] $xpair_spread_factor] \
        [within_factor [expr {$measured / sqrt(2)}] $expected $xpair_spread_factor] \
        [within_factor [expr {2 * $measured}] $expected $xpair_spread_factor] \
        [within_factor [expr {$measured / 2}] $expected $xpair_spread_factor]
} -result {1 0 0 0 0}

test bounds-missing "a missing signoff record is refused" -body {
    signoff_sigma [case xpair/nowhere.csv] xpair_mismatch
} -returnCodes error -match glob -result {*is missing*}

test bounds-garbled "a record without both bounds is refused" -body {
    signoff_sigma [case xpair/values_garbled.csv] xpair_mismatch
} -returnCodes error -match glob -result {*holds no pair of xpair_mismatch bounds*}

test bounds-other-row "a record of another row gives no bounds" -body {
    signoff_sigma [case driver/values_rising.csv] xpair_mismatch
} -returnCodes error -match glob -result {*holds no pair of xpair_mismatch bounds*}

test bounds-read "the sigma is a sixth of the span between the bounds, in either order" -body {
    list [format %.3f [signoff_sigma [case xpair/values_rising.csv] xpair_mismatch]] \
        [format %.3f [signoff_sigma [case xpair/values_falling.csv] xpair_mismatch]]
} -result {0.500 0.500}

cleanupTests
