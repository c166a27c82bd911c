source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root tests bank_hand.tcl]

# The hand value and its readers; the comparison with the sign-off's record
# is tests/record/bank_hand.test, which 'make signoff' runs after the sign-off.

# 1.5 fF/um2 * 4.2^2 + 0.04 fF/um * 16.8 = 27.132 fF a unit, times 31.5
test hand-point "the hand value of bank_ref's units is 854.7 fF" -body {
    format %.1f [hand_full_scale $terms [dict get $cell cap] [dict get $cell bits]]
} -result 854.7

test hand-wiring "a netlist's capacitors on outp add up, in any unit, either way round" -body {
    outp_wiring [case bank_hand/wiring.spice]
} -result 4.0

foreach {name pattern} {
    no_outp.spice       {has no capacitor on outp}
    bad_value.spice     {capacitor value '2x' is not understood}
    missing.spice       {is missing}
} {
    test hand-bad-[file rootname $name] "an extracted netlist that is $name fails" -body {
        catch {outp_wiring [case bank_hand/$name]} message
        string match *$pattern* $message
    } -result 1
}

test hand-limit "5.01 % off fails and 4.99 % off passes, either side" -body {
    list [within 105.01 100 0.05] [within 104.99 100 0.05] [within 94.99 100 0.05] [within 95.01 100 0.05]
} -result {0 1 0 1}

test hand-good-log "a bench log's figure is read" -body {
    bench_figure [case bank_hand/good.txt] c_max_ff
} -result 690.0

foreach {name pattern} {
    no_figure.txt   {prints no c_max_ff}
    garbled.txt     {prints c_max_ff as '6g0.0'}
    missing.txt     {is missing}
} {
    test hand-bad-[file rootname $name] "a bench log that is $name fails" -body {
        catch {bench_figure [case bank_hand/$name] c_max_ff} message
        string match *$pattern* $message
    } -result 1
}

test hand-bad-model "a model file without the area term fails" -body {
    catch {cmim_terms [case bank_hand/no_area.lib] [file join $models capacitors_mod.lib]} message
    string match "*gives no typical cap_carea*" $message
} -result 1

cleanupTests
