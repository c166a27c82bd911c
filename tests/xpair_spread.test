source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Signoff's bounds of the pair's mismatch, read for the spread comparison in
# tests/record/xpair_spread.test, which runs after the sign-off that writes
# the record ('make signoff'), and the factor-of-2 test that it applies.

test factor-limits "a spread just inside a factor of 2 either way passes, just past it fails" -body {
    list [within_factor 1.99 1.0 2] [within_factor 2.01 1.0 2] \
        [within_factor 0.501 1.0 2] [within_factor 0.499 1.0 2]
} -result {1 0 1 0}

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
