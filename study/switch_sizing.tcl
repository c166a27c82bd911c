# usage: tclsh study/switch_sizing.tcl [-reuse] [schematic], and as the post of the bench tran: tclsh study/switch_sizing.tcl post
# writes study/switch_sizing.txt and study/switch_sizing.dat; builds in build/study/switch_sizing and runs signoff in
# build/signoff/switch_sizing.*; with -reuse, a sweep whose deck, corners and grid are unchanged is read, not run again

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set config study/switch_sizing.toml
set work [file join $root build study switch_sizing]
set frequency 2.45e9

# device width per branch, seven slices of width / 70 fingers of 10 um. The
# tank inductor is the 14 nH of the gate poly run, a loaded q of 1.28 beside
# the 8 nH chokes; past 700 um the drains' small-signal capacitance alone is
# more than 14 nH resonates with, so the inductor falls there. By the drain
# charge every width is past that resonance by its own amount, which the
# operating point study's widths step takes up at equal tuning
set widths {420 560 700 840 980}
set tank {420 14n 560 14n 700 14n 840 11n 980 8.5n}
set grid {0.02p 0.06p 0.10p 0.14p 0.18p 0.22p 0.26p 0.30p}

# the branch driver scales with the switch (family and driver_parameters in
# runs.tcl). The duty cycle at the switch gates moves by several percent
# with the taper, the pmos ratio and series_in, and differently at each
# corner, because the first stage is a few fingers rounded to whole ones. So
# each width's candidates are screened on a lumped load at every corner, the
# few of least duty error run in the amplifier at every corner with ctank at
# the centre, and the driver that centres the duty there is the width's
# (centring); the finger width of the final stage is tried at the chosen width
set tapers {4.0 5.0 6.0 8.0 10.0}
set ratios {1.75 2.0 2.25 2.5 2.75 3.0}
set series {1.5 2.0 3.0}
set screen 4
set centre 0.14p
set finals {4.0 5.0 7.0}

# the retune rule: output floor at tt, drain peak bound at ff_cold, agreement at tt
set limits {pout_min 8.0 vpeak_max 1.3 err_max 0.2}

# hand checks at the chosen point, measured over hand
set bounds {conduction {0.8 1.25} drive {0.9 1.4}}

# the template's deck for one point; driver "" takes the extracted drv_pa
proc tran_deck {name width ltank driver} {
    set text [read_text [file join $::root study switch_sizing_tran.sp]]
    set library [file join $::root bench inductors.lib]
    if {![regsub -line {^\.include \.\./bench/inductors\.lib$} $text ".include $library" text]} {
        error "switch_sizing_tran.sp has no include of the inductor models"
    }
    if {![regsub -line {^(\.param lchoke=\S+ ltank=)\S+} $text "\\1$ltank" text]} {
        error "switch_sizing_tran.sp has no ltank parameter"
    }
    if {[regsub -all -line {^(X[pn][1-7] .*) stack_700$} $text "\\1 stack_$width" text] != 14} {
        error "switch_sizing_tran.sp does not have seven stacks a branch"
    }
    set cell [expr {$driver eq "" ? "drv_pa" : "drv_$name"}]
    if {[regsub -all -line {^(Xdrv[pn] .*) drv_700$} $text "\\1 $cell" text] != 2} {
        error "switch_sizing_tran.sp does not have a driver a branch"
    }
    if {$driver ne ""} {
        set text [string map [list "\n.control\n" "\n[driver_netlist $cell $driver]\n\n.control\n"] $text]
    }
    write_text [file join $::work tran_$name.sp] $text
    return [file join build study switch_sizing tran_$name.sp]
}

# the stacks' loss: all of it, the part while the gates are fully on, the rest
# (edges and turn-on), and the on part by hand from the on-resistance of a
# branch and the drain current's square over the same time (mA^2 ohm = uW)
proc loss_split {figures ron_branch} {
    required $figures {pstack_mw pon_mw square_ma2} "the loss split"
    foreach name {pstack_mw pon_mw square_ma2} {
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
        if {$value < 0} {
            error "$name is negative: $value"
        }
    }
    if {![string is double -strict $ron_branch] || $ron_branch <= 0} {
        error "on-resistance '$ron_branch' is not a positive number"
    }
    set on [dict get $figures pon_mw]
    if {$on > [dict get $figures pstack_mw]} {
        error "the on part $on mW is more than the stacks' whole loss [dict get $figures pstack_mw] mW"
    }
    return [dict create stack_mw [dict get $figures pstack_mw] conduction_mw $on \
        rest_mw [expr {[dict get $figures pstack_mw] - $on}] \
        hand_mw [expr {$ron_branch * [dict get $figures square_ma2] / 1000.0}]]
}

