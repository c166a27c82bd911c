# usage: tclsh study/gate_poly.tcl, and as the post of the bench tran: tclsh study/gate_poly.tcl post
# writes study/gate_poly.txt; runs signoff in build/signoff/gate_poly.* and its own decks in build/study/gate_poly

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set config study/gate_poly.toml
set work [file join $root build study gate_poly]
set corners {tt ss_hot ff_cold}

# silicided gate poly has the kit's rsil sheet (rsh_rsil of the corner's
# cornerRES.lib section) and rsil's temperature terms (resistors_mod.lib)
set sheet_tt 7.0
set temperature_terms {tc1=3.1e-3 tc2=0.3e-6}

# moves of the chosen point past which the poly must be carried
set bounds {drain_eff_pct 1.0 pout_dbm 0.1}

proc size {line key} {
    if {![regexp "\\m$key=(\[0-9.eE+-\]+)u?(\\s|\$)" $line -> value] || ![string is double -strict $value]} {
        return ""
    }
    return $value
}

# the extracted stack with each gate finger behind its own poly resistance,
# rsh_rsil W / (3 L) for a finger contacted at one end, renamed stack_poly;
# returns the netlist and the fingers given poly on g and on gc
proc poly_netlist {text} {
    set lines {}
    set headers 0
    set fingers {g 0 gc 0}
    set resistors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name ports]} {
            if {$name ne "stack_ref"} {
                error "the netlist holds the subcircuit $name, not stack_ref"
            }
            incr headers
            lappend lines ".subckt stack_poly$ports"
            continue
        }
        if {![regexp -nocase {^X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_nmos(\s|$)} $line -> gate]} {
            lappend lines $line
            continue
        }
        if {![regexp {^(g|gc)(__\S*)?$} $gate -> port]} {
            lappend lines $line
            continue
        }
        set w [size $line w]
        set l [size $line l]
        set ng [size $line ng]
        if {$ng eq ""} {
            set ng 1
        }
        if {$w eq "" || $l eq "" || $w <= 0 || $l <= 0 || $ng < 1 || $ng != int($ng)} {
            error "a gate finger without a usable w, l or ng: $line"
        }
        set name [lindex $line 0]
        set node ${name}_poly
        set fields [lreplace $line 2 2 $node]
        lappend lines [join $fields " "]
        set ohms [expr {$w / $ng / (3.0 * $l) / $ng}]
        lappend resistors "R${name}_poly $gate $node {rsh_rsil * $ohms} $::temperature_terms"
        dict incr fingers $port [expr {int($ng)}]
    }
    if {$headers != 1} {
        error "the netlist holds $headers subcircuits named stack_ref, not one"
    }
    foreach port {g gc} {
        if {[dict get $fingers $port] == 0} {
            error "no gate finger on $port"
        }
    }
    set end [lsearch -regexp -nocase $lines {^\.ends}]
    if {$end < 0} {
        error "the netlist's subcircuit has no .ends"
    }
    set lines [linsert $lines $end {*}$resistors]
    return [list [join $lines \n] $fingers]
}

# resistance of every poly resistor on one gate in parallel, at a sheet
proc poly_parallel {netlist gate sheet} {
    set conductance 0.0
    set pattern "^R\\S+_poly (${gate}(?:__\\S*)?) \\S+ \\{rsh_rsil \\* (\\S+)\\}"
    foreach {-> node squares} [regexp -all -inline -line $pattern $netlist] {
        set conductance [expr {$conductance + 1.0 / ($sheet * $squares)}]
    }
    if {$conductance == 0} {
        error "no poly resistor on $gate"
    }
    return [expr {1.0 / $conductance}]
}

# the largest move of each figure over the corners, with poly less without,
# and whether any passes its bound
proc poly_moves {plain poly} {
    set moves [dict create]
    foreach {name bound} $::bounds {
        set worst ""
        foreach corner $::corners {
            foreach figures [list $plain $poly] {
                if {![dict exists $figures $corner $name]} {
                    error "no $name at $corner"
                }
            }
            set move [expr {[dict get $poly $corner $name] - [dict get $plain $corner $name]}]
            if {$worst eq "" || abs($move) > abs([lindex $worst 0])} {
                set worst [list $move $corner]
            }
        }
        dict set moves $name [list {*}$worst [expr {abs([lindex $worst 0]) > $bound}]]
    }
    return $moves
}

# what ngspice's rusage prints, and the figure made of it
set usage {"Transient analysis time" tran_cpu_s}

