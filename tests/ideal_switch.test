source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study ideal_switch.tcl]

# the study's deck run at one point, in a folder of the tests
set work [scratch ideal_switch]

test one-point "QU 10 and QL 2 with ideal switches is within the tolerance of the closed form" -body {
    set figures [run_point 10 2]
    puts [format "ideal switches, QU 10, QL 2: %.3f %% simulated, %.3f %% closed form" \
        [dict get $figures sim_pct] [dict get $figures closed_pct]]
    list [problems $figures] [expr {abs([dict get $figures pout_fft_err_db]) < 0.1}]
} -result {{} 1}

test limits "a difference or a drift just past its limit is a problem, of either sign" -body {
    lmap {diff drift} {0.051 0 -0.051 0 0.049 0 0 0.011 0 -0.011 -0.049 0.009} {
        llength [problems [dict create diff_pts $diff drift_pct $drift]]
    }
} -result {1 1 0 1 1 0}

test missing-figure "a deck or fft.py that leaves out a figure fails" -body {
    catch {required [dict create pvpa_mw 1.0] {pvpa_mw drift_pct} "the deck"} message
    set message
} -result {the deck printed no drift_pct}

test fft-missing-file "a run folder without the load voltage fails" -body {
    set folder [scratch ideal_switch_empty]
    catch {load_figures $folder 8e-7 20} message
    string match "fft.py failed in *" $message
} -result 1

cleanupTests
