source [file join [file dirname [file dirname [file normalize [info script]]]] helpers.tcl]

# The spread of the driver's duty error over signoff's 40 mismatch samples,
# against an estimate from the kit's mismatch parameters: each device group
# of the schematic is moved by one sigma of threshold, current factor and
# length in turn, and the duty errors that result add in quadrature. The
# extracted netlist has a device per finger, each with its own draw, so a
# group of n fingers moves by sigma/sqrt(n) in length; threshold and current
# factor scale with the group's whole area either way.

set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc duty_run {tag netlist} {
    set log [bench_deck [file join $::root bench driver.sp] spread-$tag [list ".param vdd=1.2" $netlist]]
    if {![regexp -line {^duty_err_pct = ([-+0-9.eE]+)$} $log -> value]} {
        error "the run $tag printed no duty error:\n$log"
    }
    return $value
}

proc estimate {} {
    set kit [mismatch_parameters [file join $::models sg13g2_moslv_mismatch.lib]]
    set devices [netlist_devices [file join $::root spice drv_ref.spice]]
    set header ".subckt drv_ref in force out vdd vss"
    set nominal [duty_run nominal [moved_netlist $header $devices none 0 1.0 0.0]]
    set total 0.0
    foreach device $devices {
        lassign $device name d g s b model w l ng
        set kind [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
        set area [expr {$w * $l}]
        set vt [expr {[dict get $kit $kind delvto] / sqrt($area)}]
        set beta [expr {[dict get $kit $kind factuo] / sqrt($area)}]
        set length [expr {[dict get $kit $kind dl] * 1e6 / sqrt($ng)}]
        # a higher threshold: the nmos gate seen lower, the pmos gate higher
        set shift [expr {$kind eq "nmos" ? -$vt : $vt}]
        foreach {tag netlist} [list \
                $name-vt [moved_netlist $header $devices $name $shift 1.0 0.0] \
                $name-beta [moved_netlist $header $devices $name 0 [expr {1.0 + $beta}] 0.0] \
                $name-length [moved_netlist $header $devices $name 0 1.0 $length]] {
            set step [expr {[duty_run $tag $netlist] - $nominal}]
            set total [expr {$total + $step * $step}]
        }
    }
    return [expr {sqrt($total)}]
}

# the samples must spread as the kit's mismatch makes them, within a factor of 2
test spread "signoff's duty spread is within a factor of 2 of the estimate" -body {
    set measured [signoff_sigma [signoff_record spec values.csv] driver_duty]
    set expected [estimate]
    puts "duty sigma: signoff [format %.4f $measured] %, estimate [format %.4f $expected] %"
    within_factor $measured $expected 2
} -result 1

cleanupTests