# the bench tran's post: the load voltage's spectrum, drain efficiency and PAE
proc post {} {
    set folder $::env(SIGNOFF_DIR)
    set log [read_text [file join $folder run.log]]
    set figures [log_figures run.log $log]
    required $figures {pvpa_mw pdrive_mw plo_mw} run.log
    foreach name {pvpa_mw pdrive_mw} {
        if {[dict get $figures $name] <= 0} {
            error "$name is [dict get $figures $name], not a power drawn"
        }
    }
    set pout_mw [post_spectrum $folder $figures]
    puts [format "pae_pct = %.4f" [expr {100.0 * ($pout_mw - [dict get $figures plo_mw]) /
        ([dict get $figures pvpa_mw] + [dict get $figures pdrive_mw])}]]
    foreach {label name} $::usage {
        if {![regexp -line "^$label = (\\S+)\$" $log -> value]} {
            error "run.log has no '$label'"
        }
        puts "$name = $value"
    }
}

# the transient for one variant; the inductors and the poly netlist are
# included by their whole paths, since the deck is read from the build folder
proc tran_deck {variant} {
    set text [read_text [file join $::root study gate_poly_tran.sp]]
    set library [file join $::root bench inductors.lib]
    if {![regsub -line {^\.include \.\./bench/inductors\.lib$} $text ".include $library" text]} {
        error "gate_poly_tran.sp has no include of the inductor models"
    }
    if {$variant eq "poly"} {
        if {[regsub -all -line {^(X[pn][1-7] .*) stack_ref$} $text "\\1 stack_poly" text] != 14} {
            error "gate_poly_tran.sp does not have seven stacks a branch"
        }
        set text [string map [list "\n.control\n" "\n.include [file join $::work stack_poly.spice]\n\n.control\n"] $text]
    }
    write_text [file join $::work tran_$variant.sp] $text
    return [file join build study gate_poly tran_$variant.sp]
}

# real part of the switch gate's impedance at 2.45 GHz, both gates on and
# d and s at 0, on the extracted stack with and without the poly
proc gate_check {plain poly} {
    set lines [list "* switch gate of the extracted stack with and without its poly" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".temp 27" \
        $plain $poly \
        "Vplain gplain 0 dc 1.2 ac 1" "Vpoly gpoly 0 dc 1.2 ac 1" "Vcascode cascode 0 1.0" \
        "Xplain 0 gplain cascode mplain 0 0 stack_ref" "Xpoly 0 gpoly cascode mpoly 0 0 stack_poly" \
        ".control" "set num_threads=1" "ac lin 1 2.45g 2.45g" \
        "let r_plain_ohm = real(1 / -i(vplain))" "let r_poly_ohm = real(1 / -i(vpoly))" \
        "let c_plain_ff = 1e15 * imag(-i(vplain)) / (2 * pi * 2.45e9)" \
        "echo \"r_plain_ohm = \$&r_plain_ohm\"" "echo \"r_poly_ohm = \$&r_poly_ohm\"" \
        "echo \"c_plain_ff = \$&c_plain_ff\"" ".endc" ".end"]
    set log [run_deck [file join $::work gate] [join $lines \n]]
    set figures [log_figures "the gate check" $log]
    required $figures {r_plain_ohm r_poly_ohm c_plain_ff} "the gate check"
    return $figures
}

# capacitance in fF of the wiring on a gate net of the extracted netlist
proc wiring_ff {netlist gate} {
    set total 0.0
    foreach line [split $netlist \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            continue
        }
        if {![regexp "^${gate}(__\\S*)?\$" $first] && ![regexp "^${gate}(__\\S*)?\$" $second]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "a wiring capacitor without a plain value: $line"
        }
        set total [expr {$total + $value * 1e15}]
    }
    return $total
}

# one signoff sim of every corner in a folder of its own
proc simulate {variant} {
    set out build/signoff/gate_poly.$variant
    set command [list signoff sim $::config tran --corner [join $::corners ,] --out $out \
        -j [llength $::corners] -D tran_deck=[tran_deck $variant]]
    # signoff sim exits non-zero when a row of the limits is missed, which
    # the point may do; a run that did not finish prints no closing line
    catch {exec {*}$command 2>@1} output
    if {![regexp -line {^Not a sign-off} $output]} {
        error "signoff sim of the $variant variant did not finish:\n$output"
    }
    set results [dict create]
    foreach corner $::corners {
        set folder [file join $::root $out spec tran $corner]
        set figures [log_figures "tran at $corner" [read_text [file join $folder run.log]]]
        if {![file exists [file join $folder post.log]]} {
            error "$folder has no post.log"
        }
        set figures [dict merge $figures [log_figures "the post at $corner" [read_text [file join $folder post.log]]]]
        required $figures {pout_dbm drain_eff_pct pae_pct pdrive_mw pout_fft_err_db hd3_dbc vpeak_v gate_peak_v tran_cpu_s} \
            "the $variant run at $corner"
        dict set results $corner $figures
    }
    return $results
}

