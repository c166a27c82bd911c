set here [file dirname [file normalize [info script]]]
set period [expr {1.0 / 2.45e9}]
set pi [expr {acos(-1)}]

proc tone {harmonic time} {
    expr {sin(2 * $::pi * $harmonic * $time / $::period)}
}

proc sine {time} {
    tone 1 $time
}

proc sine_with_third {time} {
    expr {[tone 1 $time] + 0.1 * [tone 3 $time]}
}

proc third_only {time} {
    expr {0.1 * [tone 3 $time]}
}

proc silent {time} {
    return 0.0
}

# 0.5 V with 0.2 V of third for four periods, then a clean 1 V
proc two_parts {time} {
    if {$time < 4 * $::period} {
        return [expr {0.5 * [tone 1 $time] + 0.2 * [tone 3 $time]}]
    }
    return [sine $time]
}

# steps of a period over steps, the last point on the end as ngspice puts tstop
proc uniform {steps periods} {
    set end [expr {$periods * $::period}]
    set times {}
    for {set k 0} {$k * $::period / $steps < $end * (1 - 1e-9)} {incr k} {
        lappend times [expr {$k * $::period / $steps}]
    }
    lappend times $end
    return $times
}

# steps between 0.5 and 1.5 of a fiftieth of a period, drawn with seed 2450
proc uneven {periods} {
    expr {srand(2450)}
    set end [expr {$periods * $::period}]
    set times {}
    for {set time 0.0} {$time < $end * (1 - 1e-6)} {set time [expr {$time + $::period / 50 * (0.5 + rand())}]} {
        lappend times $time
    }
    lappend times $end
    return $times
}

# the layout ngspice's wrdata gives
proc lines {times signal} {
    lmap time $times {format " %.8e  %.8e " $time [$signal $time]}
}

proc write_case {name lines} {
    set handle [open [file join $::here $name] w]
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}

write_case sine_1v.txt [lines [uniform 50 10] sine]
write_case hd3_20dbc.txt [lines [uneven 10] sine_with_third]
write_case exact_end.txt [lines [uniform 47 10] sine]
write_case short_end.txt [lines [uniform 47 9.99] sine]
write_case sparse_under.txt [lines [uniform 7.9 10] sine]
write_case sparse_limit.txt [lines [uniform 8 10] sine]
write_case window.txt [lines [uniform 50 10] two_parts]
write_case zero.txt [lines [uniform 50 10] silent]
write_case third_only.txt [lines [uniform 50 10] third_only]
write_case empty.txt {}

# changes to the clean sine in its middle, at line 251
set clean [lines [uniform 50 10] sine]
lassign [lindex $clean 250] time value
write_case garbled.txt [lreplace $clean 250 250 [format " %s  %s " $time [string range $value 0 end-3]]]
write_case breakpoint.txt [linsert $clean 250 [format " %s  %.8e " $time 5.0]]
write_case nan.txt [lreplace $clean 250 250 [format " %s  nan " $time]]
write_case backwards.txt [lreplace $clean 250 251 [lindex $clean 251] [lindex $clean 250]]
write_case three_columns.txt [lmap line $clean {
    lassign $line time value
    format " %s  %s  %.8e " $time $value [expr {$value / 2}]
}]
