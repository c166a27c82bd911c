source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# the runner on another folder: exit status, last line, all it printed
proc run_folder {folder} {
    set status [catch {exec tclsh [file join $::root tests all.tcl] $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end] $output]
}

test runner-miss "a listed miss is printed and not counted" -body {
    lassign [run_folder [case runner_miss]] status last output
    list $status $last [regexp -line {^listed miss: sum-wrong: fails on purpose} $output]
} -result {0 {1 passed, 0 failed} 1}

test runner-crash "a suite that ends without its summary fails" -body {
    lassign [run_folder [case runner_crash]] status last output
    list $status $last
} -result {1 {0 passed, 1 failed}}

test runner-stale "a listed miss that passes fails the run" -body {
    lassign [run_folder [case runner_stale]] status last output
    list $status $last
} -result {1 {1 passed, 1 failed}}

test runner-no-misses "a folder without a misses file fails" -body {
    set folder [scratch runner_bare]
    file copy [file join [case runner_miss] sample.test] $folder
    lassign [run_folder $folder] status last output
    list $status $last
} -result {1 {1 passed, 2 failed}}

cleanupTests
