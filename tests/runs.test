source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study runs.tcl]
source [file join $root lib driver.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the sweep runner's settings, which a study sets for itself
set config study/switch_sizing.toml
set work ""
set reuse 0

# pae: 7 mW out, 0.5 mW from the lo, 14 and 12 mW from the supplies
test pae-hand "pae takes the lo's power off the output and both supplies below" -body {
    near [pae_figure 7.0 {pvpa_mw 14.0 pdrive_mw 12.0 plo_mw 0.5}] 25.0 1e-9
} -result 1

# the swapped supplies give the same sum, so the sense is checked by a
# figure that counts only one of them: 6.5 / 14 would be 46.4 %
test pae-both-supplies "pae with the driver's supply left out would read 46.4 %" -body {
    set value [pae_figure 7.0 {pvpa_mw 14.0 pdrive_mw 12.0 plo_mw 0.5}]
    list [near $value 25.0 1e-9] [near $value 46.43 0.01]
} -result {1 0}

test pae-no-drive "a driver supply of zero is refused" -body {
    pae_figure 7.0 {pvpa_mw 14.0 pdrive_mw 0 plo_mw 0.5}
} -returnCodes error -result {pdrive_mw is 0, not a power drawn}

test pae-missing "a missing lo power is refused" -body {
    pae_figure 7.0 {pvpa_mw 14.0 pdrive_mw 12.0}
} -returnCodes error -result {the deck printed no plo_mw}

test pae-garbled "a garbled supply power is refused" -body {
    pae_figure 7.0 {pvpa_mw 14.0.1 pdrive_mw 12.0 plo_mw 0.5}
} -returnCodes error -result {pvpa_mw '14.0.1' is not a number}

test worst-err "the agreement farthest from zero keeps its sign, in both orders" -body {
    list [worst_err {-0.15 0.1 0.12}] [worst_err {0.12 0.1 -0.15}] [worst_err {0.15 -0.1}] [worst_err {-0.1 0.15}]
} -result {-0.15 -0.15 0.15 0.15}

test worst-err-garbled "a garbled agreement is refused, and none at all" -body {
    list [catch {worst_err {0.1 -0.1dB}} one] $one [catch {worst_err {}} two] $two
} -result {1 {pout_fft_err_db '-0.1dB' is not a number} 1 {no agreement figures}}


# the netlist holds the generator's plan: the 700 um width's final stage is
# 10 fingers of 6 um and 15 um, and the first stage a nor
test driver-netlist-plan "the netlist holds the plan's devices" -body {
    set text [driver_netlist drv_x [driver_parameters 700]]
    list [regexp -line {^XN\d+ out n1 vss vss sg13_lv_nmos w=60u l=0.13u ng=10$} $text] \
        [regexp -line {^XP\d+ out n1 vdd vdd sg13_lv_pmos w=150u l=0.13u ng=10$} $text] \
        [regexp -all -line {^X[NP]\d+ n1 (in|force) } $text] [regexp -line {^XP\d+ mid force vdd vdd } $text]
} -result {1 1 3 1}

test driver-width "a width that is not seven slices of whole fingers is refused" -body {
    driver_parameters 710
} -returnCodes error -result {width 710 um is not seven slices of whole 10 um fingers}

# the sweep runner with a stand-in signoff on the path, which gives each
# figure the value's place plus 100 times the corner's and logs its calls
proc batch_run {names reuse {values {0.06p 0.10p}}} {
    set saved [list $::env(PATH) $::work $::reuse [pwd]]
    set ::env(PATH) [case runs/fake]:$::env(PATH)
    set ::work [file join $::root build tests sweep-batch]
    set ::reuse $reuse
    cd $::root
    set jobs {}
    foreach name $names {
        lappend jobs [list $name build/tests/sweep-batch/$name build/tests/sweep-batch/deck.sp {tt ff_cold} $values {}]
    }
    set status [catch {sweep_batch rc $jobs 2 1 ctank} result]
    lassign $saved ::env(PATH) ::work ::reuse directory
    cd $directory
    if {$status} {
        error $result
    }
    return $result
}

proc batch_calls {} {
    set path [file join $::root build tests sweep-batch calls]
    expr {[file exists $path] ? [llength [split [string trim [read_text $path]] \n]] : 0}
}

file delete -force [file join $root build tests sweep-batch]
file mkdir [file join $root build tests sweep-batch]
write_text [file join $root build tests sweep-batch deck.sp] "* deck\n"

test batch-figures "each job's figures come back in order, by corner and value" -body {
    lassign [batch_run {first second} 0] first second
    list [dict get $first tt 0.06p pout_dbm] [dict get $first tt 0.10p pout_dbm] \
        [dict get $second ff_cold 0.06p vpeak_v] [dict get $second ff_cold 0.10p tran_cpu_s] [batch_calls]
} -result {0 1 100 101 2}

test batch-reuse "with reuse a job whose deck, corners and grid are unchanged is read, not run" -body {
    set before [batch_calls]
    lassign [batch_run {first} 1] first
    list [dict get $first ff_cold 0.10p pout_dbm] [expr {[batch_calls] - $before}]
} -result {101 0}

test batch-reuse-grid "with reuse a job whose grid changed is run again" -body {
    set before [batch_calls]
    lassign [batch_run {first} 1 {0.06p 0.14p}] first
    list [dict get $first tt 0.14p pout_dbm] [expr {[batch_calls] - $before}]
} -result {1 1}

test batch-codes "a whole-number value is read from the folder that signoff names as a float" -body {
    lassign [batch_run {codes} 0 {0 18}] codes
    list [dict get $codes tt 18 pout_dbm] [file isdirectory [file join $root build tests sweep-batch codes spec tran tt_ctank_18.0]]
} -result {1 1}

test batch-broken "a run that does not finish fails the batch" -body {
    batch_run {broken} 0
} -returnCodes error -match glob -result {signoff sim of broken did not finish:*}


cleanupTests
