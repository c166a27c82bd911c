# usage: tclsh study/bank_pa.tcl [-reuse]
# writes study/bank_pa.txt; builds in build/study/bank_pa and runs signoff in build/signoff/bank_pa and
# build/signoff/bank_pa.NAME.CORNER; with -reuse, a run whose deck, cell file and netlist are unchanged is read, not run again

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set config study/bank_pa.toml
set work [file join $root build study bank_pa]
set corners {tt ss_hot ff_cold}
set parallel 3

# the pick's bound on every dnl step, half of the locked row's 0.5 lsb, so
# that extraction and layout changes after the pick leave room
set dnl_bound 0.25

# the rows that signoff sim judges for the bench
set rows {capbank_dnl capbank_vpeak capbank_q capbank_forward capbank_off_margin}

# figures that the bench prints once
set single {c_min_ff c_max_ff inl_lsb off_ratio q_min vpeak_v forward_mv off_margin_mv vth_v}

# the candidates, in the order of the configuration's [[cell]] entries
proc candidate_names {text} {
    set names {}
    foreach part [lrange [split [string map [list "\[\[" \x01] $text] \x01] 1 end] {
        if {![string match {cell]]*} $part]} {
            continue
        }
        if {![regexp -line {^name\s*=\s*"([a-z0-9_]+)"\s*$} $part -> name]} {
            error "a \[\[cell\]\] entry has no name that is a cell name"
        }
        lappend names $name
    }
    if {![llength $names]} {
        error "the configuration has no \[\[cell\]\] entry"
    }
    return $names
}

# every value printed under each name, in order
proc bench_values {name log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict lappend values $key [decimal "$name: $key" $value]
        }
    }
    return $values
}

# the figures of one run: the 32 codes, the 31 steps and each single figure once
proc bench_figures {name log} {
    set values [bench_values $name $log]
    foreach {key count} {code_c_ff 32 dnl_lsb 31} {
        set found [expr {[dict exists $values $key] ? [llength [dict get $values $key]] : 0}]
        if {$found != $count} {
            error "$name printed $found values of $key, not $count"
        }
    }
    set figures [dict create codes [dict get $values code_c_ff] steps [dict get $values dnl_lsb]]
    foreach key $::single {
        if {![dict exists $values $key]} {
            error "$name printed no $key"
        }
        if {[llength [dict get $values $key]] != 1} {
            error "$name printed $key [llength [dict get $values $key]] times"
        }
        dict set figures $key [dict get $values $key]
    }
    return $figures
}

# least and greatest of a list of numbers
proc extremes {what values} {
    if {![llength $values]} {
        error "no values of $what"
    }
    set least ""
    foreach value $values {
        set number [decimal $what $value]
        if {$least eq ""} {
            set least $number
            set greatest $number
        }
        set least [expr {min($least, $number)}]
        set greatest [expr {max($greatest, $number)}]
    }
    return [list $least $greatest]
}

# the bench's lsb, the span from code 0 to code 31 over 31
proc bank_lsb {codes} {
    if {[llength $codes] != 32} {
        error "[llength $codes] code capacitances, not 32"
    }
    set lsb [expr {([decimal "code 31" [lindex $codes 31]] - [decimal "code 0" [lindex $codes 0]]) / 31.0}]
    if {$lsb <= 0} {
        error "code 31 is not above code 0"
    }
    return $lsb
}

# greatest capacitance less least
proc tuning_range {c_min c_max} {
    set low [decimal c_min_ff $c_min]
    set high [decimal c_max_ff $c_max]
    if {$high < $low} {
        error "c_max_ff $c_max is below c_min_ff $c_min"
    }
    return [expr {$high - $low}]
}

# the row verdicts that signoff sim printed, which must name every row
proc row_verdicts {name output} {
    set verdicts [dict create]
    foreach {line row status} [regexp -all -inline -line {^row (\w+), (\w+): .*$} $output] {
        dict set verdicts $row $status
    }
    foreach row $::rows {
        if {![dict exists $verdicts $row]} {
            error "signoff sim of $name judged no row $row"
        }
    }
    return $verdicts
}

# the rows that a run did not meet
proc missed_rows {verdicts} {
    set missed {}
    dict for {row status} $verdicts {
        if {$status ne "met"} {
            lappend missed $row
        }
    }
    return $missed
}

# user and system seconds from /usr/bin/time, which puts a line about a
# non-zero exit status first
proc cpu_seconds {name text} {
    set last [lindex [split [string trim $text] \n] end]
    if {![regexp {^([^,]+),([^,]+)$} $last -> user system]} {
        error "$name: '$last' is not a user and a system time"
    }
    return [expr {[decimal "$name user time" $user] + [decimal "$name system time" $system]}]
}

