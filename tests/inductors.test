source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# the lumped model of bench/inductors.lib, driven by 1 A at dc and in an ac run
set log [bench_deck [case inductors/model.sp] model [list ".include [file join $root bench inductors.lib]"]]

proc near {value reference tolerance} {
    expr {[string is double -strict $value] && abs($value - $reference) <= $tolerance}
}

test q-default "10 nH with the default Q reads Q 10.0 at 2.45 GHz" -body {
    near [figure $log q_10n] 10.0 0.1
} -result 1

test q-given "8 nH with Q 20 reads Q 20.0 at 2.45 GHz" -body {
    near [figure $log q_8n] 20.0 0.2
} -result 1

test inductance "the ac run reads the 10 nH back" -body {
    near [figure $log l_10n] 10e-9 0.01e-9
} -result 1

# 2 pi 2.45 GHz 10 nH / 10 = 15.394 ohm, 2 pi 2.45 GHz 8 nH / 20 = 6.158 ohm
test dc-resistance "the dc resistance is 2 pi f0 L / Q" -body {
    list [near [figure $log dc_10n_ohm] 15.394 0.001] [near [figure $log dc_8n_ohm] 6.158 0.001]
} -result {1 1}

test limits "a figure just past a tolerance fails, either side" -body {
    list [near 10.11 10.0 0.1] [near 9.89 10.0 0.1] [near 10.09 10.0 0.1] [near none 10.0 0.1]
} -result {0 0 1 0}

cleanupTests
