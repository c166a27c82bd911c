source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# The spread of the pair's mismatch over signoff's 40 samples, against a
# Pelgrom estimate from the kit's mismatch parameters. Each device of the
# schematic is moved in turn by one sigma of threshold and current factor
# for its whole gate area, and of length and width for one finger over the
# square root of its finger count, because the extracted netlist gives each
# finger its own draw; the mismatch steps add in quadrature.

set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc mismatch_run {tag netlist} {
    set log [bench_deck [file join $::root bench xpair.sp] spread-$tag [list ".param vdd=1.2" $netlist]]
    set value [figure $log mismatch_pct]
    if {$value eq "none"} {
        error "the run $tag printed no mismatch:\n$log"
    }
    return $value
}

proc estimate {} {
    set kit [mismatch_parameters [file join $::models sg13g2_moslv_mismatch.lib]]
    set devices [netlist_devices [file join $::root spice xpair_ref.spice]]
    set header ".subckt xpair_ref da db s b"
    set nominal [mismatch_run nominal [moved_netlist $header $devices none 0 1.0 0.0]]
    set total 0.0
    foreach device $devices {
        lassign $device name d g s b model w l ng
        if {$name ni {XA XB}} {
            continue
        }
        set area [expr {$w * $l}]
        set vt [expr {[dict get $kit nmos delvto] / sqrt($area)}]
        set beta [expr {[dict get $kit nmos factuo] / sqrt($area)}]
        set length [expr {[dict get $kit nmos dl] * 1e6 / sqrt($ng)}]
        set width [expr {[dict get $kit nmos dw] * 1e6 / ($w / $ng) / sqrt($ng)}]
        foreach {tag netlist} [list \
                $name-vt [moved_netlist $header $devices $name [expr {-$vt}] 1.0 0.0] \
                $name-beta [moved_netlist $header $devices $name 0 [expr {1.0 + $beta}] 0.0] \
                $name-length [moved_netlist $header $devices $name 0 1.0 $length] \
                $name-width [moved_netlist $header $devices $name 0 [expr {1.0 + $width}] 0.0]] {
            set step [expr {[mismatch_run $tag $netlist] - $nominal}]
            set total [expr {$total + $step * $step}]
        }
    }
    return [expr {sqrt($total)}]
}

# a swapped sense in the estimate would not show, because only the size of
# each step counts; a device lost from either side or a factor of 2 would
test spread "signoff's mismatch spread is within a factor of $xpair_spread_factor of the Pelgrom estimate" -body {
    set measured [signoff_sigma [signoff_record spec values.csv] xpair_mismatch]
    set expected [estimate]
    puts "mismatch sigma: signoff [format %.4f $measured] %, estimate [format %.4f $expected] %"
    within_factor $measured $expected $xpair_spread_factor
} -result 1

cleanupTests