# drc, lvs and area of each candidate from the report of signoff run
proc layout_results {text names} {
    package require json
    if {[catch {json::json2dict $text} report] || [catch {dict get $report checks}]} {
        error "the report of signoff run cannot be read"
    }
    set results [dict create]
    foreach name $names {
        foreach check {drc lvs} {
            if {![dict exists $report checks $check items]} {
                error "the report has no $check check"
            }
            set found 0
            foreach item [dict get $report checks $check items] {
                if {[dict get $item name] eq $name} {
                    dict set results $name $check [list [dict get $item status] [dict get $item text]]
                    set found 1
                }
            }
            if {!$found} {
                error "the report's $check check has no item $name"
            }
        }
        if {![dict exists $report figures $name.area_um2]} {
            error "the report gives no area of $name"
        }
        dict set results $name area [decimal "area of $name" [dict get $report figures $name.area_um2]]
    }
    return $results
}

# a candidate whose layout is clean and whose every corner meets every row
# with its dnl steps within the bound
proc eligible {candidate bound} {
    foreach check {drc lvs} {
        if {[lindex [dict get $candidate $check] 0] ne "pass"} {
            return 0
        }
    }
    foreach corner $::corners {
        if {![dict exists $candidate corners $corner]} {
            error "no run at $corner"
        }
        set run [dict get $candidate corners $corner]
        if {[llength [dict get $run missed]]} {
            return 0
        }
        lassign [dict get $run dnl] least greatest
        if {$least < -$bound || $greatest > $bound} {
            return 0
        }
    }
    return 1
}

# the eligible candidate of least c_min_ff at tt; the first on a tie
proc pick {candidates bound} {
    set chosen ""
    dict for {name candidate} $candidates {
        if {![eligible $candidate $bound]} {
            continue
        }
        set c0 [decimal "c_min_ff of $name" [dict get $candidate corners tt c_min_ff]]
        if {$chosen eq "" || $c0 < $least} {
            set chosen $name
            set least $c0
        }
    }
    return $chosen
}

proc build_candidate {name} {
    if {[catch {exec tclsh [file join $::root lib build.tcl] [file join $::root study bank_pa $name.tcl] $::work 2>@1} output]} {
        error "$name did not build:\n$output"
    }
}

proc deck_path {name} {
    return [file join build study bank_pa capbank_$name.sp]
}

# a timed signoff sim for each candidate and corner, each on one core
proc simulate {names reuse} {
    set commands {}
    foreach name $names {
        set stamp [list [read_text [file join $::root [deck_path $name]]] \
            [read_text [file join $::root study bank_pa $name.tcl]] [read_text [file join $::root study bank_pa $name.spice]]]
        foreach corner $::corners {
            set base [file join $::work $name.$corner]
            if {$reuse && [file exists $base.stamp] && [read_text $base.stamp] eq $stamp && [file exists $base.out]
                    && [regexp -line {^Not a sign-off} [read_text $base.out]]} {
                continue
            }
            file delete $base.stamp $base.out $base.cpu
            write_text $base.stamp $stamp
            lappend commands "cd $::root && /usr/bin/time -f %U,%S -o $base.cpu signoff sim $::config capbank --corner $corner\
                --out build/signoff/bank_pa.$name.$corner -j 1 -D capbank_deck=[deck_path $name] > $base.out 2>&1"
        }
    }
    if {[llength $commands]} {
        write_text [file join $::work sims.sh] [join $commands \n]\n
        catch {exec sh -c "xargs -P $::parallel -I @ sh -c @ < [file join $::work sims.sh]" 2>@1}
    }
}

# figures of one candidate at one corner
proc corner_result {name corner} {
    set base [file join $::work $name.$corner]
    if {![file exists $base.out]} {
        error "signoff sim of $name at $corner left no output"
    }
    set output [read_text $base.out]
    if {![regexp -line {^Not a sign-off} $output]} {
        error "signoff sim of $name at $corner did not finish:\n$output"
    }
    set log [file join $::root build signoff bank_pa.$name.$corner spec capbank $corner run.log]
    if {![file exists $log]} {
        error "signoff sim of $name at $corner left no run.log"
    }
    set figures [bench_figures "$name at $corner" [read_text $log]]
    dict set figures lsb [bank_lsb [dict get $figures codes]]
    dict set figures range [tuning_range [dict get $figures c_min_ff] [dict get $figures c_max_ff]]
    dict set figures dnl [extremes "dnl_lsb of $name at $corner" [dict get $figures steps]]
    dict set figures missed [missed_rows [row_verdicts "$name at $corner" $output]]
    dict set figures cpu [cpu_seconds "$name at $corner" [read_text $base.cpu]]
    return $figures
}

