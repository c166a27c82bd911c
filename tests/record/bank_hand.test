source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root tests bank_hand.tcl]

# The full-scale capacitance of bank_ref that the capbank bench measured on
# the extracted netlist at tt, against the kit's cap_cmim model worked by
# hand: at code 31 every unit's drain capacitor goes to vss through its on
# switch and counts in full, and the spare unit, off, adds about half a unit.
# The wiring adds the extracted capacitors from outp to every other net, all
# of which are at ac ground at code 31 (outn, vss, the bits and the nodes of
# the on units); without them the hand value is about 9 % low.

test hand-signoff "the bench's full scale at tt is within 5 % of the hand value" -body {
    set log [signoff_record spec capbank tt run.log]
    set measured [bench_figure $log c_max_ff]
    set wiring [outp_wiring [signoff_record netlists bank_ref.spice]]
    set hand [expr {[hand_full_scale $terms [dict get $cell cap] [dict get $cell bits]] + $wiring}]
    within $measured $hand 0.05
} -result 1

cleanupTests