proc main {} {
    file mkdir $::work
    if {[catch {exec signoff extract $::config stack_ref 2>@1} output]} {
        error "signoff extract of stack_ref failed:\n$output"
    }
    set extracted [read_text [file join $::root build extracted stack_ref.spice]]
    lassign [poly_netlist $extracted] netlist poly_fingers
    write_text [file join $::work stack_poly.spice] $netlist\n

    # the poly of one slice against the parameters of stack_ref
    set parameters [dict create]
    foreach line [split [read_text [file join $::root cells stack_ref.tcl]] \n] {
        if {[llength $line] == 2} {
            dict set parameters {*}$line
        }
    }
    dict with parameters {}
    set hand [expr {$::sheet_tt * $w / (3.0 * $l) / $fingers}]
    set inserted [poly_parallel $netlist g $::sheet_tt]
    if {abs($inserted / $hand - 1) > 1e-6} {
        error "the switch gate's poly is [format %.3f $inserted] ohm in the netlist, [format %.3f $hand] ohm by hand"
    }
    set gate [gate_check $extracted $netlist]
    # the gate's wiring capacitance is not behind the poly and shunts part
    # of it, so the real part grows by the poly times the fingers' share of
    # the gate capacitance, squared
    set added [expr {[dict get $gate r_poly_ohm] - [dict get $gate r_plain_ohm]}]
    set wiring [wiring_ff $extracted g]
    set share [expr {1.0 - $wiring / [dict get $gate c_plain_ff]}]
    set expected [expr {$hand * $share * $share}]
    if {abs($added / $expected - 1) > 0.03} {
        error "the poly adds [format %.3f $added] ohm to the switch gate's real part, against [format %.3f $expected] ohm by hand"
    }

    set results [dict create]
    foreach variant {plain poly} {
        dict set results $variant [simulate $variant]
    }
    set moves [poly_moves [dict get $results plain] [dict get $results poly]]

    set lines [list "generated by study/gate_poly.tcl: the amplifier at 700 um with drv_ref, with and without the switch and cascode gate poly" ""]
    lappend lines "seven extracted stack_ref a branch (700 um a device), one extracted drv_ref a branch from ideal 40 ps lo phases," \
        "cascode gates at 1.0 V, 8 nH chokes, 14 nH tank, 0.065 pF added, 100 ohm load, vpa of the corner;" \
        "measured over periods 12 to 20 of a transient from a dc start" \
        "poly: each of the [dict get $poly_fingers g] switch and [dict get $poly_fingers gc] cascode fingers of a slice behind rsh_rsil w / (3 l)," \
        "with rsil's temperature terms ($::temperature_terms)" \
        "" \
        [format "switch gate poly of one slice at tt: %.3f ohm in the netlist, %.3f ohm by hand (%.1f ohm w / (3 l) over %d fingers)" \
            $inserted $hand $::sheet_tt [expr {int($fingers)}]] \
        [format "real part of one slice's switch gate at 2.45 GHz, tt: %.3f ohm without, %.3f ohm with, %.3f ohm added" \
            [dict get $gate r_plain_ohm] [dict get $gate r_poly_ohm] $added] \
        [format "by hand %.3f ohm: the poly times (1 - %.2f fF of gate wiring / %.1f fF of gate)^2" \
            $expected $wiring [dict get $gate c_plain_ff]] \
        "" \
        "pout in dBm by fft, eff from vpa, pdrive from the drivers' supply, pae with the lo power subtracted and both supplies," \
        "err (fft less mean load power) in dB, drain and switch gate peaks in V, cpu s of the transient"
    set form "%-8s %-5s %8s %7s %9s %7s %7s %8s %7s %7s %7s"
    lappend lines [format $form corner poly pout "eff %" "pdrive mW" "pae %" err "hd3 dBc" vpeak gate "cpu s"]
    foreach corner $::corners {
        foreach variant {plain poly} {
            set figures [dict get $results $variant $corner]
            dict with figures {}
            lappend lines [format $form $corner [expr {$variant eq "poly" ? "yes" : "no"}] \
                [format %.3f $pout_dbm] [format %.2f $drain_eff_pct] [format %.2f $pdrive_mw] \
                [format %.2f $pae_pct] [format %+.3f $pout_fft_err_db] [format %.1f $hd3_dbc] \
                [format %.3f $vpeak_v] [format %.3f $gate_peak_v] [format %.1f $tran_cpu_s]]
        }
    }
    lappend lines ""
    foreach {name bound} $::bounds {
        lassign [dict get $moves $name] move corner past
        lappend lines [format "largest move of %s with the poly: %+.3f at %s, bound %s, %s" $name $move $corner $bound \
            [expr {$past ? "past" : "within"}]]
    }

    write_text [file join $::root study gate_poly.txt] [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set mode [lindex $argv 0]
    if {[llength $argv] > 1 || $mode ni {"" post}} {
        puts stderr "usage: tclsh study/gate_poly.tcl \[post\]"
        exit 2
    }
    if {[catch {if {$mode eq "post"} {post} else {main}} message]} {
        puts stderr "gate_poly: $message"
        exit 1
    }
}
