source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench stress.tcl]

# the stand-in kit holds only an ngspice setup that loads no OSDI model; it
# is built in scratch because .gitignore leaves out every .spiceinit
set kit [scratch stress-standin-kit]
file mkdir [file join $kit ihp-sg13g2 libs.tech ngspice]
file copy [case stress/spiceinit] [file join $kit ihp-sg13g2 libs.tech ngspice .spiceinit]

# exit status, standard output and standard error of a run of the command
# form, whose run folder is run under the scratch folder
proc monitor {tag netlist deck {header ""}} {
    if {$header eq ""} {
        set header [case stress/header.spice]
    }
    set work [scratch stress-$tag]
    set errors [file join $work stderr.txt]
    set status [catch {
        exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work run] \
            PDK_ROOT=$::kit tclsh [file join $::root bench stress.tcl] $deck 2>$errors
    } output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set handle [open $errors]
    set error [string trim [read $handle]]
    close $handle
    return [dict create status $status output $output error $error work $work]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the line naming the worst pair, or none
proc named {output} {
    if {![regexp -line {^vpeak at (.*)$} $output -> name]} {
        return none
    }
    return $name
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) <= 0.001}
}

# a failed run: non-zero status, one line on standard error that matches
# pattern, and no peak
proc refused {run pattern} {
    list [expr {[dict get $run status] != 0}] \
        [expr {[llength [split [dict get $run error] \n]] == 1}] \
        [regexp $pattern [dict get $run error]] \
        [figure [dict get $run output] vpeak_v]
}

# command form

test stress-planted "the antiphase sines of 0.8 and 0.5 V read 1.3 V on the capacitor between them" -body {
    set run [monitor planted [case stress/planted.spice] [case stress/planted.sp]]
    list [dict get $run status] [near [figure [dict get $run output] vpeak_v] 1.3] [named [dict get $run output]]
} -result {0 1 {xdut.x1 plus-minus, nets p and n}}

test stress-run-folder "the run folder holds the deck behind the header and the netlist, and the kit's setup" -body {
    set run [monitor folder [case stress/planted.spice] [case stress/planted.sp]]
    set work [file join [dict get $run work] run]
    set lines [split [slurp [file join $work run.sp]] \n]
    list [string match "\\* *" [lindex $lines 0]] \
        [lrange $lines 1 2] \
        [expr {[slurp [file join $work .spiceinit]] eq [slurp [file join $kit ihp-sg13g2 libs.tech ngspice .spiceinit]]}] \
        [file exists [file join $work run.log]]
} -result [list 1 [list ".include [case stress/header.spice]" ".include [case stress/planted.spice]"] 1 1]

test stress-order "of two devices at 1.2 and 1.3 V the greater is named, in both orders of the netlist" -body {
    lmap order {small_first large_first} {
        set run [monitor order-$order [case stress/order_$order.spice] [case stress/order.sp]]
        list [near [figure [dict get $run output] vpeak_v] 1.3] [named [dict get $run output]]
    }
} -result {{1 {xdut.x2 d-g, nets b and c}} {1 {xdut.x2 d-g, nets b and c}}}

test stress-window "pulses of 2.5 V on g before and after the window are not counted" -body {
    set run [monitor window [case stress/planted.spice] [case stress/window.sp]]
    list [dict get $run status] [near [figure [dict get $run output] vpeak_v] 1.3] [named [dict get $run output]]
} -result {0 1 {xdut.x1 plus-minus, nets p and n}}

test stress-nested "a nested device reaches the deck's net through two ports, an inner net of its parent and ground" -body {
    set run [monitor nested [case stress/nested.spice] [case stress/nested.sp]]
    list [dict get $run status] [near [figure [dict get $run output] vpeak_v] 1.3] [named [dict get $run output]]
} -result {0 1 {xdut.xamp.xp1 d-g, nets a and xdut.mid}}