# every figure of a point at every capacitance of the grid and each corner;
# with reuse, a folder whose deck, corners and grid are those of this run is
# read again rather than run again
proc sweep {mode name width ltank driver corners grid} {
    return [lindex [sweeps $mode [list [list $name $width $ltank $driver $corners $grid]] 1] 0]
}

# several sweeps, each one signoff sim of its corners and grid, run
# `parallel` at a time, each with as many runs at once as the cores allow;
# returns the results of each in order
proc sweeps {mode list parallel} {
    set jobs {}
    foreach item $list {
        lassign $item name width ltank driver corners grid
        lappend jobs [list $name build/signoff/switch_sizing.$mode.$name [tran_deck $name $width $ltank $driver] \
            $corners $grid {}]
    }
    return [sweep_batch $mode $jobs $parallel [expr {max(1, 8 / $parallel)}] ctank]
}

# the picker's points: efficiency and output at tt, peak at ff_cold, and the
# agreement farthest from zero over the corners, since its row holds at each
proc sweep_points {results grid} {
    set points {}
    foreach capacitance $grid {
        set errors {}
        foreach corner {tt ss_hot ff_cold} {
            if {![dict exists $results $corner $capacitance]} {
                error "no run at $corner with $capacitance"
            }
            required [dict get $results $corner $capacitance] pout_fft_err_db "$corner with $capacitance"
            lappend errors [dict get $results $corner $capacitance pout_fft_err_db]
        }
        set tt [dict get $results tt $capacitance]
        set ff [dict get $results ff_cold $capacitance]
        required $tt {drain_eff_pct pout_dbm} "tt with $capacitance"
        required $ff {vpeak_v} "ff_cold with $capacitance"
        lappend points [dict create name $capacitance eff [dict get $tt drain_eff_pct] \
            pout [dict get $tt pout_dbm] vpeak [dict get $ff vpeak_v] err [worst_err $errors]]
    }
    return $points
}

# the slice's on-resistance of every candidate at tt
proc resistances {mode} {
    set out build/signoff/switch_sizing.$mode.dc
    simulate $mode dc $out tt 1
    set figures [run_figures $out/spec/dc/tt 0]
    set result [dict create]
    foreach width $::widths {
        required $figures ron_${width}_ohm "dc at tt"
        dict set result $width [dict get $figures ron_${width}_ohm]
    }
    return $result
}

# one device line of a netlist: name drain gate source bulk model w l ng
proc device_line {line} {
    if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)$} \
            $line -> name drain gate source bulk model w l ng]} {
        error "not a device line: '$line'"
    }
    return [dict create name $name drain $drain gate $gate source $source model $model w $w l $l ng $ng]
}

