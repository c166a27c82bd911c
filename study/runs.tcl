set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK) ihp-sg13g2
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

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