# the sub-nets of one extracted net count as that net in the list of the
# worst: p-g, p-vss, g-vss, vss-vss and n1-n
test stress-extracted "a netlist of sub-nets, wiring and continuations is read, and each pair of nets is listed once" -body {
    set run [monitor extracted [case stress/extracted.spice] [case stress/extracted.sp]]
    set output [dict get $run output]
    set listed [regexp -all -line -inline {^worst \d+ .* nets (\S+) and (\S+)$} $output]
    set keys [lmap {line first second} $listed {
        lsort [list [regsub {__.*$} $first {}] [regsub {__.*$} $second {}]]
    }]
    list [dict get $run status] [near [figure $output vpeak_v] 1.3] [named $output] \
        [llength $keys] [llength [lsort -unique $keys]]
} -result {0 1 {xdut.x1 plus-minus, nets xdut.n1__label4xt3 and xdut.n__label1xt2} 5 5}

# xa.m and xb.m are two pairs to vss, each halfway between p and n, so
# 0.6 V with a sine of 0.15 V, and the list of the worst gives them once
test stress-instances "the same pair in two instances of a cell is measured twice and listed once" -body {
    set run [monitor twice [case stress/halves.spice] [case stress/twice.sp]]
    set output [dict get $run output]
    set listed [regexp -all -line -inline {^worst \d+ .*$} $output]
    set log [slurp [file join [dict get $run work] run run.log]]
    list [dict get $run status] [near [figure $output vpeak_v] 0.75] [llength $listed] \
        [llength [regexp -all -line -inline {^stress \d+ } $log]]
} -result {0 1 1 2}

# a deck bench's run folder, as the sign-off leaves it: the cells, the deck
# with the monitor's lines and ngspice's log
test stress-folder "a run folder's peaks are the command's, and a folder without its log fails" -body {
    set run [monitor deck-folder [case stress/planted.spice] [case stress/planted.sp]]
    set folder [file join [dict get $run work] run]
    file copy -force [case stress/planted.spice] [file join $folder cells.spice]
    set peaks [stress::folder $folder]
    file delete [file join $folder run.log]
    set status [catch {stress::folder $folder} message]
    list [near [dict get [lindex $peaks 0] peak] 1.3] [stress::describe [lindex $peaks 0]] $status \
        [string match {*ngspice log * is missing or unreadable} $message]
} -result {1 {xdut.x1 plus-minus, nets p and n} 1 1}

test stress-figure "the deck's own figures are passed on unchanged" -body {
    set run [monitor figure [case stress/planted.spice] [case stress/figure.sp]]
    set output [dict get $run output]
    list [dict get $run status] [figure $output duty_err_pct] \
        [regexp -line {^duty_err_pct = 0.5$} $output] \
        [regexp -line {^p_high\s+=\s+7\.99\d*e-01} $output] \
        [near [figure $output vpeak_v] 1.3]
} -result {0 0.5 1 1 1}

test stress-missing-netlist "a missing netlist fails" -body {
    refused [monitor missing-netlist [case stress/absent.spice] [case stress/planted.sp]] {netlist .*absent.spice is missing}
} -result {1 1 1 none}

test stress-missing-header "a missing header fails" -body {
    refused [monitor missing-header [case stress/planted.spice] [case stress/planted.sp] [case stress/absent_header.spice]] {header .*absent_header.spice is missing}
} -result {1 1 1 none}

test stress-diode "a diode in a cell fails, named by its line" -body {
    refused [monitor diode [case stress/diode.spice] [case stress/planted.sp]] {line 4: 'D1 a b dnone'}
} -result {1 1 1 none}

test stress-unknown-model "an instance of an unknown subckt fails, named by its line" -body {
    refused [monitor unknown-model [case stress/unknown_model.spice] [case stress/planted.sp]] {line 4: 'X3 p n mystery'}
} -result {1 1 1 none}

test stress-no-window "a deck without stress_from fails" -body {
    refused [monitor no-window [case stress/planted.spice] [case stress/no_window.sp]] {no stress_from}
} -result {1 1 1 none}

test stress-bad-measure "a deck whose measure fails in ngspice fails" -body {
    refused [monitor bad-measure [case stress/planted.spice] [case stress/bad_measure.sp]] {ngspice reported a fault}
} -result {1 1 1 none}

test stress-no-device "a cell of wiring alone holds no device, and fails" -body {
    refused [monitor no-device [case stress/wiring.spice] [case stress/planted.sp]] {no device}
} -result {1 1 1 none}

# library form

