set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK) ihp-sg13g2
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
source [file join $root bench picker.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# cpu seconds of every reaped child, ngspice included
proc child_seconds {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    set fields [string range $stat [expr {[string last ) $stat] + 2}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# a deck run by one ngspice process in a folder of its own, beside the
# kit's .spiceinit; returns what ngspice printed, which is also kept there
proc run_deck {folder text} {
    file mkdir $folder
    file copy -force $::spiceinit $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
    catch {exec sh -c "cd [list $folder] && ngspice -b run.sp" 2>@1} log
    set handle [open [file join $folder ngspice.log] w]
    puts $handle $log
    close $handle
    return $log
}

# a study deck's body, without its title line
proc deck_body {name} {
    set handle [open [file join $::root study $name]]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    return [join $body \n]
}

# every figure printed as 'name = number'
proc log_figures {name log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    if {[dict size $figures] == 0} {
        error "$name printed no figures:\n$log"
    }
    return $figures
}

proc required {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$source printed no $name"
        }
    }
}

# figures of bench/fft.py on the load voltage in a run folder, over the
# window that the deck named
proc load_figures {folder start periods {options {}}} {
    set script [file join $::root bench fft.py]
    if {[catch {exec sh -c "cd [list $folder] && python3 [list $script] load.txt --start $start --periods $periods --f0 2.45e9 --rl 100 $options" 2>@1} output]} {
        error "fft.py failed in $folder:\n$output"
    }
    set figures [log_figures fft.py $output]
    required $figures {pout_dbm pload_dbm pout_fft_err_db hd3_dbc} fft.py
    return $figures
}

# a transient's post: the load voltage's spectrum over the window that the
# deck printed, and drain efficiency from vpa; returns the output in mW
proc post_spectrum {folder figures} {
    required $figures {pvpa_mw window_start window_periods} run.log
    # a deck that names the middle of the p branch's off time gets the
    # fundamental's lead against it
    set options {}
    if {[dict exists $figures crest_ref]} {
        set options "--crest [dict get $figures crest_ref]"
    }
    set spectrum [load_figures $folder [dict get $figures window_start] \
        [expr {int([dict get $figures window_periods])}] $options]
    dict for {name value} $spectrum {
        puts "$name = $value"
    }
    set pout_mw [expr {10 ** ([dict get $spectrum pout_dbm] / 10.0)}]
    puts [format "drain_eff_pct = %.4f" [expr {100.0 * $pout_mw / [dict get $figures pvpa_mw]}]]
    return $pout_mw
}

# a measured figure over its hand value, held to a bound
proc hand_ratio {name measured hand bound} {
    if {[llength $bound] != 2} {
        error "$name: the bound '$bound' is not a low and a high"
    }
    foreach value [list $measured $hand {*}$bound] {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
    }
    lassign $bound low high
    if {$hand <= 0} {
        error "$name: the hand value $hand is not positive"
    }
    set ratio [expr {double($measured) / $hand}]
    if {$ratio < $low || $ratio > $high} {
        error "$name: measured over hand is [format %.3f $ratio], outside $low to $high"
    }
    return $ratio
}

# runners of the transient sweeps that several studies share

# the switch sizing's driver family: its final nmos has as many fingers of w
# as a slice has 10 um fingers, and the first stage follows by the taper
set family {stages 2 taper 8.0 w 6.0 ratio 2.5 rows 2 force vdd force_position rail
    series_in 2.0 series_force 3.0}

# the driver of a width with the family's parameters, some of them changed
proc driver_parameters {width {changes {}}} {
    if {![string is integer -strict $width] || $width <= 0 || $width % 70 != 0} {
        error "width $width um is not seven slices of whole 10 um fingers"
    }
    return [dict merge $::family [dict create fingers [expr {$width / 70}]] $changes]
}

# the driver's netlist from the generator's own plan, one device a finger group
proc driver_netlist {name parameters} {
    set parameters [valdrin::driver_check $parameters]
    set lines [list ".subckt $name in force out vdd vss"]
    set index 0
    foreach column [valdrin::driver_columns $parameters] {
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            lassign [dict get $column $side] fingers rows w source drain
            incr index
            set bulk [expr {$side eq "n" ? "vss" : "vdd"}]
            lappend lines [format "X%s%d %s %s %s %s %s w=%gu l=%gu ng=%d" [string toupper $side] $index \
                $drain [dict get $column gate] $source $bulk [valdrin::driver_device $side] \
                [expr {$fingers * $w}] [dict get $parameters l] $fingers]
        }
    }
    lappend lines .ends
    return [join $lines \n]
}

# what ngspice's rusage prints, and the figure made of it
set usage {
    "Circuit Equations" tran_equations
    "Transient analysis time" tran_cpu_s
}