# gate and drain capacitance of each device at 2.45 GHz from the kit's
# models, each the mean of the two levels that its node takes: the gate with
# drain and source at the device's own rail, the drain with the device off
proc capacitance_deck {devices vdd} {
    set lines [list "* switched capacitance of a driver and its load at 2.45 GHz" ".lib cornerMOSlv.lib mos_tt" \
        ".temp 27" "Vdd vdd 0 $vdd"]
    set names {}
    foreach device $devices {
        dict with device {}
        set rail [expr {$model eq "sg13_lv_nmos" ? 0 : "vdd"}]
        set off [expr {$model eq "sg13_lv_nmos" ? 0 : $vdd}]
        set size "w=${w}u l=${l}u ng=$ng"
        foreach level [list 0 $vdd] tag {low high} {
            lappend lines "Vg_${name}_$tag g_${name}_$tag 0 dc $level ac 1" \
                "X${name}_g_$tag $rail g_${name}_$tag $rail $rail $model $size" \
                "Vd_${name}_$tag d_${name}_$tag 0 dc $level ac 1" "Voff_${name}_$tag o_${name}_$tag 0 $off" \
                "X${name}_d_$tag d_${name}_$tag o_${name}_$tag $rail $rail $model $size"
        }
        lappend names $name
    }
    lappend lines .control "set num_threads=1" "ac lin 1 2.45g 2.45g" "let omega = 2 * 3.141592653589793 * 2.45e9"
    foreach name $names {
        foreach part {g d} {
            set node [string tolower "${part}_$name"]
            lappend lines "let c${node}_ff = 1e15 * (imag(-i(v${part}_${name}_low)) + imag(-i(v${part}_${name}_high))) / (2 * omega)" \
                "echo \"c${node}_ff = \$&c${node}_ff\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# what a branch switches each period: the final stage's gates and the first
# stage's drains on n1, the final stage's drains and seven slices' switch
# gates on out; values are the capacitance deck's, in fF
proc switched_capacitance {devices values} {
    set switched 0.0
    foreach device $devices {
        set name [dict get $device name]
        set key [string tolower $name]
        required $values [list cg_${key}_ff cd_${key}_ff] "the capacitance deck"
        if {$name eq "XS"} {
            set switched [expr {$switched + 7 * [dict get $values cg_${key}_ff]}]
            continue
        }
        if {[dict get $device gate] eq "n1"} {
            set switched [expr {$switched + [dict get $values cg_${key}_ff]}]
        }
        if {[dict get $device drain] in {n1 out}} {
            set switched [expr {$switched + [dict get $values cd_${key}_ff]}]
        }
    }
    return $switched
}

# gate-drive power by hand, C vdd^2 f for each branch
proc drive_hand {width driver vdd} {
    set devices {}
    foreach line [split [driver_netlist drv_hand $driver] \n] {
        if {[string match X* $line]} {
            lappend devices [device_line $line]
        }
    }
    set stack {}
    foreach line [split [read_text [file join $::root study switch_sizing stack_$width.spice]] \n] {
        if {[string match "XS *" $line]} {
            set stack [device_line $line]
        }
    }
    if {$stack eq ""} {
        error "stack_$width.spice has no switch device XS"
    }
    lappend devices $stack
    set log [run_deck [file join $::work hand_$width] [capacitance_deck $devices $vdd]]
    set switched [switched_capacitance $devices [log_figures "the capacitance deck of $width um" $log]]
    return [dict create switched_ff $switched \
        drive_mw [expr {2 * $switched * 1e-15 * $vdd * $vdd * $::frequency * 1e3}]]
}

# a pick is eligible for the decision when its duty error is within 1 % and
# its output meets the 6 dBm row at every corner
proc eligible {results pick} {
    if {$pick eq ""} {
        return 0
    }
    set ok 1
    foreach corner {tt ss_hot ff_cold} {
        if {![dict exists $results $corner $pick]} {
            error "the pick $pick has no run at $corner"
        }
        required [dict get $results $corner $pick] {duty_err_pct pout_dbm} "the pick $pick at $corner"
        if {abs([decimal duty_err_pct [dict get $results $corner $pick duty_err_pct]]) > 1.0 ||
                [decimal pout_dbm [dict get $results $corner $pick pout_dbm]] < 6.0} {
            set ok 0
        }
    }
    return $ok
}

# the variant of highest pae at tt among the eligible picks
proc best {variants} {
    set chosen ""
    dict for {name variant} $variants {
        set pick [dict get $variant pick]
        if {![eligible [dict get $variant results] $pick]} {
            continue
        }
        set pae [decimal pae_pct [dict get $variant results tt $pick pae_pct]]
        if {$chosen eq "" || $pae > $best_pae} {
            set chosen $name
            set best_pae $pae
        }
    }
    return $chosen
}

# the corners of the amplifier's limits: name, the models' section, vdd and
# temperature
proc limit_corners {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set corners [dict create]
    set text [read_text $path]
    set parts [lrange [split [string map [list "\[\[" \x01] $text] \x01] 1 end]
    foreach part $parts {
        if {![string match {corner]]*} $part]} {
            continue
        }
        set values [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*\$" $part -> value]} {
                error "$path: a corner without $key"
            }
            dict set values $key $value
        }
        foreach key {vdd temp} {
            decimal "corner [dict get $values name] $key" [dict get $values $key]
        }
        dict set corners [dict get $values name] [dict remove $values name]
    }
    if {![dict size $corners]} {
        error "$path: no corners"
    }
    return $corners
}

# the centring's choice: among candidates whose worst duty error over the
# corners is within the bound, the one of least drive at tt; if none is, the
# one of least worst duty error. Each candidate is a dict of corner to
# figures
set centre_bound 0.5

# a candidate's worst duty error over its corners and its drive at tt
proc duty_and_drive {name candidate} {
    if {![dict size $candidate]} {
        error "the candidate $name has no corners"
    }
    set worst 0.0
    dict for {corner figures} $candidate {
        required $figures {duty_err_pct pdrive_mw} "the candidate $name at $corner"
        set worst [expr {max($worst, abs([decimal duty_err_pct [dict get $figures duty_err_pct]]))}]
    }
    if {![dict exists $candidate tt]} {
        error "the candidate $name has no run at tt"
    }
    return [list $worst [decimal pdrive_mw [dict get $candidate tt pdrive_mw]]]
}

