# usage: tclsh study/driver_stress.tcl [-reuse], and as the post of the bench tran: tclsh study/driver_stress.tcl post
# writes study/driver_stress.txt; builds in build/study/driver_stress and runs signoff in build/signoff/driver_stress.*

source [file join [file dirname [file normalize [info script]]] switch_sizing.tcl]
source [file join [file dirname [file normalize [info script]]] operating_point.tcl]

set config study/driver_stress.toml
set work [file join $root build study driver_stress]

# each attempt is the switch sizing's driver with some parameters changed,
# built and extracted as the cell drv_try; mend is the one that
# cells/drv_pa.tcl holds
set sizing {kit ihp-sg13g2 stages 2 taper 4.0 w 4.0 fingers 8 ratio 3.0 l 0.13 rows 2 force vdd
    force_position rail series_in 2.0 series_force 3.0 bus 2.0 ring_width 0.3 ring_pitch 0.34}
set attempts {
    sizing      {}
    node_force  {force_position output series_force 5.0 ratio 2.5}
    small_in    {series_in 1.0 series_force 6.0 taper 5.0}
    taper5      {force_position output series_force 5.0 ratio 2.0 taper 5.0}
    rail_wide   {taper 5.0 ratio 4.25 series_in 1.0 series_force 8.0}
    node_t4.5   {force_position output taper 4.5 ratio 2.25 series_in 1.5 series_force 5.0}
    node_r2.0   {force_position output taper 4.5 ratio 2.0 series_in 1.5 series_force 6.0}
    node_r2.05  {force_position output taper 4.5 ratio 2.05 series_in 1.5 series_force 6.0}
    mend        {force_position output taper 4.5 ratio 2.1 series_in 1.5 series_force 6.0}
}

# the amplifier around each attempt: the chosen point with an ideal tank
# capacitor where the bank at the nominal code puts the drain peak at
# ff_cold, which costs a fifth of a run with the bank extracted
set point {ltank 10.5n lchoke 6.5n casc_ratio 0.8333 ctank 0.45p}
set corners {tt ss_hot ff_cold}

# the bounds that a mended driver is held to
set bounds {vpair_max 1.28 vpeak_max 1.3 duty_max 1.0 pae_min 25.0}

# measured over hand for the first stage's overshoot, which a factor of 2
# either way breaks
set hand_bound {0.67 1.5}

proc attempt_parameters {changes} {
    return [dict merge $::sizing $changes]
}

# cell file, netlist and layout of one attempt, as drv_try in its own folder
proc attempt_cell {name changes} {
    set folder [file join $::work $name]
    file mkdir $folder
    set parameters [attempt_parameters $changes]
    set lines [list "generator driver"]
    dict for {key value} $parameters {
        lappend lines "$key $value"
    }
    write_text [file join $folder drv_try.tcl] [join $lines \n]\n
    write_text [file join $folder drv_try.spice] "[driver_netlist drv_try $parameters]\n"
    if {[catch {exec tclsh [file join $::root lib build.tcl] [file join $folder drv_try.tcl] $folder 2>@1} output]} {
        error "attempt $name did not build:\n$output"
    }
    return $parameters
}

# the amplifier's deck of one attempt, with the monitor's lines
proc attempt_tran {name} {
    return [stress_deck $name [dict merge $::point {driver drv_try}] -D attempt=$name]
}

# the first stage's overshoot by hand: the input edge's slope through the
# gate-drain capacitance of the devices that in drives into n1, held by the
# conductance of n1 to ac ground and charging its capacitance until the
# crest, crest ps after the edge starts; capacitances and conductance come
# from the kit's models at ff_cold with in low and n1 at vdd, at f0
proc overshoot_hand {cgd_ff c_ff g_ms vdd edge_ps crest_ps} {
    foreach value [list $cgd_ff $c_ff $g_ms $vdd $edge_ps $crest_ps] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the hand overshoot needs positive figures, not '$value'"
        }
    }
    set slope [expr {$vdd / ($edge_ps * 1e-12)}]
    set current [expr {$cgd_ff * 1e-15 * $slope}]
    set conductance [expr {$g_ms * 1e-3}]
    set tau [expr {$c_ff * 1e-15 / $conductance}]
    return [expr {1e3 * $current / $conductance * (1 - exp(-$crest_ps * 1e-12 / $tau))}]
}

