# usage: tclsh study/finger_width.tcl [schematic], and as the post of the bench tran: tclsh study/finger_width.tcl post
# writes study/finger_width.txt; builds in build/study/finger_width and runs signoff in build/signoff/finger_width.*

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set config study/finger_width.toml
set work [file join $root build study finger_width]
set frequency 2.45e9

# silicided gate poly has the sheet of the kit's rsil resistor (cornerRES.lib)
set sheet {tt 7.0 ss_hot 7.98}

# segments of a gate finger in its ladder, whose resistance is then
# 1 / (2 segments^2) above that of the distributed line
set segments 10

# the dc deck names each candidate's width of one device itself, which must
# be the parameter file's
proc dc_width {parameters} {
    set key [string range [dict get $parameters cell] [string length stack_] end]
    set deck [read_text [file join $::root study finger_width_dc.sp]]
    if {![regexp -line "^let ron_${key}_ohm_mm = .* \\* (\\S+)\$" $deck -> millimetres]} {
        error "finger_width_dc.sp gives no width for [dict get $parameters cell]"
    }
    if {abs($millimetres * 1e3 - [dict get $parameters width_um]) > 1e-6} {
        error "finger_width_dc.sp takes [dict get $parameters cell] as $millimetres mm, its parameters as [dict get $parameters width_um] um"
    }
}

# the off drain's cascode gate bias that the dc deck sets
proc cascode_bias {} {
    set deck [read_text [file join $::root study finger_width_dc.sp]]
    if {![regexp -line {^\.param vcascode=(\S+)$} $deck -> bias] || ![string is double -strict $bias]} {
        error "finger_width_dc.sp sets no cascode bias"
    }
    return $bias
}

# parameters of each candidate, narrowest fingers first
proc candidates {} {
    set found {}
    foreach path [glob -directory [file join $::root study finger_width] stack_w*.tcl] {
        set parameters [dict create cell [file rootname [file tail $path]] path $path]
        foreach line [split [read_text $path] \n] {
            if {[llength $line] == 2} {
                dict set parameters {*}$line
            }
        }
        dict set parameters width_um [expr {[dict get $parameters w] * [dict get $parameters fingers]}]
        lappend found [list [dict get $parameters w] $parameters]
        dc_width $parameters
    }
    return [lmap pair [lsort -real -index 0 $found] {lindex $pair 1}]
}

# what ngspice's rusage prints, and the figure that the post makes of it;
# ngspice times an analysis in user cpu seconds
set usage {
    "Circuit Equations" tran_equations
    "Transient iterations" tran_iterations
    "Transient timepoints" tran_points
    "Transient analysis time" tran_cpu_s
}

# the bench tran's post: the load voltage's spectrum, drain efficiency, and
# the size and cost of the transient
proc post {} {
    set folder $::env(SIGNOFF_DIR)
    set log [read_text [file join $folder run.log]]
    set figures [log_figures run.log $log]
    set counts {}
    foreach {label name} $::usage {
        if {![regexp -line "^$label = (\\S+)\$" $log -> value]} {
            error "run.log has no '$label'"
        }
        lappend counts "$name = $value"
    }

    post_spectrum $folder $figures
    puts [join $counts \n]
}

# one signoff sim in a folder of its own, on one core
proc simulate {mode bench out corners args} {
    set command [list signoff sim $::config $bench --corner $corners --out $out -j 1 {*}$args]
    if {$mode eq "schematic"} {
        lappend command --schematic
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim of $bench failed:\n$output"
    }
}

# figures of the deck and of its post at one corner
proc run_figures {out bench corner} {
    set folder [file join $::root $out spec $bench $corner]
    set figures [log_figures "$bench at $corner" [read_text [file join $folder run.log]]]
    if {[file exists [file join $folder post.log]]} {
        set figures [dict merge $figures [log_figures "the post of $bench" [read_text [file join $folder post.log]]]]
    }
    return $figures
}

# transistor instances of the netlist that signoff simulated
proc transistors {out cell mode} {
    set name [expr {$mode eq "schematic" ? "$cell.schematic.spice" : "$cell.spice"}]
    set count 0
    foreach line [split [read_text [file join $::root $out netlists $name]] \n] {
        if {[regexp -nocase {^x\S*\s.*\ssg13_lv_nmos(\s|$)} $line]} {
            incr count
        }
    }
    return $count
}