proc centred {candidates bound} {
    set chosen ""
    set within 0
    dict for {name candidate} $candidates {
        lassign [duty_and_drive $name $candidate] worst drive
        set inside [expr {$worst <= $bound}]
        if {$chosen eq "" || ($inside && !$within) ||
                ($inside && $within && $drive < $best_drive) ||
                (!$inside && !$within && $worst < $best_worst)} {
            set chosen $name
            set within $inside
            set best_worst $worst
            set best_drive $drive
        }
    }
    if {$chosen eq ""} {
        error "no driver candidate to centre"
    }
    return $chosen
}

# the figures of one centring run; a gate that does not cross vdd/2 often
# enough leaves no duty figure and a failed measure of v(g), and gives none,
# so that the driver is left out
proc centring_figures {name log} {
    set figures [log_figures $name $log]
    required $figures pdrive_mw $name
    if {[dict exists $figures duty_err_pct]} {
        return $figures
    }
    if {![regexp -line {^ meas tran (rise|fall)\d when v\(g\)=\S+ .* failed!$} $log]} {
        error "$name printed no duty_err_pct"
    }
    return ""
}

# candidates in order of their worst duty error over the corners, the lower
# drive at tt first on a tie
proc ranked {candidates} {
    set keys {}
    dict for {name candidate} $candidates {
        lappend keys [list $name {*}[duty_and_drive $name $candidate]]
    }
    return [lmap key [lsort -real -index 1 [lsort -real -index 2 $keys]] {lindex $key 0}]
}

# each width's candidates of taper, pmos ratio and series_in, run on the
# lumped load of study/switch_sizing_duty.sp at every corner, eight decks at
# a time; a candidate that the generator refuses is listed
proc centring {} {
    set corners [limit_corners [file join $::root signoff cmcd_pa.limits.toml]]
    set folders {}
    set candidates [dict create]
    set refused {}
    foreach width $::widths {
        foreach taper $::tapers {
            foreach ratio $::ratios {
                foreach series $::series {
                    set changes [list taper $taper ratio $ratio series_in $series]
                    set name c${width}_t${taper}_r${ratio}_s$series
                    if {[catch {valdrin::driver_check [driver_parameters $width $changes]} message]} {
                        lappend refused "$name: refused by the driver generator: $message"
                        continue
                    }
                    set netlist [driver_netlist drv_$name [driver_parameters $width $changes]]
                    set body [string map [list DRIVER drv_$name WIDTH $width FINGERS [expr {$width / 10}]] \
                        [deck_body switch_sizing_duty.sp]]
                    dict for {corner values} $corners {
                        dict with values {}
                        set folder [file join $::work centring $name $corner]
                        file mkdir $folder
                        file copy -force $::spiceinit $folder
                        write_text [file join $folder run.sp] [join [list "* switch sizing centring, $name at $corner" \
                            ".lib cornerMOSlv.lib mos_$process" ".temp $temp" ".param vdd=$vdd" $netlist $body] \n]\n
                        lappend folders $folder
                    }
                    dict set candidates $width $name $changes
                }
            }
        }
    }
    write_text [file join $::work centring.list] [join $folders \n]\n
    catch {exec sh -c "xargs -P 8 -I @ sh -c 'cd @ && ngspice -b run.sp > ngspice.log 2>&1' < [file join $::work centring.list]" 2>@1}
    set result [dict create]
    dict for {width named} $candidates {
        dict for {name changes} $named {
            set one [dict create]
            set crossing 1
            foreach corner [dict keys $corners] {
                set log [read_text [file join $::work centring $name $corner ngspice.log]]
                set figures [centring_figures "the centring of $name at $corner" $log]
                if {$figures eq ""} {
                    set crossing 0
                    lappend refused "$name: the switch gates do not cross vdd/2 twice in the window at $corner"
                    break
                }
                dict set one $corner $figures
            }
            if {$crossing} {
                dict set result $width $name [dict create changes $changes corners $one]
            }
        }
    }
    return [list $result $refused]
}

proc run_variant {mode name width changes corners grid} {
    puts stderr "switch_sizing: $name, $changes"
    set driver [driver_parameters $width $changes]
    set results [sweep $mode $name $width [dict get $::tank $width] $driver $corners $grid]
    set pick [pick_point [sweep_points $results $grid] $::limits]
    return [dict create width $width changes $changes results $results pick $pick grid $grid]
}