# PAE from the output and the deck's powers: the lo sources' power comes off
# the output, and both supplies are in the denominator
proc pae_figure {pout_mw deck} {
    required $deck {pvpa_mw pdrive_mw plo_mw} "the deck"
    foreach name {pvpa_mw pdrive_mw plo_mw} {
        set value [dict get $deck $name]
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    foreach name {pvpa_mw pdrive_mw} {
        if {[dict get $deck $name] <= 0} {
            error "$name is [dict get $deck $name], not a power drawn"
        }
    }
    return [expr {100.0 * ($pout_mw - [dict get $deck plo_mw]) /
        ([dict get $deck pvpa_mw] + [dict get $deck pdrive_mw])}]
}

# the bench tran's post: the load's spectrum, drain efficiency, PAE and the
# run's cost
proc post {} {
    set folder $::env(SIGNOFF_DIR)
    set log [read_text [file join $folder run.log]]
    set deck [log_figures run.log $log]
    set pout_mw [post_spectrum $folder $deck]
    puts [format "pae_pct = %.4f" [pae_figure $pout_mw $deck]]
    foreach {label name} $::usage {
        if {![regexp -line "^$label = (\\S+)\$" $log -> value]} {
            error "run.log has no '$label'"
        }
        puts "$name = $value"
    }
}

# one signoff sim in a folder of its own; signoff sim exits non-zero when a
# row of the limits is missed, which a point of the sweep may do, so a run
# counts as finished by its closing line
proc sim_command {mode bench out corners jobs args} {
    set command [list signoff sim $::config $bench --corner $corners --out $out -j $jobs {*}$args]
    if {$mode eq "schematic"} {
        lappend command --schematic
    }
    return $command
}

proc finished {name output} {
    if {![regexp -line {^Not a sign-off} $output]} {
        error "signoff sim of $name did not finish:\n$output"
    }
}

proc simulate {mode bench out corners jobs args} {
    catch {exec {*}[sim_command $mode $bench $out $corners $jobs {*}$args] 2>@1} output
    finished $bench $output
}

# figures of the deck and of its post in one run folder
proc run_figures {folder {post 1}} {
    set log [file join $::root $folder run.log]
    if {![file exists $log]} {
        error "$folder has no run.log"
    }
    set figures [log_figures $folder [read_text $log]]
    if {!$post} {
        return $figures
    }
    set post [file join $::root $folder post.log]
    if {![file exists $post]} {
        error "$folder has no post.log"
    }
    return [dict merge $figures [log_figures "the post in $folder" [read_text $post]]]
}

# the figures that every run of a sweep must print
set point_names {pout_dbm drain_eff_pct pae_pct pout_fft_err_db hd3_dbc vpeak_v duty_err_pct pvpa_mw
    pdrive_mw plo_mw pstack_mw pon_mw square_ma2 tran_cpu_s}

# what a deck is made of: the deck itself, or the deck before the stress
# monitor's lines, which follow from it and the cells and name sub-nets that
# differ from one extraction to the next
proc deck_stamp {path} {
    if {[file exists $path.base]} {
        return [list [read_text $path.base] stress]
    }
    return [read_text $path]
}

# the bench tran of each job, a deck over its corners and a grid of one
# parameter in a folder of its own, with options of signoff sim of its own,
# run `parallel` at a time with `cores` runs at once each; returns each
# job's figures by corner and value, in order. With reuse, a job whose
# deck, corners, grid and extra stamp are those of its last run is read
# again rather than run again
proc sweep_batch {mode jobs parallel cores swept} {
    set commands {}
    set reads {}
    foreach job $jobs {
        lassign $job name out deck corners grid extra options
        set stamp [list [deck_stamp [file join $::root $deck]] $corners $grid {*}$extra]
        set stamp_file [file join $::root $out stamp]
        lappend reads [list $name $out $corners $grid $stamp $stamp_file]
        if {$::reuse && [file exists $stamp_file] && [read_text $stamp_file] eq $stamp} {
            continue
        }
        set command [sim_command $mode tran $out [join $corners ,] $cores -D tran_deck=$deck {*}$options --at $swept=[join $grid ,]]
        lappend commands "[join $command] > [file join $::work $name.out] 2>&1"
    }
    if {[llength $commands]} {
        write_text [file join $::work sweeps.sh] [join $commands \n]\n
        catch {exec sh -c "xargs -P $parallel -I @ sh -c @ < [file join $::work sweeps.sh]" 2>@1}
    }
    set all {}
    foreach read $reads {
        lassign $read name out corners grid stamp stamp_file
        set log [file join $::work $name.out]
        if {[file exists $log]} {
            finished $name [read_text $log]
        }
        set results [dict create]
        foreach corner $corners {
            foreach value $grid {
                # signoff names a whole-number value's folder as a float
                set label [expr {[string is integer -strict $value] ? "$value.0" : $value}]
                set figures [run_figures $out/spec/tran/${corner}_${swept}_$label]
                required $figures $::point_names "$name at $corner, $value"
                dict set results $corner $value $figures
            }
        }
        write_text $stamp_file $stamp
        lappend all $results
    }
    return $all
}

# of signed differences, the one farthest from zero; the first on a tie
proc worst_err {values} {
    if {![llength $values]} {
        error "no agreement figures"
    }
    set worst ""
    foreach value $values {
        set number [decimal pout_fft_err_db $value]
        if {$worst eq "" || abs($number) > abs($worst)} {
            set worst $number
        }
    }
    return $worst
}