set planted [stress::devices [slurp [case stress/planted.spice]] [slurp [case stress/planted.sp]]]
set planted_pairs [stress::pairs $planted]
set planted_log "stress window 1\nstress 1 1.09997\nstress 2 0.799969\nstress 3 0.3\nstress 4 1.29995\n"

test stress-devices-nested "nested devices map ports to the parent's nets, inner nets to their path and ground to 0" -body {
    stress::devices [slurp [case stress/nested.spice]] [slurp [case stress/nested.sp]]
} -result [list \
    {path xdut.xamp.xp1 kind sg13_lv_pmos terminals {d a g xdut.mid s 0 b 0}} \
    {path xdut.xamp.xc1 kind cap_cmim terminals {plus xdut.xamp.inner minus 0}} \
    {path xdut.x0 kind sg13_lv_nmos terminals {d vss g a s vss b vss}}]

test stress-devices-extracted "wiring and capacitance lines are not devices" -body {
    lmap device [stress::devices [slurp [case stress/extracted.spice]] [slurp [case stress/extracted.sp]]] {
        dict get $device path
    }
} -result {xdut.x0 xdut.x1 xdut.x2 xdut.x3}

test stress-pairs-shared "pairs on the same two nets are measured once and keep every name" -body {
    lmap pair $planted_pairs {list [dict get $pair nets] [dict get $pair names]}
} -result {{{p g} {{xdut.x0 d-g}}} {{p vss} {{xdut.x0 d-s} {xdut.x0 d-b}}} {{g vss} {{xdut.x0 g-s} {xdut.x0 g-b} {xdut.x2 1-2} {xdut.x2 1-bn}}} {{p n} {{xdut.x1 plus-minus}}}}

test stress-insert-saves "the saves name exactly the nets of the pairs, before the tran line" -body {
    set lines [split [stress::insert [slurp [case stress/nested.sp]] [stress::devices [slurp [case stress/nested.spice]] [slurp [case stress/nested.sp]]]] \n]
    set first [lsearch -regexp $lines {^tran }]
    list [lsearch -all -inline -regexp $lines {^save }] [lindex $lines [expr {$first - 1}]]
} -result {{{save v(a) v(xdut.mid) v(xdut.xamp.inner) v(vss)}} {save v(a) v(xdut.mid) v(xdut.xamp.inner) v(vss)}}

test stress-insert-refused "a deck without a control block or a tran line is refused" -body {
    set deck [slurp [case stress/planted.sp]]
    list [catch {stress::insert [regsub -all -line {^\.(control|endc)$} $deck {}] $planted} message] $message \
        [catch {stress::insert [regsub -line {^tran .*$} $deck {}] $planted} message] $message
} -result {1 {the deck has no .control block} 1 {the deck's .control block has no tran line}}

test stress-peaks-ranked "peaks are ranked greatest first with the first device of each pair" -body {
    lmap peak [stress::peaks $planted_log $planted_pairs] {
        list [dict get $peak peak] [dict get $peak device] [dict get $peak pair]
    }
} -result {{1.29995 xdut.x1 plus-minus} {1.09997 xdut.x0 d-g} {0.799969 xdut.x0 d-s} {0.3 xdut.x0 g-s}}

test stress-peaks-missing "a pair without its line is refused" -body {
    list [catch {stress::peaks [regsub -line {^stress 3 .*$} $planted_log {}] $planted_pairs} message] $message
} -result {1 {ngspice printed no peak for pair 3, nets g and vss}}

test stress-peaks-garbled "a peak that is not a number is refused" -body {
    list [catch {stress::peaks [string map {0.799969 0.79x9} $planted_log] $planted_pairs} message] $message
} -result {1 {ngspice printed 'stress 2 0.79x9', whose value is not a number}}

test stress-peaks-duplicate "a pair printed twice is refused" -body {
    list [catch {stress::peaks "${planted_log}stress 4 1.2\n" $planted_pairs} message] $message
} -result {1 {ngspice printed the stress 4 line twice}}

test stress-peaks-empty-window "a window that holds no time point is refused" -body {
    list [catch {stress::peaks [string map {"window 1" "window 0"} $planted_log] $planted_pairs} message] $message
} -result {1 {no time point of the transient lies between stress_from and stress_to}}

cleanupTests