proc variant_table {name variant ron} {
    dict with variant {}
    set driver [valdrin::driver_check [driver_parameters $width $changes]]
    set final [expr {[dict get $driver fingers] * [dict get $driver w]}]
    set lines [list "" [format "%s: %d um a device, ltank %s, ron of a branch %.3f ohm; driver: final nmos %g um in %d fingers, pmos ratio %s, taper %s, series_in %s, %d stages" \
        $name $width [dict get $::tank $width] [expr {$ron / 7.0}] $final [dict get $driver fingers] \
        [dict get $driver ratio] [dict get $driver taper] [dict get $driver series_in] [dict get $driver stages]]]
    set form "%1s %5s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %5s"
    lappend lines [format $form "" ctank pout pout pout eff pae hd3 err err err vpeak vpeak duty duty duty stack on hand rest drive lo eff cpu]
    lappend lines [format $form "" pF tt ss_hot ff_cold tt tt tt tt ss_hot ff_cold tt ff_cold tt ss_hot ff_cold mW mW mW mW mW mW ss_hot s]
    foreach capacitance $grid {
        set tt [dict get $results tt $capacitance]
        set ss [dict get $results ss_hot $capacitance]
        set ff [dict get $results ff_cold $capacitance]
        set split [loss_split $tt [expr {$ron / 7.0}]]
        lappend lines [format $form [expr {$capacitance eq $pick ? "*" : ""}] [string trimright $capacitance p] \
            [format %.3f [dict get $tt pout_dbm]] [format %.3f [dict get $ss pout_dbm]] [format %.3f [dict get $ff pout_dbm]] \
            [format %.2f [dict get $tt drain_eff_pct]] [format %.2f [dict get $tt pae_pct]] [format %.1f [dict get $tt hd3_dbc]] \
            [format %+.3f [dict get $tt pout_fft_err_db]] [format %+.3f [dict get $ss pout_fft_err_db]] \
            [format %+.3f [dict get $ff pout_fft_err_db]] [format %.3f [dict get $tt vpeak_v]] [format %.3f [dict get $ff vpeak_v]] \
            [format %+.2f [dict get $tt duty_err_pct]] [format %+.2f [dict get $ss duty_err_pct]] [format %+.2f [dict get $ff duty_err_pct]] \
            [format %.3f [dict get $split stack_mw]] [format %.3f [dict get $split conduction_mw]] [format %.3f [dict get $split hand_mw]] \
            [format %.3f [dict get $split rest_mw]] [format %.3f [dict get $tt pdrive_mw]] [format %.3f [dict get $tt plo_mw]] \
            [format %.2f [dict get $ss drain_eff_pct]] [format %.0f [dict get $tt tran_cpu_s]]]
    }
    if {$pick eq ""} {
        lappend lines "no point meets the output floor, the peak bound and the agreement"
    }
    return $lines
}

proc summary_line {name variant} {
    dict with variant {}
    set driver [driver_parameters $width $changes]
    if {$pick eq ""} {
        return [format "%-12s %5d %5s %5s %5s   no pick" $name $width [dict get $driver w] [dict get $driver taper] \
            [dict get $driver ratio]]
    }
    set tt [dict get $results tt $pick]
    return [format "%-12s %5d %5s %5s %5s %6s %6.3f %6.3f %6.2f %6.2f %6.3f %6.3f %+6.2f %+6.2f %+6.2f %3s" $name $width \
        [dict get $driver w] [dict get $driver taper] [dict get $driver ratio] [string trimright $pick p] [dict get $tt pout_dbm] \
        [dict get $results ss_hot $pick pout_dbm] [dict get $tt drain_eff_pct] [dict get $tt pae_pct] \
        [dict get $tt pdrive_mw] [dict get $results ff_cold $pick vpeak_v] \
        [dict get $tt duty_err_pct] [dict get $results ss_hot $pick duty_err_pct] [dict get $results ff_cold $pick duty_err_pct] \
        [expr {[eligible $results $pick] ? "yes" : "no"}]]
}

# the parameter file of the amplifier's driver must hold the chosen driver
proc check_driver_cell {driver} {
    set path [file join $::root cells drv_pa.tcl]
    if {![file exists $path]} {
        error "cells/drv_pa.tcl does not exist; the chosen driver is: $driver"
    }
    set cell [read_cell $path]
    if {[dict get $cell generator] ne "driver"} {
        error "cells/drv_pa.tcl names the generator [dict get $cell generator], not driver"
    }
    set cell [valdrin::driver_check [dict remove $cell generator]]
    set driver [valdrin::driver_check $driver]
    dict for {key value} $driver {
        if {[dict get $cell $key] != $value && [dict get $cell $key] ne $value} {
            error "cells/drv_pa.tcl has $key [dict get $cell $key], the chosen driver $value"
        }
    }
}

proc build_cell {path} {
    if {[catch {exec tclsh [file join $::root lib build.tcl] $path $::work 2>@1} output]} {
        error "[file tail $path] did not build:\n$output"
    }
}