# the small-signal deck of the hand value: one copy of the driver with n1
# held at vdd for the current that in couples into it, one with a current
# into n1 for its admittance
proc hand_deck {netlist} {
    set body {}
    foreach line [split $netlist \n] {
        if {[string match X* $line]} {
            lappend body $line
        }
    }
    if {[llength $body] == 0} {
        error "the driver's netlist has no device"
    }
    set lines [list "* the first stage's overshoot by hand" ".lib cornerMOSlv.lib mos_ff" ".temp -40" ".param vdd=1.26"]
    foreach copy {a b} {
        foreach line $body {
            set words [split $line " "]
            set nodes [lmap node [lrange $words 1 4] {
                expr {$node in {vdd vss} ? $node : "${node}_$copy"}
            }]
            lappend lines [join [list "[lindex $words 0]_$copy" {*}$nodes {*}[lrange $words 5 end]]]
        }
        lappend lines "XL_$copy drain out_$copy vss vss sg13_lv_nmos w=560u l=0.13u ng=56" "Vforce_$copy force_$copy 0 0"
    }
    lappend lines "Vdrain drain vss 0.45" "Vdd vdd 0 {vdd}" "Vss vss 0 0" \
        "Vin_a in_a 0 dc 0 ac 1" "Vn1_a n1_a 0 {vdd}" "Vin_b in_b 0 0" "Iprobe 0 n1_b dc 0 ac 1" \
        .control "set num_threads=1" "ac lin 1 2.45g 2.45g" "let omega = 2 * 3.141592653589793 * 2.45e9" \
        "let cgd_ff = 1e15 * imag(i(vn1_a)) / omega" "let admittance = 1 / v(n1_b)" \
        "let c_ff = 1e15 * imag(admittance) / omega" "let g_ms = 1e3 * real(admittance)" \
        {echo "cgd_ff = $&cgd_ff"} {echo "c_ff = $&c_ff"} {echo "g_ms = $&g_ms"} .endc .end
    return [join $lines \n]
}

# figures of a command bench's run folder, none where the bench failed
# there, which the verdict counts as a miss
proc command_figures {folder} {
    set path [file join $::root $folder command.log]
    if {![file exists $path]} {
        error "$folder has no command.log"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_text $path]] {
        dict set figures $name $value
    }
    return $figures
}

# whether an attempt meets the bounds: the worst pair of the driver's bench
# and of the drivers in the amplifier within 20 mV of 1.3 V at ff_cold, the
# worst pair of the whole amplifier within 1.3 V, duty at the switch gates
# at every corner and pae at tt
proc verdict {attempt} {
    set misses {}
    foreach bench {drv tran} {
        foreach corner $::corners {
            if {![dict exists $attempt $bench $corner duty_err_pct]} {
                lappend misses "no $bench figures at $corner"
            }
        }
    }
    if {[llength $misses]} {
        return $misses
    }
    foreach corner $::corners {
        set duty [decimal duty_err_pct [dict get $attempt tran $corner duty_err_pct]]
        if {abs($duty) > [dict get $::bounds duty_max]} {
            lappend misses [format "duty %+.2f %% at %s" $duty $corner]
        }
    }
    foreach bench {drv tran tran} figure {vpeak_v vpair_driver_v vpair_v} bound {vpair_max vpair_max vpeak_max} {
        set peak [decimal $figure [dict get $attempt $bench ff_cold $figure]]
        if {$peak > [dict get $::bounds $bound]} {
            lappend misses [format "%s %s %.4f V at ff_cold" $bench $figure $peak]
        }
    }
    set pae [decimal pae_pct [dict get $attempt tran tt pae_pct]]
    if {$pae < [dict get $::bounds pae_min]} {
        lappend misses [format "pae %.2f %% at tt" $pae]
    }
    return $misses
}

# a figure as the table gives it, to its own precision
proc format_figure {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    set magnitude [expr {abs($value)}]
    return [format [expr {$magnitude < 10 ? "%.4g" : "%.1f"}] $value]
}