# the template's deck for one candidate; the inductors are included by their
# whole path, since the deck is read from the build folder
proc tran_deck {cell} {
    set text [read_text [file join $::root study finger_width_tran.sp]]
    set library [file join $::root bench inductors.lib]
    if {![regsub -line {^\.include \.\./bench/inductors\.lib$} $text ".include $library" text]} {
        error "finger_width_tran.sp has no include of the inductor models"
    }
    if {[regsub -all -line {^(X[pn][1-7] .*) \S+$} $text "\\1 $cell" text] != 14} {
        error "finger_width_tran.sp does not have seven stacks a branch"
    }
    set path [file join $::work tran_$cell.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [file join build study finger_width tran_$cell.sp]
}

# every bench on every candidate; the transients one at a time, since their
# cpu time grows with what else runs
proc measure {mode candidates} {
    set prefix build/signoff/finger_width.$mode
    simulate $mode dc $prefix.dc tt,ss_hot
    set tt [run_figures $prefix.dc dc tt]
    set ss [run_figures $prefix.dc dc ss_hot]

    set results [dict create]
    foreach candidate $candidates {
        set cell [dict get $candidate cell]
        simulate $mode tran $prefix.tran.$cell tt -D tran_deck=[tran_deck $cell]
        set tran [run_figures $prefix.tran.$cell tran tt]
        required $tran {pout_dbm pvpa_mw drain_eff_pct pout_fft_err_db tran_equations tran_iterations tran_cpu_s} \
            "the transient of $cell"

        set key [string range $cell [string length stack_] end]
        set names [list ron_${key}_ohm_mm c_mid_${key}_ff c_drain_${key}_ff c_gate_${key}_ff r_gate_${key}_ohm]
        required $tt $names "dc at tt"
        required $ss [lindex $names 0] "dc at ss_hot"
        set figures [dict create transistors [transistors $prefix.dc $cell $mode]]
        dict set figures ron_tt [dict get $tt ron_${key}_ohm_mm]
        dict set figures ron_ss_hot [dict get $ss ron_${key}_ohm_mm]
        foreach part {mid drain gate} {
            dict set figures c_$part [dict get $tt c_${part}_${key}_ff]
        }
        dict set figures r_gate [dict get $tt r_gate_${key}_ohm]
        foreach name {pout_dbm pvpa_mw drain_eff_pct pout_fft_err_db tran_equations tran_iterations tran_cpu_s} {
            dict set figures $name [dict get $tran $name]
        }
        dict set results $cell $figures
    }
    return $results
}

# one gate finger as a ladder of segments of its poly, contacted at one end,
# beside the same segments with no poly between them and one whole finger,
# all on and at 2.45 GHz; every device is taken as laid out (pre_layout=0),
# as in the extracted netlist, where the schematic's model of a lone 2 um finger
# has some 35 % more gate capacitance
proc gate_deck {w l rsheet} {
    set piece [expr {double($w) / $::segments}]
    set resistance [expr {$rsheet * $piece / $l}]
    set lines [list "* gate finger of $w um by $l um in $::segments segments, $rsheet ohm a square" \
        ".lib cornerMOSlv.lib mos_tt" ".temp 27"]
    lappend lines "Vpoly poly 0 dc 1.2 ac 1" "Vshort short 0 dc 1.2 ac 1" "Vwhole whole 0 dc 1.2 ac 1" \
        "Xwhole 0 whole 0 0 sg13_lv_nmos w=${w}u l=${l}u ng=1 pre_layout=0"
    for {set index 1} {$index <= $::segments} {incr index} {
        # the contact is half a segment from the first segment's middle
        if {$index == 1} {
            lappend lines "Rp1 poly p1 [expr {$resistance / 2}]"
        } else {
            lappend lines "Rp$index p[expr {$index - 1}] p$index $resistance"
        }
        lappend lines "Xp$index 0 p$index 0 0 sg13_lv_nmos w=${piece}u l=${l}u ng=1 pre_layout=0" \
            "Xs$index 0 short 0 0 sg13_lv_nmos w=${piece}u l=${l}u ng=1 pre_layout=0"
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 2.45g 2.45g" \
        "let r_poly_ohm = real(1 / -i(vpoly)) - real(1 / -i(vshort))" \
        "let x_ohm = -imag(1 / -i(vwhole))" \
        "echo \"r_poly_ohm = \$&r_poly_ohm\"" "echo \"x_ohm = \$&x_ohm\"" ".endc" ".end"
    return [join $lines \n]
}

# gate resistance of a finger by hand and in the ladder, against its reactance
proc gate_figures {candidate c_gate} {
    dict with candidate {}
    set figures [dict create]
    dict set figures r_hand [expr {[dict get $::sheet tt] * $w / $l / 3.0}]
    dict set figures r_hand_ss [expr {[dict get $::sheet ss_hot] * $w / $l / 3.0}]
    set c_finger [expr {$c_gate / $fingers}]
    dict set figures c_finger $c_finger
    dict set figures x_hand [expr {1e15 / (2 * 3.141592653589793 * $::frequency * $c_finger)}]
    set log [run_deck [file join $::work gate_$cell] [gate_deck $w $l [dict get $::sheet tt]]]
    set ladder [log_figures "the gate ladder of $cell" $log]
    required $ladder {r_poly_ohm x_ohm} "the gate ladder of $cell"
    dict set figures r_ladder [dict get $ladder r_poly_ohm]
    dict set figures x_ladder [dict get $ladder x_ohm]
    return $figures
}

proc table {mode results candidates} {
    set lines [list "" [expr {$mode eq "schematic" ? "schematic netlists" : "extracted netlists (rc)"}]]
    set form "%-10s %5s %4s %6s %5s %7s %7s %6s %6s %6s %7s %6s %6s %6s %7s %7s %7s %6s"
    lappend lines [format $form cell "w um" fing um trans "ron tt" "ron ss" cm cd cg rg ron*cd \
        pout "eff %" err equat iter "cpu s"]
    foreach candidate $candidates {
        set width [dict get $candidate width_um]
        set figures [dict get $results [dict get $candidate cell]]
        dict with figures {}
        lappend lines [format $form [dict get $candidate cell] [format %.1f [dict get $candidate w]] \
            [dict get $candidate fingers] [format %.1f $width] $transistors \
            [format %.4f $ron_tt] [format %.4f $ron_ss_hot] \
            [format %.3f [expr {$c_mid / $width}]] [format %.3f [expr {$c_drain / $width}]] \
            [format %.3f [expr {$c_gate / $width}]] [format %.4f [expr {$r_gate * $width / 1e3}]] \
            [format %.3f [expr {$ron_tt * $c_drain / $width}]] [format %.3f $pout_dbm] \
            [format %.2f $drain_eff_pct] [format %+.3f $pout_fft_err_db] \
            [format %.0f $tran_equations] [format %.0f $tran_iterations] [format %.1f $tran_cpu_s]]
    }
    return $lines
}

proc gate_table {candidates mode results} {
    set lines [list "" "gate poly of one finger at 2.45 GHz, on, contacted at one end, rsil sheet [dict get $::sheet tt] ohm (tt) and [dict get $::sheet ss_hot] ohm (ss_hot)" \
        "hand: r = sheet w / l / 3, cg of a finger = cg at tt of the $mode netlist over the fingers, x = 1 / (2 pi f cg)" \
        "sim: r of a ladder of $::segments segments of the kit's device less the same with no poly, x of one whole finger" \
        "device: hand r at tt over the fingers, in ohm"]
    set form "%-10s %7s %7s %7s %7s %7s %7s %7s %7s %7s"
    lappend lines [format $form cell "r tt" "r ss" "cg fF" "x" "r/x %" "sim r" "sim x" "r/x %" device]
    foreach candidate $candidates {
        set cell [dict get $candidate cell]
        set gate [gate_figures $candidate [dict get $results $cell c_gate]]
        dict with gate {}
        lappend lines [format $form $cell [format %.2f $r_hand] [format %.2f $r_hand_ss] [format %.3f $c_finger] \
            [format %.0f $x_hand] [format %.3f [expr {100.0 * $r_hand / $x_hand}]] \
            [format %.2f $r_ladder] [format %.0f $x_ladder] [format %.3f [expr {100.0 * $r_ladder / $x_ladder}]] \
            [format %.3f [expr {$r_hand / [dict get $candidate fingers]}]]]
    }
    return $lines
}

proc main {mode} {
    set candidates [candidates]
    file mkdir $::work
    set modes schematic
    if {$mode ne "schematic"} {
        set modes {rc schematic}
        foreach candidate $candidates {
            if {[catch {exec tclsh [file join $::root lib build.tcl] [dict get $candidate path] $::work 2>@1} output]} {
                error "[dict get $candidate cell] did not build:\n$output"
            }
        }
    }

    set results [dict create]
    foreach one $modes {
        dict set results $one [measure $one $candidates]
    }

    set lines [list "generated by study/finger_width.tcl[expr {$mode eq "schematic" ? " schematic" : ""}]: cascode stacks of about 100 um a device, fingers 2 to 10 um wide" ""]
    lappend lines "um: width of one device, w times fingers; trans: transistor instances of the netlist simulated" \
        "ron: both gates at vdd, 50 mV across, times um, in ohm mm, at tt and ss_hot; the rest at tt" \
        "cm, cd, cg in fF a um at 2.45 GHz: midpoint (gates at vdd), drain (g at 0, gc at [cascode_bias] V, d at 0.6 V), switch gate (gates at vdd)" \
        "rg: real part of the switch gate's impedance times um, in ohm mm; ron*cd in ps" \
        "a transient of 16 periods from a dc start, seven stacks a branch, ideal 40 ps gate drive, measured over periods 8 to 16:" \
        "pout in dBm, eff from vpa, err (fft less mean load power) in dB; equat, iter and cpu s: ngspice's circuit equations," \
        "transient iterations and user cpu time of the transient"
    foreach one $modes {
        lappend lines {*}[table $one [dict get $results $one] $candidates]
    }
    set first [lindex $modes 0]
    lappend lines {*}[gate_table $candidates $first [dict get $results $first]]

    set handle [open [file join $::root study finger_width.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set mode [lindex $argv 0]
    if {[llength $argv] > 1 || $mode ni {"" schematic post}} {
        puts stderr "usage: tclsh study/finger_width.tcl \[schematic|post\]"
        exit 2
    }
    if {[catch {if {$mode eq "post"} {post} else {main $mode}} message]} {
        puts stderr "finger_width: $message"
        exit 1
    }
}
