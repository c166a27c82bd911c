source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set deck [file join $root bench stack.sp]

# the stack bench with stack_ref replaced by a stand-in, each run once
proc bench_run {tag deck standin {vdd 1.2}} {
    set key [list $deck $standin $vdd]
    if {![info exists ::logs] || ![dict exists $::logs $key]} {
        set lines [list ".param vdd=$vdd" [list .include [case stack/$standin.spice]]]
        dict set ::logs $key [bench_deck $deck $tag $lines]
    }
    return [dict get $::logs $key]
}

proc standin {name {vdd 1.2}} {
    return [bench_run $name-[string map {. _} $vdd] $::deck $name $vdd]
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# a copy of the deck with one piece of text replaced, which must be there
proc edited_deck {tag from to} {
    set handle [open $::deck]
    set text [read $handle]
    close $handle
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "$::deck has no '[string trim $from]' to replace"
    }
    set path [file join [scratch stack-$tag] stack.sp]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    return $path
}

# the deck with the on-resistance instance's gates wired as given
proc gates_deck {tag gates} {
    edited_deck $tag "Xron drain_on gate gate " "Xron drain_on $gates "
}

# 4 ohm and 6 ohm in series on 0.1 mm
test stack-ron "both gates at vdd read 1.000 ohm mm" -body {
    near [figure [standin channels] ron_ohm_mm] 1.0 0.001
} -result 1

# the capacitors on d and from s to b are held at both ends
test stack-mid "the midpoint reads its own 115 fF, the drain's left out" -body {
    near [figure [standin channels] c_mid_ff] 115 1.15
} -result 1

# the 105 fF on d and the 85 fF from m to s, b and g through the cascode,
# on at its bias; the 30 fF from m to d is shorted by it
test stack-drain "the off drain reads 190 fF with the midpoint through the cascode" -body {
    near [figure [standin channels] c_drain_ff] 190 1.9
} -result 1

# the deck with the cascode bias set to the given value
proc bias_deck {tag bias} {
    edited_deck $tag ".param vcascode=1.0\n" ".param vcascode=$bias\n"
}

# below the stand-in's 0.4 V threshold the cascode is open, and the drain
# sees its own 105 fF and the 30 fF from d to m in series with the 85 fF
# from m to the rest, 127.2 fF; a deck that holds the off cascode's gate at
# vdd would read 190 fF at either bias
test stack-drain-bias "the off cascode's gate follows the bias, not vdd: 127.2 fF at 0.3 V, 190 fF at 1.0 V" -body {
    list [near [figure [bench_run bias-0_3 [bias_deck bias-0_3 0.3] channels] c_drain_ff] 127.17 0.13] \
        [near [figure [standin channels] c_drain_ff] 190 1.9]
} -result {1 1}

# each channel is set by its overdrive above 0.4 V: 0.6 V in place of 0.8 V
# makes 13.33 ohm
test stack-vdd "the gates follow vdd: 1.333 ohm mm at 1.0 V" -body {
    list [near [figure [standin channels 1.0] ron_ohm_mm] [expr {1.0 * 0.8 / 0.6}] 0.001] \
        [near [figure [standin channels 1.2] ron_ohm_mm] 1.0 0.001]
} -result {1 1}

# the stand-in's off channels leave 1 pS, about 1e11 ohm mm
test stack-cascode-only "a deck with only the cascode gate at vdd reads the stack open" -body {
    set value [figure [bench_run cascode-only [gates_deck cascode-only "0 gate"] channels] ron_ohm_mm]
    expr {[string is double -strict $value] && $value > 1e6}
} -result 1

test stack-switch-only "a deck with only the switch gate at vdd reads the stack open" -body {
    set value [figure [bench_run switch-only [gates_deck switch-only "gate 0"] channels] ron_ohm_mm]
    expr {[string is double -strict $value] && $value > 1e6}
} -result 1

# the channels still join d to s through their inner node
test stack-mid-open "a cell whose m reaches nothing prints no midpoint capacitance" -body {
    set log [standin open_mid]
    list [figure $log c_mid_ff] [near [figure $log ron_ohm_mm] 1.0 0.001]
} -result {none 1}

test stack-path-open "a stack that d does not conduct through prints no on-resistance" -body {
    set log [standin open_path]
    list [figure $log ron_ohm_mm] [regexp {out of range for divide} $log]
} -result {none 1}

cleanupTests
