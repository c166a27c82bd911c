source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set check [file join $root lib ring_check.py]
set folder [file join $root tests cases ring_check]
set out [scratch ring_check]

# every case drawn in one magic run
set names [lsort [lmap path [glob -directory $folder *.tcl] {file rootname [file tail $path]}]]
set script [file join $out draw.tcl]
set handle [open $script w]
puts $handle [list set root $root]
puts $handle [list source [file join $root tests ring_draw.tcl]]
puts $handle [list cd $out]
foreach name $names {
    puts $handle [list set case $name]
    puts $handle [list load $name]
    puts $handle [list source [file join $folder $name.tcl]]
    puts $handle [list load $name]
    puts $handle "select top cell"
    puts $handle [list gds write $name]
}
puts $handle "quit -noprompt"
close $handle
set drawn [exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1]

lassign [build_cell [file join $root cells ring_ref.tcl] $out] status output

# exit status and output of the check on some files
proc ring_check {args} {
    set status [catch {exec python3 $::check {*}$args 2>@1} output]
    if {$status} {
        set code [lindex $::errorCode 2]
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            set code $::errorCode
        }
    } else {
        set code 0
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

proc layout {name} {
    return [file join $::out $name.gds]
}

test drawn "every case layout was written" -body {
    lmap name $names {expr {[file exists [layout $name]] ? {} : $name}}
} -result [lrepeat [llength $names] {}]

test closed-ref "the reference instance's ring is closed" -body {
    lassign [ring_check [layout ring_ref]] code output
    list $code [regexp -line {ring check PASS: .* 1 closed rings around 50 gates$} $output]
} -result {0 1}

# contacts of ring_ref worked out from its extent: the ring runs x -1.24 to 26.285 and y 0 to 8.89,
# 0.3 um wide. A side of contacts 0.16 um at a 0.34 um pitch over a span S holds
# (S - 0.16) / 0.34 + 1 of them, rounded down. Top and bottom run corner to corner
# with 0.07 um of enclosure, S = 27.385, 81 each. Left and right run from 0.11 um
# past the inner corner, y 0.41 to 8.48, S = 8.07, 24 each. 2 * 81 + 2 * 24 = 210
test contacts-ref "the reference ring's contacts equal the count worked out" -body {
    lassign [ring_check [layout ring_ref]] code output
    regexp -line {closed, 50 gates, (\d+) contacts$} $output -> count
    set count
} -result 210

test closed "a closed ring around a small array passes" -body {
    lassign [ring_check [layout closed]] code output
    list $code [regexp -line {p-tap ring at x -1\.240 to 3\.845, y 0\.000 to 5\.890 um: closed, 6 gates} $output]
} -result {0 1}

test gap-finger "a one-finger gap fails where it is" -body {
    lassign [ring_check [layout gap_finger]] code output
    list $code [regexp -all -line {FAIL p-tap ring has a diffusion gap at x 1\.000 to 1\.510, y 5\.590 to 5\.890 um$} $output] \
        [regexp -all -line {FAIL n-channel devices .* are not enclosed} $output]
} -result {1 1 1}

test gap-grid "a gap of one 5 nm grid step fails" -body {
    lassign [ring_check [layout gap_grid]] code output
    list $code [regexp -all -line {FAIL p-tap ring has a diffusion gap at x 1\.000 to 1\.005, y 5\.590 to 5\.890 um$} $output]
} -result {1 1}

test gap-metal "a metal1 gap over whole diffusion fails" -body {
    lassign [ring_check [layout gap_metal]] code output
    list $code [regexp -all -line {FAIL p-tap ring at .* has a metal1 gap at x 1\.000 to 1\.510, y 5\.590 to 5\.890 um$} $output] \
        [regexp -all -line {diffusion gap} $output]
} -result {1 1 0}

test gap-diffusion "a diffusion gap under whole metal1 fails" -body {
    lassign [ring_check [layout gap_diffusion]] code output
    list $code [regexp -all -line {FAIL p-tap ring has a diffusion gap at x 1\.000 to 1\.510, y 5\.590 to 5\.890 um$} $output]
} -result {1 1}

test side-missing "a ring without its top side fails" -body {
    lassign [ring_check [layout side_missing]] code output
    list $code [regexp -all -line {FAIL n-channel devices at x 0\.270 to 2\.950, y 1\.370 to 3\.370 um \(6 gates\) are not enclosed by a closed p-tap ring$} $output]
} -result {1 1}

test no-contact "a ring without contacts fails" -body {
    lassign [ring_check [layout no_contact]] code output
    list $code [regexp -all -line {FAIL p-tap ring at .* has no contact} $output]
} -result {1 1}

test one-contact "a ring with one contact passes" -body {
    lassign [ring_check [layout one_contact]] code output
    list $code [regexp -line {closed, 6 gates, 1 contacts$} $output]
} -result {0 1}

test beside "a closed ring beside its group fails, and names both" -body {
    lassign [ring_check [layout beside]] code output
    list $code [regexp -all -line {FAIL p-tap ring at x 7\.700 to 12\.300, y -0\.300 to 4\.300 um encloses no device$} $output] \
        [regexp -all -line {FAIL n-channel devices at x 0\.270 to 2\.950, y 1\.370 to 3\.370 um \(6 gates\) are not enclosed by a closed p-tap ring$} $output]
} -result {1 1 1}

test partial "a ring around one of two groups fails on the other" -body {
    lassign [ring_check [layout partial]] code output
    list $code [regexp -all -line {FAIL n-channel devices at x 11\.030 to 13\.710, y 2\.220 to 4\.220 um \(6 gates\) are not enclosed} $output] \
        [regexp -all -line {p-tap ring at x 0\.000 to 5\.085, y 0\.850 to 6\.740 um: closed, 6 gates} $output]
} -result {1 1 1}

# the open ring is found wherever it lies in the file, and the closed one still passes
foreach {name open closed} {
    two_open_first {2\.240 to 2\.750} {x 10\.000 to 15\.085}
    two_open_last {12\.240 to 12\.750} {x 0\.000 to 5\.085}
} {
    test $name "two rings, one open ($name), fail on the open one" -body {
        lassign [ring_check [layout $name]] code output
        list $code [regexp -all -line "FAIL p-tap ring has a diffusion gap at x $open, y 6\\.440 to 6\\.740 um$" $output] \
            [regexp -all -line "p-tap ring at $closed, .*: closed, 6 gates" $output] \
            [regexp -all -line {: FAIL } $output]
    } -result {1 1 1 2}
}

test pmos-n-ring "a p-channel device in an n-tap ring passes" -body {
    lassign [ring_check [layout pmos_n_ring]] code output
    list $code [regexp -line {n-tap ring at .*: closed, 1 gates} $output]
} -result {0 1}

test pmos-p-ring "a p-channel device with substrate taps alone fails" -body {
    lassign [ring_check [layout pmos_p_ring]] code output
    list $code [regexp -all -line {FAIL p-channel devices at x 1\.800 to 1\.930, y 1\.000 to 2\.000 um \(1 gates\) are not enclosed by a closed n-tap ring$} $output]
} -result {1 1}

test rows-only "an array on tap rows alone fails" -body {
    lassign [ring_check [layout rows_only]] code output
    list $code [regexp -all -line {: FAIL n-channel devices .* \(6 gates\) are not enclosed by a closed p-tap ring$} $output]
} -result {1 1}

test nothing "a layout without taps or devices fails" -body {
    lassign [ring_check [layout nothing]] code output
    list $code [regexp -line {: FAIL no ring of tap diffusion was found$} $output]
} -result {1 1}

test one-bad-of-two "one failing file of two fails the run" -body {
    lassign [ring_check [layout closed] [layout gap_finger]] code output
    list $code [regexp -all -line {^ring check PASS} $output] [regexp -all -line {^ring check FAIL} $output]
} -result {1 1 1}

# input that can't be read
test missing "a missing layout fails" -body {
    lassign [ring_check [file join $out absent.gds]] code output
    list $code [regexp {ring check ERROR: .*absent.gds: no such file} $output]
} -result {2 1}

test garbled "a text file fails" -body {
    lassign [ring_check [file join $folder garbled.txt]] code output
    list $code [regexp {ring check ERROR: .*garbled.txt: not a readable layout} $output]
} -result {2 1}

test truncated "a layout cut short fails" -body {
    set handle [open [layout closed] rb]
    set bytes [read $handle]
    close $handle
    set handle [open [file join $out truncated.gds] wb]
    puts -nonewline $handle [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $handle
    lassign [ring_check [file join $out truncated.gds]] code output
    list $code [regexp {ring check ERROR: .*truncated.gds: not a readable layout} $output]
} -result {2 1}

test empty "an empty file fails" -body {
    close [open [file join $out empty.gds] w]
    lassign [ring_check [file join $out empty.gds]] code output
    list $code [regexp {ring check ERROR} $output]
} -result {2 1}

test no-argument "the check without a layout fails" -body {
    lindex [ring_check] 0
} -result 2

cleanupTests