proc main {reuse} {
    file mkdir $::work
    set names [candidate_names [read_text [file join $::root $::config]]]
    foreach name $names {
        build_candidate $name
    }

    # drc, lvs and extraction of all candidates; a failure is read from the report
    catch {exec signoff run $::config --only drc,lvs,pex -j $::parallel 2>@1} output
    set report [file join $::root build signoff bank_pa report.json]
    if {![file exists $report]} {
        error "signoff run wrote no report:\n$output"
    }
    set layouts [layout_results [read_text $report] $names]

    foreach name $names {
        if {[catch {exec tclsh [file join $::root bench capbank_deck.tcl] study/bank_pa/$name.tcl [deck_path $name] 2>@1} message]} {
            error "no deck for $name:\n$message"
        }
    }
    simulate $names $reuse

    set candidates [dict create]
    foreach name $names {
        set cell [read_cell [file join $::root study bank_pa $name.tcl]]
        set candidate [dict merge [dict get $layouts $name] [dict create cell $cell]]
        foreach corner $::corners {
            dict set candidate corners $corner [corner_result $name $corner]
        }
        dict set candidates $name $candidate
    }
    set chosen [pick $candidates $::dnl_bound]

    set lines [list "generated by study/bank_pa.tcl: candidates for the amplifier's bank bank_pa, rc-extracted, on bench/capbank.sp" \
        "" "each candidate: 5-bit shunt cap_bank with bank_ref's grid, spare unit and ring of 36 dummies; cap: capacitor side, um;" \
        "switch: fingers x w of the unit switch, um; deck from bench/capbank_deck.tcl; drc, lvs and area from" \
        "signoff run $::config --only drc,lvs,pex" \
        "c_min, c_max: least and greatest capacitance from outp over the 32 codes, outn at ac ground, fF; lsb: code 31 less" \
        "code 0, over 31, fF; range: c_max less c_min, fF; off: off_ratio; dnl: least and greatest of the 31 steps, lsb" \
        "vpeak in V, fwd: forward_mv, margin: off_margin_mv; cpu: user and system seconds of signoff sim at that corner," \
        "extraction included, $::parallel runs at once; rows: the rows of $::config that the run missed" \
        "pick (*): the least c_min at tt among candidates clean in drc and lvs that meet every row at every corner with" \
        "every dnl step within $::dnl_bound lsb" ""]
    set form "%1s %-16s %4s %-9s %4s %4s %6s %-7s %7s %7s %6s %6s %5s %5s %6s %6s %5s %6s %5s %6s %5s %s"
    lappend lines [format $form "" candidate cap switch drc lvs area corner c_min c_max lsb range off q_min dnl dnl inl vpeak fwd margin cpu rows] \
        [string trimright [format $form "" "" um um "" "" um2 "" fF fF fF fF "" "" least most lsb V mV mV s ""]]
    set total 0.0
    set failures {}
    dict for {name candidate} $candidates {
        set cell [dict get $candidate cell]
        set switch "[dict get $cell fingers]x[dict get $cell w]"
        foreach check {drc lvs} {
            lassign [dict get $candidate $check] status text
            if {$status ne "pass"} {
                lappend failures "$name $check: $text"
            }
        }
        foreach corner $::corners {
            set run [dict get $candidate corners $corner]
            set total [expr {$total + [dict get $run cpu]}]
            lappend lines [format $form [expr {$name eq $chosen ? "*" : ""}] $name [dict get $cell cap] $switch \
                [lindex [dict get $candidate drc] 0] [lindex [dict get $candidate lvs] 0] [format %.0f [dict get $candidate area]] $corner \
                [format %.1f [dict get $run c_min_ff]] [format %.1f [dict get $run c_max_ff]] [format %.3f [dict get $run lsb]] \
                [format %.1f [dict get $run range]] [format %.3f [dict get $run off_ratio]] [format %.1f [dict get $run q_min]] \
                [format %+.3f [lindex [dict get $run dnl] 0]] [format %+.3f [lindex [dict get $run dnl] 1]] \
                [format %+.2f [dict get $run inl_lsb]] [format %.4f [dict get $run vpeak_v]] [format %.1f [dict get $run forward_mv]] \
                [format %.1f [dict get $run off_margin_mv]] [format %.0f [dict get $run cpu]] \
                [expr {[llength [dict get $run missed]] ? [join [dict get $run missed] ,] : "met"}]]
        }
    }
    if {[llength $failures]} {
        lappend lines "" {*}$failures
    }
    lappend lines "" [expr {$chosen eq "" ? "no candidate is eligible" : "chosen: $chosen"}] \
        [format "cpu: %.1f minutes of signoff sim in %d runs" [expr {$total / 60.0}] [expr {[dict size $candidates] * [llength $::corners]}]]
    write_text [file join $::root study bank_pa.txt] [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set reuse 0
    if {[lindex $argv 0] eq "-reuse"} {
        set reuse 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv]} {
        puts stderr "usage: tclsh study/bank_pa.tcl \[-reuse\]"
        exit 2
    }
    if {[catch {
        source [file join $root lib build.tcl]
        main $reuse
    } message]} {
        puts stderr "bank_pa: $message"
        exit 1
    }
}
