#!/usr/bin/env tclsh
# usage: tclsh tests/all.tcl [FOLDER]
# A test named in FOLDER/misses is a listed miss: printed, not counted as a failure.

set folder [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path:$number: a miss needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

set passed 0
set failed 0
set seen {}
if {[catch {read_misses [file join $folder misses]} misses]} {
    puts "error: $misses"
    set misses [dict create]
    incr failed
}

foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $file]
    set status [catch {exec tclsh $file 2>@1} output]
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total pass skip fail]} {
        puts "error: $name ended without a summary (exit status $status)"
        puts [join [lrange [split $output \n] end-15 end] \n]
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "error: $name skipped $skip tests, and a skip is not a pass"
        incr failed $skip
    }
    incr passed $pass
    set failures [lsort -unique [lmap {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set test}]]
    foreach test $failures {
        lappend seen $test
        if {[dict exists $misses $test]} {
            puts "listed miss: $test: [dict get $misses $test]"
        } else {
            puts "failed: $test"
            incr failed
        }
    }
    if {[llength $failures] != $fail} {
        puts "error: $name reported $fail failures but named [llength $failures]"
        incr failed
    }
}

# a listed miss that no longer fails must leave the list
dict for {test reason} $misses {
    if {$test ni $seen} {
        puts "error: listed miss $test did not fail; remove it from misses"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