proc main {} {
    set started [clock seconds]
    set cpu_start [child_seconds]
    file mkdir $::work
    build_missing
    write_text [file join $::work drv_try.sp] [string map {drv_pa drv_try} [read_text [file join $::root bench drv_pa.sp]]]

    set commands {}
    set names {}
    foreach {name changes} $::attempts {
        attempt_cell $name $changes
        lassign [attempt_tran $name] deck options
        set stamp [list $changes [deck_stamp [file join $::root $deck]] [sources]]
        set stamp_file [file join $::root build signoff driver_stress.$name.stamp]
        lappend names $name
        if {$::reuse && [file exists $stamp_file] && [read_text $stamp_file] eq $stamp} {
            continue
        }
        foreach bench {drv tran} {
            set out build/signoff/driver_stress.$name.$bench
            lappend commands "[join [sim_command rc $bench $out [join $::corners ,] 3 -D attempt=$name -D tran_deck=$deck {*}$options]] > [file join $::work $name.$bench.out] 2>&1"
        }
        write_text $stamp_file $stamp
    }
    if {[llength $commands]} {
        write_text [file join $::work runs.sh] [join $commands \n]\n
        catch {exec sh -c "xargs -P 3 -I @ sh -c @ < [file join $::work runs.sh]" 2>@1}
    }

    set lines [list "generated by study/driver_stress.tcl: attempts at drv_pa against the stress bound" "" \
        "drv: bench/drv_pa.sp on the attempt extracted, lumped load of 560 um of switch gates" \
        "tran: the chosen point (10.5 nH, 6.5 nH, cascode at vdd x 0.8333, [dict get $::point ctank] ideal tank capacitor in place of the bank) with the attempt extracted in both branches" \
        "vpeak and vpair: the largest voltage between two terminals of any device of the driver (drv) and of the whole deck (tran); driver: of the drivers' devices in the deck" ""]
    set results [dict create]
    foreach {name changes} $::attempts {
        set attempt [dict create]
        foreach bench {drv tran} {
            set out build/signoff/driver_stress.$name.$bench
            if {[file exists [file join $::work $name.$bench.out]]} {
                finished "$name $bench" [read_text [file join $::work $name.$bench.out]]
            }
            foreach corner $::corners {
                if {$bench eq "tran"} {
                    dict set attempt $bench $corner [run_figures $out/spec/$bench/$corner]
                } else {
                    dict set attempt $bench $corner [command_figures $out/spec/$bench/$corner]
                }
            }
        }
        dict set results $name $attempt
        lappend lines "$name: [expr {$changes eq "" ? "the switch sizing's driver" : $changes}]" \
            [format "  %-8s %7s %7s %7s %7s %7s %7s | %7s %6s %6s %6s %7s %7s %7s %7s %6s" corner duty over n1_up n1_dn mid_up vpeak \
                pout eff pae duty drain vpair driver pdrive cpu] \
            [format "  %-8s %7s %7s %7s %7s %7s %7s | %7s %6s %6s %6s %7s %7s %7s %7s %6s" "" % mV mV mV mV V dBm % % % V V V mW s]
        foreach corner $::corners {
            set values {}
            foreach bench {drv tran} names {{duty_err_pct overshoot_mv n1_above_mv n1_below_mv mid_above_mv vpeak_v}
                    {pout_dbm drain_eff_pct pae_pct duty_err_pct vpeak_v vpair_v vpair_driver_v pdrive_mw tran_cpu_s}} {
                foreach figure $names {
                    set figures [dict get $attempt $bench $corner]
                    lappend values [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "none"}]
                }
            }
            lappend lines [format "  %-8s %7s %7s %7s %7s %7s %7s | %7s %6s %6s %6s %7s %7s %7s %7s %6s" $corner \
                {*}[lmap value $values {format_figure $value}]]
        }
        set misses [verdict $attempt]
        lappend lines "  [expr {[llength $misses] ? "misses: [join $misses {, }]" : "meets every bound"}]" \
            "  the ten worst pairs of the amplifier at ff_cold:"
        if {[catch {worst_lines build/signoff/driver_stress.$name.tran/spec/tran/ff_cold} worst]} {
            set worst [list $worst]
        }
        foreach line $worst {
            lappend lines "    $line"
        }
        lappend lines ""
    }
    # the first stage's overshoot of the switch sizing's driver by hand
    set log [run_deck [file join $::work hand] [hand_deck [read_text [file join $::work sizing drv_try.spice]]]]
    set hand [log_figures "the hand deck" $log]
    required $hand {cgd_ff c_ff g_ms} "the hand deck"
    set bench [read_text [file join $::root build signoff driver_stress.sizing.drv spec drv ff_cold command.log]]
    if {![regexp -line {^n1_high\s+=\s+(\S+)\s+at=\s+(\S+)} $bench -> high at]} {
        error "the sizing driver's bench at ff_cold gives no time of the crest of n1"
    }
    set period [expr {1 / 2.45e9}]
    set crest [expr {1e12 * ($at - floor($at / $period) * $period)}]
    set value [overshoot_hand [dict get $hand cgd_ff] [dict get $hand c_ff] [dict get $hand g_ms] 1.26 40 $crest]
    set measured [dict get $results sizing drv ff_cold n1_above_mv]
    set ratio [hand_ratio "the first stage's overshoot" $measured $value $::hand_bound]
    lappend lines "the first stage's overshoot of the switch sizing's driver at ff_cold by hand:" \
        [format "  in to n1 %.1f fF, n1 %.1f fF and %.2f mS at f0 with in low (kit's models), crest %.1f ps into the 40 ps edge" \
            [dict get $hand cgd_ff] [dict get $hand c_ff] [dict get $hand g_ms] $crest] \
        [format "  hand %.1f mV, measured %.1f mV, measured over hand %.3f (bound %s to %s)" $value $measured $ratio {*}$::hand_bound] ""

    # the committed driver is the mend
    check_driver_cell [attempt_parameters [dict get $::attempts mend]]
    lappend lines "cells/drv_pa.tcl holds the attempt mend" ""

    lappend lines [format "%.1f cpu-minutes and %d s for the study (signoff's extractions included)%s" \
        [expr {([child_seconds] - $cpu_start) / 60.0}] [expr {[clock seconds] - $started}] \
        [expr {$::reuse ? ", with -reuse: unchanged attempts read again, not run" : ""}]]
    write_text [file join $::root study driver_stress.txt] [join $lines \n]\n
    puts [join $lines \n]
}

set reuse 0
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[lindex $argv 0] eq "-reuse"} {
        set reuse 1
        set argv [lrange $argv 1 end]
    }
    set step [lindex $argv 0]
    if {[catch {
        switch -- $step {
            post { op_post }
            "" {
                source [file join $root lib driver.tcl]
                source [file join $root lib build.tcl]
                main
            }
            default { error "unknown step '$step'" }
        }
    } message]} {
        puts stderr "driver_stress: $message"
        exit 1
    }
}