proc main {mode} {
    file mkdir $::work
    if {$mode ne "schematic"} {
        foreach width $::widths {
            build_cell [file join $::root study switch_sizing stack_$width.tcl]
        }
    }
    set ron [resistances $mode]
    set corners {tt ss_hot ff_cold}

    # each width's drivers screened on the lumped load, and the few of least
    # duty error there run in the amplifier at every corner with the centre's
    # ctank, where the centred driver is chosen
    puts stderr "switch_sizing: centring"
    lassign [centring] centring refused
    set screened {}
    dict for {width named} $centring {
        foreach name [lrange [ranked [dict map {name one} $named {dict get $one corners}]] 0 [expr {$::screen - 1}]] {
            lappend screened [list a$name $width [dict get $::tank $width] \
                [driver_parameters $width [dict get $named $name changes]] $corners [list $::centre]]
        }
    }
    puts stderr "switch_sizing: [llength $screened] screened drivers in the amplifier"
    set amplifier [dict create]
    foreach item $screened results [sweeps $mode $screened 4] {
        lassign $item name width
        dict set amplifier $width [string range $name 1 end] [dict map {corner one} $results {dict get $one $::centre}]
    }
    set centres [dict create]
    dict for {width named} $amplifier {
        dict set centres $width [dict get $centring $width [centred $named $::centre_bound] changes]
    }

    set variants [dict create]
    foreach width $::widths {
        dict set variants w$width [run_variant $mode w$width $width [dict get $centres $width] $corners $::grid]
    }
    set chosen [best $variants]
    if {$chosen eq ""} {
        error "no width has an eligible pick"
    }
    set width [dict get $variants $chosen width]
    set drivers [dict create $chosen [dict get $variants $chosen]]
    foreach w $::finals {
        set changes [dict merge [dict get $centres $width] [list w $w]]
        set name w${width}_final$w
        if {[catch {valdrin::driver_check [driver_parameters $width $changes]} message]} {
            lappend refused "$name: refused by the driver generator: $message"
            continue
        }
        dict set drivers $name [run_variant $mode $name $width $changes $corners $::grid]
    }
    set final [best $drivers]
    set variant [dict get $drivers $final]
    set pick [dict get $variant pick]
    set driver [driver_parameters $width [dict get $variant changes]]

    # the chosen point with the amplifier's driver extracted too
    set extracted ""
    if {$mode ne "schematic"} {
        check_driver_cell $driver
        build_cell [file join $::root cells drv_pa.tcl]
        set extracted [sweep $mode w${width}_drv_pa $width [dict get $::tank $width] "" $corners [list $pick]]
    }

    # hand checks at the chosen point, tt
    set tt [dict get $variant results tt $pick]
    set split [loss_split $tt [expr {[dict get $ron $width] / 7.0}]]
    set hand [drive_hand $width $driver 1.2]
    set failures {}
    foreach {name measured estimate} [list conduction [dict get $split conduction_mw] [dict get $split hand_mw] \
            drive [dict get $tt pdrive_mw] [dict get $hand drive_mw]] {
        if {[catch {hand_ratio $name $measured $estimate [dict get $::bounds $name]} $name]} {
            lappend failures [set $name]
            set $name [expr {double($measured) / $estimate}]
        }
    }

    set lines [list "generated by study/switch_sizing.tcl[expr {$mode eq "schematic" ? " schematic" : ""}]: switch width against gate drive, [expr {$mode eq "schematic" ? "schematic" : "rc-extracted"}] stacks, schematic drivers from the generator's plan"]
    lappend lines "" "each point: seven stacks a branch, 10 um fingers, each branch's driver from an ideal 40 ps lo, 8 nH chokes and the tank inductor in" \
        "bench/inductors.lib (q 10), cascode gates at 1.0 V, ctank between the drains, 100 ohm, the corner's vpa; 20 periods from a dc start," \
        "measured over periods 12 to 20" \
        "pout: fft fundamental (bench/fft.py), dBm; eff: pout over the power from vpa; pae: pout less the lo sources' power over the power from vpa and vdd" \
        "err: fft less mean load power, dB; vpeak: highest drain; duty: high time of the p branch's switch gates at vdd/2, less 50 %, in % of the period" \
        "stack: power into both branches' stacks; on: the part while the switch gates are above 90 % of vdd; hand: ron of a branch times the drain" \
        "current's square over the same time; rest: stack less on (edges and turn-on); drive: power from the drivers' vdd; lo: power from the lo sources" \
        "cpu: ngspice's user seconds of the tt transient, eight runs at once" \
        "pick (*): the retune rule of bench/picker.tcl, the most efficient at tt among points with pout >= [dict get $::limits pout_min] dBm at tt," \
        "vpeak <= [dict get $::limits vpeak_max] V at ff_cold and |err| <= [dict get $::limits err_max] dB at every corner"
    set centring_lines [list "generated by study/switch_sizing.tcl: the driver candidates of each width on the lumped load of study/switch_sizing_duty.sp" \
        "duty: high time of the switch gates at vdd/2 less 50 %, in % of the period; drive: power from vdd of one branch, mW" \
        "(*) the $::screen candidates of least worst duty error, which are run in the amplifier (study/switch_sizing.txt)"]
    set form "%1s %-24s %5s %5s %5s %7s %7s %7s %7s %7s %7s"
    lappend centring_lines [format $form "" candidate taper ratio sin duty duty duty drive drive drive] \
        [format $form "" "" "" "" "" tt ss_hot ff_cold tt ss_hot ff_cold]
    dict for {each named} $centring {
        set kept [dict keys [dict get $amplifier $each]]
        lappend centring_lines ""
        dict for {name one} $named {
            set c [dict get $one corners]
            lappend centring_lines [format $form [expr {$name in $kept ? "*" : ""}] $name [dict get $one changes taper] \
                [dict get $one changes ratio] [dict get $one changes series_in] \
                {*}[lmap corner {tt ss_hot ff_cold} {format %+.2f [dict get $c $corner duty_err_pct]}] \
                {*}[lmap corner {tt ss_hot ff_cold} {format %.3f [dict get $c $corner pdrive_mw]}]]
        }
    }
    write_text [file join $::root study switch_sizing_centring.txt] [join $centring_lines \n]\n
    lappend lines "" "centring: the $::screen drivers of each width with the least worst duty error on the lumped load (study/switch_sizing_centring.txt)," \
        "run in the amplifier at every corner with ctank $::centre; (*) the centred driver, the least drive at tt among those within" \
        "$::centre_bound % of duty at every corner in the amplifier, or if none is, the least worst duty error"
    set form "%1s %-24s %7s %7s %7s %7s %7s %7s %7s %7s %7s"
    lappend lines [format $form "" candidate duty duty duty lumped lumped lumped drive pout pae] \
        [format $form "" "" tt ss_hot ff_cold tt ss_hot ff_cold tt tt tt]
    dict for {each named} $amplifier {
        set centre [centred $named $::centre_bound]
        dict for {name one} $named {
            set lumped [dict get $centring $each $name corners]
            lappend lines [format $form [expr {$name eq $centre ? "*" : ""}] $name \
                {*}[lmap corner {tt ss_hot ff_cold} {format %+.2f [dict get $one $corner duty_err_pct]}] \
                {*}[lmap corner {tt ss_hot ff_cold} {format %+.2f [dict get $lumped $corner duty_err_pct]}] \
                [format %.3f [dict get $one tt pdrive_mw]] [format %.3f [dict get $one tt pout_dbm]] [format %.2f [dict get $one tt pae_pct]]]
        }
    }
    dict for {name one} $variants {
        lappend lines {*}[variant_table $name $one [dict get $ron [dict get $one width]]]
    }
    dict for {name one} $drivers {
        if {$name ne $chosen} {
            lappend lines {*}[variant_table $name $one [dict get $ron $width]]
        }
    }

    set form "%-12s %5s %5s %5s %5s %6s %6s %6s %6s %6s %6s %6s %6s %6s %6s %3s"
    lappend lines "" "picks; eligible: duty within 1 % and pout >= 6 dBm at every corner; the chosen width is the eligible pick of highest pae" \
        [format $form variant um drv_w taper ratio ctank "pout" "pout" eff pae drive vpeak duty duty duty ok] \
        [format $form "" "" um "" "" pF tt ss_hot tt tt mW ff_cold tt ss_hot ff_cold ""]
    dict for {name one} $variants {
        lappend lines [summary_line $name $one]
    }
    dict for {name one} $drivers {
        if {$name ne $chosen} {
            lappend lines [summary_line $name $one]
        }
    }
    foreach line $refused {
        lappend lines $line
    }
    lappend lines "" "chosen: $final, $width um, driver [dict get $driver fingers] fingers of [dict get $driver w] um, taper [dict get $driver taper], pmos ratio [dict get $driver ratio], series_in [dict get $driver series_in], ctank $pick"
    if {$extracted ne ""} {
        lappend lines "" "the chosen point with cells/drv_pa.tcl extracted as well"
        set form "%-8s %6s %6s %6s %6s %6s %6s %6s %6s %6s %5s"
        lappend lines [format $form corner "pout" eff pae err hd3 vpeak duty drive lo cpu]
        foreach corner $corners {
            set one [dict get $extracted $corner $pick]
            lappend lines [format $form $corner [format %.3f [dict get $one pout_dbm]] [format %.2f [dict get $one drain_eff_pct]] \
                [format %.2f [dict get $one pae_pct]] [format %+.3f [dict get $one pout_fft_err_db]] [format %.1f [dict get $one hd3_dbc]] \
                [format %.3f [dict get $one vpeak_v]] [format %+.2f [dict get $one duty_err_pct]] [format %.3f [dict get $one pdrive_mw]] \
                [format %.3f [dict get $one plo_mw]] [format %.0f [dict get $one tran_cpu_s]]]
        }
    }
    lappend lines "" "hand checks at the chosen point, tt, schematic driver" \
        [format "conduction: %.3f mW while fully on, ron %.3f ohm times %.1f mA^2 gives %.3f mW; measured over hand %.3f, bound %s" \
            [dict get $split conduction_mw] [expr {[dict get $ron $width] / 7.0}] [dict get $tt square_ma2] \
            [dict get $split hand_mw] $conduction [dict get $::bounds conduction]] \
        [format "drive: %.3f mW measured; %.1f fF switched a branch (kit models at 2.45 GHz), 2 f vdd^2 C gives %.3f mW; measured over hand %.3f, bound %s" \
            [dict get $tt pdrive_mw] [dict get $hand switched_ff] [dict get $hand drive_mw] $drive [dict get $::bounds drive]]

    set data [list "# generated by study/switch_sizing.tcl: the pick of each width with its centred driver" \
        "# um ctank_pF pout_tt_dbm drain_eff_pct pae_pct vpeak_ff_v pdrive_mw pstack_mw"]
    dict for {name one} $variants {
        set pick [dict get $one pick]
        if {$pick eq ""} {
            continue
        }
        set tt [dict get $one results tt $pick]
        lappend data [format "%d %s %.3f %.2f %.2f %.3f %.3f %.3f" [dict get $one width] [string trimright $pick p] \
            [dict get $tt pout_dbm] [dict get $tt drain_eff_pct] [dict get $tt pae_pct] [dict get $one results ff_cold $pick vpeak_v] \
            [dict get $tt pdrive_mw] [dict get $tt pstack_mw]]
    }
    set suffix [expr {$mode eq "schematic" ? "_schematic" : ""}]
    write_text [file join $::root study switch_sizing$suffix.txt] [join $lines \n]\n
    write_text [file join $::root study switch_sizing$suffix.dat] [join $data \n]\n
    write_text [file join $::root study switch_sizing$suffix.gp] [plot_script $suffix]
    if {[catch {exec sh -c "cd [list [file join $::root study]] && gnuplot switch_sizing$suffix.gp" 2>@1} output]} {
        lappend failures "gnuplot did not draw doc/switch_sizing$suffix.png: $output"
    }
    puts [join $lines \n]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# the plot of the picks against width, drawn by gnuplot in study/
proc plot_script {suffix} {
    return [join [list "# generated by study/switch_sizing.tcl; run in study/: gnuplot switch_sizing$suffix.gp" \
        "set terminal pngcairo size 720,480 font ',10'" \
        "set output '../doc/switch_sizing$suffix.png'" \
        "set xlabel 'device width per branch (um)'" \
        "set ylabel 'efficiency at tt (%)'" \
        "set y2label 'power at tt (mW)'" \
        "set ytics nomirror" \
        "set y2tics" \
        "set xrange \[350:1050\]" \
        "set grid" \
        "set key bottom left" \
        "plot 'switch_sizing$suffix.dat' using 1:4 with linespoints lw 2 pt 7 title 'drain efficiency', \\" \
        "     'switch_sizing$suffix.dat' using 1:5 with linespoints lw 2 pt 5 title 'PAE', \\" \
        "     'switch_sizing$suffix.dat' using 1:7 axes x1y2 with linespoints lw 1 dt 2 pt 9 title 'driver supply', \\" \
        "     'switch_sizing$suffix.dat' using 1:(10**(\$3/10)) axes x1y2 with linespoints lw 1 dt 2 pt 11 title 'output'"] \n]\n
}

set reuse 0
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[lindex $argv 0] eq "-reuse"} {
        set reuse 1
        set argv [lrange $argv 1 end]
    }
    set mode [lindex $argv 0]
    if {[llength $argv] > 1 || $mode ni {"" schematic post}} {
        puts stderr "usage: tclsh study/switch_sizing.tcl \[-reuse\] \[schematic\], or post"
        exit 2
    }
    if {[catch {
        if {$mode eq "post"} {
            post
        } else {
            source [file join $root lib driver.tcl]
            source [file join $root lib build.tcl]
            main [expr {$mode eq "" ? "rc" : $mode}]
        }
    } message]} {
        puts stderr "switch_sizing: $message"
        exit 1
    }
}
