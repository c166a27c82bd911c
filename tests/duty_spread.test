source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The kit's mismatch parameters and signoff's bounds, read for the driver's
# duty spread comparison in tests/record/duty_spread.test, which runs after
# the sign-off that writes the record ('make signoff').

set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

test parameters "the kit's mismatch parameters are read" -body {
    dict get [mismatch_parameters [file join $models sg13g2_moslv_mismatch.lib]] nmos delvto
} -result 0.0039

test parameters-missing "a model file without them is refused" -body {
    mismatch_parameters [case driver/no_mismatch.lib]
} -returnCodes error -match glob -result {*gives no delvto mismatch for nmos}

test bounds-missing "a missing signoff record is refused" -body {
    signoff_sigma [case driver/nowhere.csv] driver_duty
} -returnCodes error -match glob -result {*is missing*}

test record-missing "a file that the sign-off's record lacks is refused, naming the command that makes it" -body {
    signoff_record spec nowhere.csv
} -returnCodes error -match glob -result {*nowhere.csv is missing: *made by 'make signoff'}

test bounds-garbled "a record without both bounds is refused" -body {
    signoff_sigma [case driver/values_garbled.csv] driver_duty
} -returnCodes error -match glob -result {*holds no pair of driver_duty bounds*}

test bounds-read "the sigma is a sixth of the span between the bounds, in either order" -body {
    list [format %.3f [signoff_sigma [case driver/values_rising.csv] driver_duty]] \
        [format %.3f [signoff_sigma [case driver/values_falling.csv] driver_duty]]
} -result {0.200 0.200}

cleanupTests
