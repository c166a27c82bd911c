# usage: tclsh study/operating_point.tcl [-reuse] [recheck | budget | widths], and as the post of the bench tran: tclsh study/operating_point.tcl post
# writes study/operating_point.txt and study/operating_point_codes.rst; with -reuse, a sweep whose deck, corners, grid,
# cells and configuration are unchanged is read, not run again

source [file join [file dirname [file normalize [info script]]] runs.tcl]
source [file join $root bench stress.tcl]

set config study/operating_point.toml
set template [file join $root study operating_point_tran.sp]
set work [file join $root build study operating_point]
set f0 2.45e9
set rl 100.0

# tank inductor and chokes with the ideal tank capacitor over a grid around
# the point where the drain peak at ff_cold reaches its bound, and the
# cascode bias at the chosen pair
set tanks {
    l10c8       {ltank 10n lchoke 8n}       {0.10p 0.15p 0.20p 0.25p 0.30p}
    l12c8       {ltank 12n lchoke 8n}       {0.02p 0.06p 0.10p 0.14p 0.18p}
    l10c7       {ltank 10n lchoke 7n}       {0.25p 0.30p 0.35p 0.40p 0.45p}
    l12c7       {ltank 12n lchoke 7n}       {0.20p 0.25p 0.30p 0.35p 0.40p}
    l10c6.5     {ltank 10n lchoke 6.5n}     {0.35p 0.40p 0.45p 0.50p 0.55p}
    l10.5c6.5   {ltank 10.5n lchoke 6.5n}   {0.30p 0.35p 0.40p 0.45p 0.50p}
    l12c6.5     {ltank 12n lchoke 6.5n}     {0.25p 0.30p 0.35p 0.40p 0.45p}
    l10c6       {ltank 10n lchoke 6n}       {0.50p 0.55p 0.60p 0.65p 0.70p}
    l12c6       {ltank 12n lchoke 6n}       {0.40p 0.45p 0.50p 0.55p 0.60p}
    casc0.75    {ltank 10.5n lchoke 6.5n casc_ratio 0.75}   {0.30p 0.35p 0.40p 0.45p 0.50p}
    casc0.92    {ltank 10.5n lchoke 6.5n casc_ratio 0.9167} {0.30p 0.35p 0.40p 0.45p 0.50p}
}

# the chosen point: the bank in place of the ideal capacitor and the drain
# wiring estimated below; the retune rule picks its nominal code
set chosen {ltank 10.5n lchoke 6.5n casc_ratio 0.8333}
set wiring {length 141 width 6 area_af 3.233 perimeter_af 31.175}
set limits {pout_min 8.0 vpeak_max 1.3 err_max 0.2}
set floors {tt 8.0 ss_hot 6.0 ff_cold 6.0}
set corner_vpa {tt 0.6 ss_hot 0.57 ff_cold 0.63}

# codes the nominal code must keep from either end: the wiring estimate
# half wrong either way moves the pick by about 12 fF, under four codes
set end_margin 4

# codes either side of the nominal one that the recheck runs
set recheck_reach 3

# the on-chip feed weighed at the nominal code: an rppd of this width and
# 0.5 um length in series with each choke
set feed_width 60

# the tank capacitor as the amplifier's bank, its code a parameter that the
# committed nominal code sets unless --at code= changes it
set nominal_file [file join $root bench nominal_code.spice]
set bank_lines {
Xbank outp outn b0 b1 b2 b3 b4 0 bank_pa
Vb0 b0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb4 b4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}}

# chokes that lose their dc resistance and keep their loss at the carrier
# within 1 %: an inductor of the choke's own value carries the dc current
# past the series resistor, 10 times its reactance at f0, and takes over the
# dc current in l / r, 0.65 ns, so the run settles
set nodc_model {
.subckt ind_nodc a b l=1n q=10 f0=2.45g
L1 a mid {l}
R1 mid b {6.283185307179586 * f0 * l / q}
Lbypass mid b {l}
.ends}

# the deck with some of its parameters changed; the keys bank, nodc and feed
# put the bank in place of the ideal tank capacitor, give the chokes no dc
# resistance, and feed each choke through an rppd of the given width and
# 0.5 um length in place of rfeed; driver names the branch drivers' cell,
# width puts the stacks of another width in, and plan puts in a driver
# drawn as the generator's plan from its parameters
proc op_deck {name changes} {
    set bank [expr {[dict exists $changes bank] && [dict get $changes bank]}]
    set nodc [expr {[dict exists $changes nodc] && [dict get $changes nodc]}]
    set feed [expr {[dict exists $changes feed] ? [dict get $changes feed] : ""}]
    set driver [expr {[dict exists $changes driver] ? [dict get $changes driver] : ""}]
    set width [expr {[dict exists $changes width] ? [dict get $changes width] : 560}]
    set plan [expr {[dict exists $changes plan] ? [dict get $changes plan] : ""}]
    set changes [dict remove $changes bank nodc feed driver width plan]
    if {$plan ne ""} {
        if {$driver ne ""} {
            error "a deck takes a driver cell or a plan, not both"
        }
        set driver drv_plan
    }
    set text [read_text $::template]
    set library [file join $::root bench inductors.lib]
    if {![regsub -line {^\.include \.\./bench/inductors\.lib$} $text ".include $library" text]} {
        error "operating_point_tran.sp has no include of the inductor models"
    }
    dict for {key value} $changes {
        set count [regsub -all -line "^(\\.param .*\\m$key=)\\S+" $text "\\1$value" text]
        if {$count != 1} {
            error "operating_point_tran.sp has $count lines that set $key, not one"
        }
    }
    set bank_text ".param code=[nominal_code $::nominal_file]\n[string trim $::bank_lines]"
    if {$bank && [regsub -line {^Ctank outp outn \{ctank\}$} $text $bank_text text] != 1} {
        error "operating_point_tran.sp has no tank capacitor to replace"
    }
    if {$nodc} {
        if {[regsub -all -line {^(Xchoke[pn] \S+ \S+) ind_lumped } $text {\1 ind_nodc } text] != 2} {
            error "operating_point_tran.sp does not have two chokes"
        }
        set text [string map [list "\n.control\n" "\n[string trim $::nodc_model]\n\n.control\n"] $text]
    }
    if {$feed ne ""} {
        if {[regsub -all -line {^Rfeed([pn]) vpa f([pn]) .*$} $text "Xfeed\\1 vpa f\\2 0 rppd w=${feed}u l=0.5u" text] != 2} {
            error "operating_point_tran.sp does not have two feed resistors"
        }
    }
    if {$driver ne "" && [regsub -all -line {^(Xdrv[pn] .*) drv_pa$} $text "\\1 $driver" text] != 2} {
        error "operating_point_tran.sp does not have a driver a branch"
    }
    if {$plan ne ""} {
        set text [string map [list "\n.control\n" "\n[driver_netlist drv_plan $plan]\n\n.control\n"] $text]
    }
    if {$width != 560 && [regsub -all -line {^(X[pn][1-7] .*) stack_560$} $text "\\1 stack_$width" text] != 14} {
        error "operating_point_tran.sp does not have seven stacks a branch"
    }
    file mkdir $::work
    write_text [file join $::work tran_$name.sp] $text
    set relative [string range [file join $::work tran_$name.sp] [string length $::root/] end]
    if {[file join $::root $relative] ne [file join $::work tran_$name.sp]} {
        error "the work folder $::work is not under $::root"
    }
    return $relative
}

# what the runs' cells and configuration are made from, so that -reuse runs
# a sweep again once any of it changes
proc sources {{paths {study/operating_point.toml bench/inductors.lib study/switch_sizing/stack_560.tcl
        study/switch_sizing/stack_560.spice cells/drv_pa.tcl spice/drv_pa.spice cells/bank_pa.tcl spice/bank_pa.spice}}} {
    foreach path [lsort [glob -directory [file join $::root lib] *.tcl]] {
        lappend paths [string range $path [string length $::root/] end]
    }
    return [lmap path $paths {list $path [read_text [file join $::root $path]]}]
}

# several sweeps over ctank or the bank's code, each one signoff sim,
# `parallel` at a time
proc op_sweeps {list parallel jobs {swept ctank}} {
    set batch {}
    foreach item $list {
        lassign $item name changes corners grid
        lappend batch [list $name build/signoff/operating_point.$name [op_deck $name $changes] $corners $grid \
            [list [sources]]]
    }
    set all [dict create]
    foreach item $list results [sweep_batch rc $batch $parallel $jobs $swept] {
        dict set all [lindex $item 0] $results
    }
    return $all
}

# least and greatest output over the codes at one corner, each with its
# code (the lower code on a tie), and the span between them
proc code_span {results corner} {
    if {![dict exists $results $corner] || [dict size [dict get $results $corner]] == 0} {
        error "no codes run at $corner"
    }
    set least ""
    set greatest ""
    dict for {code figures} [dict get $results $corner] {
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 31} {
            error "'$code' is not a code of the bank"
        }
        set code [scan $code %d]
        required $figures pout_dbm "code $code at $corner"
        set pout [decimal pout_dbm [dict get $figures pout_dbm]]
        if {$least eq "" || $pout < [lindex $least 1] || ($pout == [lindex $least 1] && $code < [lindex $least 0])} {
            set least [list $code $pout]
        }
        if {$greatest eq "" || $pout > [lindex $greatest 1] || ($pout == [lindex $greatest 1] && $code < [lindex $greatest 0])} {
            set greatest [list $code $pout]
        }
    }
    return [dict create least $least greatest $greatest span [expr {[lindex $greatest 1] - [lindex $least 1]}]]
}

# the picker's points over the codes: efficiency and output at tt, peak at
# ff_cold, and the agreement farthest from zero over the corners run
proc code_points {results} {
    foreach corner {tt ff_cold} {
        if {![dict exists $results $corner]} {
            error "no codes run at $corner"
        }
    }
    set codes [lsort -integer [dict keys [dict get $results tt]]]
    dict for {corner runs} $results {
        foreach code [dict keys $runs] {
            if {$code ni $codes} {
                error "code $code was run at $corner and not at tt"
            }
        }
    }
    set points {}
    foreach code $codes {
        set errors {}
        dict for {corner codes} $results {
            if {![dict exists $codes $code]} {
                error "code $code was not run at $corner"
            }
            required [dict get $codes $code] pout_fft_err_db "code $code at $corner"
            lappend errors [dict get $codes $code pout_fft_err_db]
        }
        set tt [dict get $results tt $code]
        set ff [dict get $results ff_cold $code]
        required $tt {drain_eff_pct pout_dbm} "code $code at tt"
        required $ff vpeak_v "code $code at ff_cold"
        lappend points [dict create name $code eff [dict get $tt drain_eff_pct] pout [dict get $tt pout_dbm] \
            vpeak [dict get $ff vpeak_v] err [worst_err $errors]]
    }
    return $points
}

# where the drain peak at ff_cold falls to the bound as the added
# capacitance grows, by straight lines between the grid's points, with the
# output and efficiency at tt there; a grid whose peaks are all on one side
# of the bound gives none with the side
proc crossing {points bound} {
    set bound [decimal bound $bound]
    set rows {}
    foreach point $points {
        foreach key {c vpeak pout eff} {
            if {![dict exists $point $key]} {
                error "a point has no $key"
            }
        }
        lappend rows [list [decimal c [dict get $point c]] [decimal vpeak [dict get $point vpeak]] \
            [decimal pout [dict get $point pout]] [decimal eff [dict get $point eff]]]
    }
    if {[llength $rows] < 2} {
        error "a crossing needs two points, not [llength $rows]"
    }
    set rows [lsort -real -index 0 $rows]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 0] == [lindex $rows $index-1 0]} {
            error "two points at [lindex $rows $index 0]"
        }
    }
    if {[lindex $rows 0 1] <= $bound} {
        return [dict create side below]
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low c0 v0 p0 e0
        lassign $high c1 v1 p1 e1
        if {$v1 <= $bound} {
            set share [expr {($v0 - $bound) / ($v0 - $v1)}]
            return [dict create side inside c [expr {$c0 + $share * ($c1 - $c0)}] \
                pout [expr {$p0 + $share * ($p1 - $p0)}] eff [expr {$e0 + $share * ($e1 - $e0)}]]
        }
    }
    return [dict create side above]
}

# the nominal code of the committed parameter file
proc nominal_code {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set found [regexp -all -inline -line {^\.param code=(\S*)$} [read_text $path]]
    if {[llength $found] != 2} {
        error "$path sets the code [expr {[llength $found] / 2}] times, not once"
    }
    set code [lindex $found 1]
    if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 31} {
        error "$path: '$code' is not a code of the bank"
    }
    return [scan $code %d]
}

proc write_nominal {path code} {
    write_text $path "* generated by study/operating_point.tcl: the bank's nominal code by the retune rule\n.param code=$code\n"
}

# the bench tran's post, and the worst pair of every device of the deck
# when the deck carries the stress monitor's lines
proc op_post {} {
    post
    set folder $::env(SIGNOFF_DIR)
    if {![regexp -line {^stress window } [read_text [file join $folder run.log]]]} {
        return
    }
    foreach line [pair_figures [stress::folder $folder]] {
        puts $line
    }
}

# the worst pair of the deck, of the drivers, and of the stacks off the
# switch gate, which the driver sets and the tank does not; peaks come
# greatest first, and a pair counts for every device across it
proc pair_figures {peaks} {
    if {![llength $peaks]} {
        error "no device pair was watched"
    }
    set lines [list [format "vpair_v = %.4f" [dict get [lindex $peaks 0] peak]]]
    foreach {name test} {
        vpair_driver_v {[string match xdrv* $device]}
        vpair_drain_v {[regexp {^x[pn][1-7]\.} $device] && [off_gate $nets]}
    } {
        foreach peak $peaks {
            set nets [lmap vector [dict get $peak nets] {stress::net $vector}]
            set found 0
            foreach entry [dict get $peak names] {
                set device [lindex $entry 0]
                if $test {
                    set found 1
                    break
                }
            }
            if {$found} {
                lappend lines [format "%s = %.4f" $name [dict get $peak peak]]
                break
            }
        }
    }
    set rank 0
    foreach peak [stress::worst $peaks 10] {
        incr rank
        lappend lines [format "worst %d %.4f V at %s" $rank [dict get $peak peak] [stress::describe $peak]]
    }
    return $lines
}

# nets of which none is the switch gate, inside a stack or at its port
proc off_gate {nets} {
    foreach net $nets {
        if {$net in {g gp gn}} {
            return 0
        }
    }
    return 1
}

# the ten worst pairs that a post printed, as lines
proc worst_lines {folder} {
    set path [file join $::root $folder post.log]
    if {![file exists $path]} {
        error "$folder has no post.log"
    }
    set lines [regexp -all -inline -line {^worst \d+ .*$} [read_text $path]]
    if {![llength $lines]} {
        error "$folder/post.log lists no worst pair"
    }
    return $lines
}

# the extracted netlists that the sign-off simulates, for the stress
# monitor's lines in a deck
proc extracted_cells {config cells args} {
    if {[catch {exec signoff extract $config {*}$cells {*}$args 2>@1} output]} {
        error "signoff extract failed:\n$output"
    }
    set text ""
    foreach cell $cells {
        append text [read_text [file join $::root build extracted $cell.spice]] \n
    }
    return $text
}

# the deck of op_deck with the stress monitor's lines on every device of
# the stacks, the drivers and the bank, and the options of signoff sim that
# make it simulate the netlists that the lines were written from; magic
# numbers the bank's sub-nets differently from one extraction to the next.
# A driver drawn from its plan is not watched, because signoff does not hand
# it over
proc stress_deck {name changes args} {
    set relative [op_deck $name $changes]
    set path [file join $::root $relative]
    set deck [read_text $path]
    set cells [list stack_[expr {[dict exists $changes width] ? [dict get $changes width] : 560}]]
    if {![dict exists $changes plan]} {
        lappend cells [expr {[dict exists $changes driver] ? [dict get $changes driver] : "drv_pa"}]
    }
    if {[dict exists $changes bank] && [dict get $changes bank]} {
        lappend cells bank_pa
    }
    set netlist [extracted_cells $::config $cells {*}$args]
    set pinned [file join $::work $name.netlists]
    file mkdir $pinned
    set options {}
    foreach cell $cells {
        file copy -force [file join $::root build extracted $cell.spice] [file join $pinned $cell.spice]
        lappend options -D ${cell}_netlist=[string range [file join $pinned $cell.spice] [string length $::root/] end]
    }
    write_text $path.base $deck
    write_text $path [stress::insert $deck [stress::devices $netlist $deck]]
    return [list $relative $options]
}

# the codes of the bank within reach of the nominal one
proc near_codes {nominal reach} {
    set codes {}
    for {set code [expr {max(0, $nominal - $reach)}]} {$code <= min(31, $nominal + $reach)} {incr code} {
        lappend codes $code
    }
    return $codes
}

# the retune rule's pick with the peak bound on the worst pair of the deck
# at ff_cold
proc recheck_pick {results} {
    set points {}
    foreach point [code_points $results] {
        set code [dict get $point name]
        required [dict get $results ff_cold $code] vpair_v "code $code at ff_cold"
        lappend points [dict replace $point vpeak [dict get $results ff_cold $code vpair_v]]
    }
    return [pick_point $points $::limits]
}

# the codes to run next: below the lowest when the pick is the lowest code
# run, above the highest when no code is picked, none once the pick is
# inside the codes run or the bank ends
proc beyond {pick codes reach} {
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set next {}
    if {$pick eq ""} {
        for {set code [expr {$high + 1}]} {$code <= min(31, $high + $reach)} {incr code} {
            lappend next $code
        }
    } elseif {$pick == $low} {
        for {set code [expr {max(0, $low - $reach)}]} {$code < $low} {incr code} {
            lappend next $code
        }
    }
    return $next
}

# the chosen point over the codes near the nominal one at every corner, the
# picker's peak bound on the worst device pair of the deck at ff_cold
proc recheck {} {
    set started [clock seconds]
    set cpu_start [child_seconds]
    file mkdir $::work
    build_missing
    set nominal [nominal_code $::nominal_file]
    set codes [near_codes $nominal $::recheck_reach]
    set cwire [wiring_estimate {*}[dict values $::wiring]]
    set changes [dict merge $::chosen [list bank 1 cwire [format %.2ff $cwire]]]
    lassign [stress_deck recheck $changes] deck options

    # a pick at the low end of the codes run, or none, may lie beyond them,
    # so the codes below or above are run in a job of their own until the
    # pick is inside or the bank ends
    set results [dict create]
    set folders [dict create]
    set batch $codes
    set job 0
    while {[llength $batch]} {
        set out build/signoff/operating_point.recheck[expr {$job ? "_$job" : ""}]
        set found [lindex [sweep_batch rc [list [list recheck$job $out $deck {tt ss_hot ff_cold} $batch [list [sources]] $options]] \
            1 8 code] 0]
        dict for {corner runs} $found {
            dict for {code figures} $runs {
                dict set results $corner $code $figures
                dict set folders $code $out
            }
        }
        set codes [lsort -integer [dict keys [dict get $results tt]]]
        set pick [recheck_pick $results]
        set batch [beyond $pick $codes $::recheck_reach]
        incr job
    }

    set lines [list "generated by study/operating_point.tcl recheck: the chosen point over the codes near the nominal one, every device pair of the deck watched" "" \
        "the chosen point: $changes, nominal code $nominal (bench/nominal_code.spice)" \
        "drain: the drain peak; vpair: the largest voltage between two terminals of any device of the stacks, drivers and bank, over the window" \
        [format "%-8s %4s %7s %6s %6s %6s %6s %7s %7s %6s  %s" corner code pout eff pae err duty drain vpair cpu "worst pair"] \
        [format "%-8s %4s %7s %6s %6s %6s %6s %7s %7s %6s" "" "" dBm % % dB % V V s]]
    foreach corner {tt ss_hot ff_cold} {
        foreach code $codes {
            set figures [dict get $results $corner $code]
            required $figures vpair_v "code $code at $corner"
            set label [expr {[string is integer -strict $code] ? "$code.0" : $code}]
            set worst [lindex [worst_lines [dict get $folders $code]/spec/tran/${corner}_code_$label] 0]
            regsub {^worst 1 \S+ V at } $worst {} worst
            lappend lines [format "%-8s %4d %7.3f %6.2f %6.2f %+6.3f %+6.2f %7.4f %7.4f %6.0f  %s" $corner $code \
                [dict get $figures pout_dbm] [dict get $figures drain_eff_pct] [dict get $figures pae_pct] \
                [dict get $figures pout_fft_err_db] [dict get $figures duty_err_pct] [dict get $figures vpeak_v] \
                [dict get $figures vpair_v] [dict get $figures tran_cpu_s] $worst]
        }
    }
    set failures {}
    if {$pick eq ""} {
        lappend lines "" "no code near the nominal one meets the retune rule with the bound on the worst pair"
        lappend failures "no code meets the retune rule"
    } else {
        lappend lines "" "pick by the retune rule with the peak bound on the worst pair at ff_cold: code $pick (nominal code was $nominal)"
        lappend failures {*}[commit_nominal $pick]
    }
    foreach code [lsort -unique -integer [list $nominal {*}[expr {$pick eq "" ? "" : $pick}]]] {
        set label "$code.0"
        lappend lines "" "the ten worst pairs at ff_cold, code $code:"
        foreach line [worst_lines [dict get $folders $code]/spec/tran/ff_cold_code_$label] {
            lappend lines "  $line"
        }
    }
    lappend lines "" [format "%.1f cpu-minutes and %d s (signoff's extractions included)%s" \
        [expr {([child_seconds] - $cpu_start) / 60.0}] [expr {[clock seconds] - $started}] \
        [expr {$::reuse ? ", with -reuse: an unchanged sweep read again, not run" : ""}]]
    write_text [file join $::root study operating_point_recheck.txt] [join $lines \n]\n
    puts [join $lines \n]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# the nominal code written for every bench once it keeps the margin from
# both ends of the bank; returns the failure otherwise
proc commit_nominal {code} {
    if {[catch {inside_bank $code $::end_margin} message]} {
        return [list $message]
    }
    write_nominal $::nominal_file $code
    return {}
}

# a code that keeps the margin from both ends of the bank
proc inside_bank {code margin} {
    foreach value [list $code $margin] {
        if {![regexp {^[0-9]+$} $value]} {
            error "'$value' is not a whole number of codes"
        }
    }
    set code [scan $code %d]
    set margin [scan $margin %d]
    if {$code < $margin || $code > 31 - $margin} {
        error "the nominal code $code is within $margin codes of an end of the bank"
    }
    return $code
}

# the dc resistance from vpa to a drain: vpa less the drain's mean level
# over half the feed current, in ohm
proc feed_resistance {figures vpa} {
    required $figures {vmean_v ifeed_ma} "the feed"
    set mean [decimal vmean_v [dict get $figures vmean_v]]
    set current [decimal ifeed_ma [dict get $figures ifeed_ma]]
    if {$current <= 0} {
        error "a feed current of $current mA draws nothing"
    }
    return [expr {([decimal vpa $vpa] - $mean) / ($current / 2000.0)}]
}

# the drain wiring of the amplifier until its layout is drawn: each drain a
# TopMetal2 bus along the seven slices and on to its pin, over substrate
# (area and perimeter terms of the kit's magic extraction), and as much again
# to the nets beside it
proc wiring_estimate {length width area_af perimeter_af} {
    foreach value [list $length $width $area_af $perimeter_af] {
        if {[decimal wiring $value] <= 0} {
            error "the wiring estimate needs positive sizes, not $value"
        }
    }
    set ground [expr {($length * $width * $area_af + 2 * ($length + $width) * $perimeter_af) / 1000.0}]
    return [expr {2 * $ground}]
}

# a spice value with its scale suffix, in base units
proc spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([+-]?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        error "'$text' is not a spice value"
    }
    set value [decimal value $number]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# the bank bench's capacitance of every code, in code order
proc bank_codes {name log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^code_c_ff = (\S+)$} $line -> value]} {
            lappend values [decimal "$name code_c_ff" $value]
        }
    }
    if {[llength $values] != 32} {
        error "$name printed [llength $values] values of code_c_ff, not 32"
    }
    return $values
}

# the off drain's large-signal capacitance of a width at a corner, from the
# drain charge study's table
proc drain_capacitance {path width corner} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set found {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $width && [lindex $fields 1] eq $corner && [llength $fields] == 13} {
            lappend found [lindex $fields 5]
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] rows of $width um at $corner, not one"
    }
    return [decimal "$path c_device" [lindex $found 0]]
}

# the tank's budget: the inductance that each drain sees while the other is
# grounded is the tank inductor beside its choke, and the capacitance that
# resonates with it at f0 is the loaded q times 1 / (w0 rl)
proc tank_budget {ltank lchoke parts} {
    set ltank [spice_value $ltank]
    set lchoke [spice_value $lchoke]
    if {$ltank <= 0 || $lchoke <= 0} {
        error "the tank needs positive inductors, not $ltank and $lchoke"
    }
    set w0 [expr {2 * acos(-1) * $::f0}]
    set leff [expr {$ltank * $lchoke / ($ltank + $lchoke)}]
    set resonant [expr {1e15 / ($w0 * $w0 * $leff)}]
    set sum 0.0
    dict for {part value} $parts {
        set sum [expr {$sum + [decimal $part $value]}]
    }
    return [dict create leff_nh [expr {$leff * 1e9}] resonant_ff $resonant \
        ql [expr {$w0 * $::rl * $resonant * 1e-15}] unit_ff [expr {1e15 / ($w0 * $::rl)}] sum_ff $sum]
}

# the bank's capacitance of every code at the three corners, from its own
# bench in the library's configuration
proc bank_figures {} {
    set out build/signoff/operating_point.bank
    set deck [file join $::root bench capbank_pa.sp]
    set stamp [list [read_text $deck] [sources]]
    set stamp_file [file join $::root $out stamp]
    if {!($::reuse && [file exists $stamp_file] && [read_text $stamp_file] eq $stamp)} {
        catch {exec signoff sim signoff/rflib.toml capbank_pa --corner tt,ss_hot,ff_cold --out $out -j 3 2>@1} output
        finished capbank_pa $output
    }
    set bank [dict create]
    foreach corner {tt ss_hot ff_cold} {
        set log [file join $::root $out spec capbank_pa $corner run.log]
        if {![file exists $log]} {
            error "the bank bench left no run.log at $corner"
        }
        dict set bank $corner [bank_codes "capbank_pa at $corner" [read_text $log]]
    }
    write_text $stamp_file $stamp
    return $bank
}

proc build_missing {{cells {study/switch_sizing/stack_560.tcl build/study/switch_sizing cells/drv_pa.tcl build/layout
        cells/bank_pa.tcl build/layout}}} {
    foreach {path out} $cells {
        set gds [file join $::root $out [file rootname [file tail $path]].gds]
        if {![file exists $gds] && [catch {exec tclsh [file join $::root lib build.tcl] $path $out 2>@1} output]} {
            error "[file tail $path] did not build:\n$output"
        }
    }
}

proc code_row {corner code figures} {
    return [format "%-8s %4d %7.3f %6.2f %6.2f %6.3f %+7.3f %+6.1f %6.1f %+6.2f %6.0f" $corner $code \
        [dict get $figures pout_dbm] [dict get $figures drain_eff_pct] [dict get $figures pae_pct] \
        [dict get $figures vpeak_v] [dict get $figures pout_fft_err_db] [dict get $figures lead_deg] \
        [dict get $figures hd3_dbc] [dict get $figures duty_err_pct] [dict get $figures tran_cpu_s]]
}

proc main {} {
    set started [clock seconds]
    set cpu_start [child_seconds]
    file mkdir $::work
    build_missing
    set lines [list "generated by study/operating_point.tcl: the amplifier's operating point, its bank and the tank budget" ""]

    # drain charge and the bank
    set device [drain_capacitance [file join $::root study drain_charge.txt] 560 tt]
    set bank [bank_figures]
    set cwire [wiring_estimate {*}[dict values $::wiring]]

    # tank inductor and chokes with the ideal capacitor
    set items {}
    foreach {name changes grid} $::tanks {
        lappend items [list $name $changes {tt ff_cold} $grid]
    }
    set tank_results [op_sweeps $items 4 2]
    lappend lines "tank inductor, chokes and cascode bias with an ideal tank capacitor (study/operating_point_tran.sp, rc-extracted stacks and drv_pa)" \
        "crossing: the added capacitance at which the drain peak at ff_cold falls to 1.3 V, with output and efficiency at tt there" \
        [format "  %-11s %-40s %6s %7s %7s %6s %6s %7s %7s %6s %6s %6s %6s" variant changes ctank pout pout eff pae vpeak vpeak err lead duty cpu] \
        [format "  %-11s %-40s %6s %7s %7s %6s %6s %7s %7s %6s %6s %6s %6s" "" "" pF tt ff_cold tt tt tt ff_cold worst "tt deg" "tt %" "tt s"]
    set crossings [dict create]
    foreach {name changes grid} $::tanks {
        set points {}
        foreach capacitance $grid {
            set tt [dict get $tank_results $name tt $capacitance]
            set ff [dict get $tank_results $name ff_cold $capacitance]
            set err [worst_err [list [dict get $tt pout_fft_err_db] [dict get $ff pout_fft_err_db]]]
            lappend lines [format "  %-11s %-40s %6s %7.3f %7.3f %6.2f %6.2f %7.3f %7.3f %+6.3f %+6.1f %+6.2f %6.0f" $name $changes \
                [string trimright $capacitance p] [dict get $tt pout_dbm] [dict get $ff pout_dbm] \
                [dict get $tt drain_eff_pct] [dict get $tt pae_pct] [dict get $tt vpeak_v] [dict get $ff vpeak_v] $err \
                [dict get $tt lead_deg] [dict get $tt duty_err_pct] [dict get $tt tran_cpu_s]]
            lappend points [dict create c [expr {[spice_value $capacitance] * 1e12}] vpeak [dict get $ff vpeak_v] \
                pout [dict get $tt pout_dbm] eff [dict get $tt drain_eff_pct]]
        }
        dict set crossings $name [crossing $points [dict get $::limits vpeak_max]]
    }
    lappend lines "" "crossings" [format "  %-11s %-40s %8s %8s %8s %8s" variant changes ctank_pF pout_tt margin_db eff_tt]
    dict for {name crossing} $crossings {
        set changes [lindex $::tanks [expr {[lsearch -exact $::tanks $name] + 1}]]
        if {[dict get $crossing side] ne "inside"} {
            lappend lines [format "  %-11s %-40s the peak is %s 1.3 V over the whole grid" $name $changes \
                [expr {[dict get $crossing side] eq "below" ? "under" : "over"}]]
            continue
        }
        lappend lines [format "  %-11s %-40s %8.3f %8.3f %+8.3f %8.2f" $name $changes [dict get $crossing c] \
            [dict get $crossing pout] [expr {[dict get $crossing pout] - [dict get $::limits pout_min]}] [dict get $crossing eff]]
    }

    # the chosen point over the bank's 32 codes
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    set changes [dict merge $::chosen [list bank 1 cwire [format %.2ff $cwire]]]
    set coded [dict get [op_sweeps [list [list chosen $changes {tt ff_cold} $codes]] 1 8 code] chosen]
    set nominal [pick_point [code_points $coded] $::limits]
    set code_check $nominal
    if {$code_check eq ""} {
        set code_check 16
    }

    # ss_hot at both ends and the nominal code, the chokes without dc
    # resistance and the on-chip feed at the nominal code
    set items [list [list chosen_ss $changes ss_hot [lsort -integer -unique [list 0 $code_check 31]]]]
    foreach {name extra} [list nodc {nodc 1} feed [list feed $::feed_width] feed_nodc [list feed $::feed_width nodc 1]] {
        lappend items [list chosen_$name [dict merge $changes $extra] {tt ss_hot ff_cold} [list $code_check]]
    }
    set weighed [op_sweeps $items 4 2 code]
    dict set coded ss_hot [dict get $weighed chosen_ss ss_hot]
    lappend lines "" "the chosen point over the bank's codes: $changes" \
        [format "%-8s %4s %7s %6s %6s %6s %7s %6s %6s %6s %6s" corner code pout eff pae vpeak err lead hd3 duty cpu] \
        [format "%-8s %4s %7s %6s %6s %6s %7s %6s %6s %6s %6s" "" "" dBm % % V dB deg dBc % s]
    set rule [string trimright [string repeat "======  " 11]]
    set table [list ".. generated by study/operating_point.tcl: the chosen point over the bank's codes" "" \
        ".. table:: The chosen point over the bank's codes: bank capacitance (fF), output (dBm), drain efficiency (%), drain peak (V) and FFT less average (dB) at ``tt`` and ``ff_cold``" "" \
        "   $rule" \
        "   [string trimright [join [lmap name {Code C Output Eff. Peak Agr. C Output Eff. Peak Agr.} {format %-6s $name}] {  }]]" \
        "   $rule"]
    foreach corner {tt ss_hot ff_cold} {
        foreach code [lsort -integer [dict keys [dict get $coded $corner]]] {
            lappend lines [code_row $corner $code [dict get $coded $corner $code]]
        }
    }
    foreach code $codes {
        set tt [dict get $coded tt $code]
        set ff [dict get $coded ff_cold $code]
        lappend table [format "   %-6d  %-6.1f  %-6.3f  %-6.2f  %-6.3f  %-+6.3f  %-6.1f  %-6.3f  %-6.2f  %-6.3f  %+.3f" $code \
            [lindex [dict get $bank tt] $code] [dict get $tt pout_dbm] [dict get $tt drain_eff_pct] [dict get $tt vpeak_v] \
            [dict get $tt pout_fft_err_db] [lindex [dict get $bank ff_cold] $code] [dict get $ff pout_dbm] \
            [dict get $ff drain_eff_pct] [dict get $ff vpeak_v] [dict get $ff pout_fft_err_db]]
    }

    # spans, the nominal code and its margins
    lappend lines "" "output over the codes"
    foreach corner {tt ss_hot ff_cold} {
        set span [code_span $coded $corner]
        lappend lines [format "  %-8s greatest %.3f dBm at code %d, least %.3f dBm at code %d, span %.3f dB" $corner \
            {*}[lreverse [dict get $span greatest]] {*}[lreverse [dict get $span least]] [dict get $span span]]
    }
    set failures {}
    if {$nominal eq ""} {
        lappend lines "" "nominal code: none of the 32 meets the retune rule"
        lappend failures "no code meets the retune rule"
    } else {
        lappend lines "" "nominal code by the retune rule (most efficient at tt with output at least 8 dBm at tt, drain peak at ff_cold at most 1.3 V, agreement within 0.2 dB at tt and ff_cold): $nominal"
        lappend failures {*}[commit_nominal $nominal]
        foreach corner {tt ss_hot ff_cold} {
            set figures [dict get $coded $corner $nominal]
            lappend lines [format "  %-8s output %.3f dBm (%+.3f dB on its floor), efficiency %.2f %%, pae %.2f %%, peak %.3f V (%+.3f V on 1.3 V), agreement %+.3f dB, duty %+.2f %%, hd3 %.1f dBc, bank %.1f fF" \
                $corner [dict get $figures pout_dbm] [expr {[dict get $figures pout_dbm] - [dict get $::floors $corner]}] \
                [dict get $figures drain_eff_pct] [dict get $figures pae_pct] [dict get $figures vpeak_v] \
                [expr {1.3 - [dict get $figures vpeak_v]}] [dict get $figures pout_fft_err_db] [dict get $figures duty_err_pct] \
                [dict get $figures hd3_dbc] [lindex [dict get $bank $corner] $nominal]]
        }
    }
    lappend lines "" "at code $code_check: the chokes' dc resistance taken to zero (their loss at f0 kept) and an rppd feed of $::feed_width um by 0.5 um in series with each choke" \
        [format "  %-12s %-8s %7s %6s %6s %6s %7s %7s" case corner pout eff pae vpeak mean feed] \
        [format "  %-12s %-8s %7s %6s %6s %6s %7s %7s" "" "" dBm % % V V mA]
    foreach corner {tt ss_hot ff_cold} {
        lappend lines [format "  %-12s %-8s %7.3f %6.2f %6.2f %6.3f %7.3f %7.3f" model $corner {*}[lmap key {pout_dbm drain_eff_pct pae_pct vpeak_v vmean_v ifeed_ma} \
            {dict get $coded $corner $code_check $key}]]
    }
    foreach name {nodc feed feed_nodc} {
        foreach corner {tt ss_hot ff_cold} {
            lappend lines [format "  %-12s %-8s %7.3f %6.2f %6.2f %6.3f %7.3f %7.3f" $name $corner {*}[lmap key {pout_dbm drain_eff_pct pae_pct vpeak_v vmean_v ifeed_ma} \
                {dict get $weighed chosen_$name $corner $code_check $key}]]
        }
    }
    lappend lines "  the feed and the choke's dc resistance from each drain's mean level and half the feed current:"
    foreach corner {tt ss_hot ff_cold} {
        set model [feed_resistance [dict get $coded $corner $code_check] [dict get $::corner_vpa $corner]]
        set fed [feed_resistance [dict get $weighed chosen_feed $corner $code_check] [dict get $::corner_vpa $corner]]
        lappend lines [format "  %-8s choke %.2f ohm, choke and feed %.2f ohm, feed %.2f ohm" $corner $model $fed [expr {$fed - $model}]]
    }

    # the budget at tt
    set budget [tank_budget [dict get $::chosen ltank] [dict get $::chosen lchoke] \
        [list devices $device wiring $cwire fixed 0 bank [lindex [dict get $bank tt] 16]]]
    lappend lines "" "tank budget at tt, each drain with the other grounded" \
        [format "  devices %.1f fF (study/drain_charge.txt, 560 um to 1.2 V), wiring %.1f fF (estimate), fixed 0, bank at code 16 %.1f fF: %.1f fF" \
            $device $cwire [lindex [dict get $bank tt] 16] [dict get $budget sum_ff]] \
        [format "  tank %s beside choke %s: %.3f nH, resonant with %.1f fF at f0, loaded q %.3f times %.1f fF" \
            [dict get $::chosen ltank] [dict get $::chosen lchoke] [dict get $budget leff_nh] [dict get $budget resonant_ff] \
            [dict get $budget ql] [dict get $budget unit_ff]]

    lappend lines "" [format "%.1f cpu-minutes and %d s for the study (signoff's extractions included)%s" \
        [expr {([child_seconds] - $cpu_start) / 60.0}] [expr {[clock seconds] - $started}] \
        [expr {$::reuse ? ", with -reuse: unchanged sweeps read again, not run" : ""}]]
    write_text [file join $::root study operating_point.txt] [join $lines \n]\n
    lappend table "   $rule"
    write_text [file join $::root study operating_point_codes.rst] [join $table \n]\n
    puts [join $lines \n]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# the tank budget's rule: the devices and wiring fit inside the resonant
# capacitance at tt, and the retune's pick keeps end_margin codes from either
# end of the bank with the wiring estimate half wrong either way. The pick is
# the lowest code whose worst pair at ff_cold meets its bound, and the codes
# run start where the bank's step at ff_cold moves it from the nominal code
set budget_scales {0.5 1.5}
set budget_reach 1

# the codes of the bank around the one that a wiring error moves the pick to
proc shifted_codes {nominal cwire scale step reach} {
    foreach value [list $cwire $scale $step] {
        decimal "the shift" $value
    }
    if {$step <= 0} {
        error "a bank step of $step fF moves nothing"
    }
    set centre [expr {$nominal + round((1.0 - $scale) * $cwire / $step)}]
    return [near_codes [expr {max(0, min(31, $centre))}] $reach]
}

# the lowest code whose worst pair at ff_cold meets the bound
proc lowest_valid {results bound} {
    set bound [decimal bound $bound]
    set codes [lsort -integer [dict keys $results]]
    set pick ""
    foreach code $codes {
        required [dict get $results $code] vpair_v "code $code at ff_cold"
        if {[decimal vpair_v [dict get $results $code vpair_v]] <= $bound} {
            set pick $code
            break
        }
    }
    return $pick
}

proc budget {} {
    set started [clock seconds]
    set cpu_start [child_seconds]
    file mkdir $::work
    build_missing
    set nominal [nominal_code $::nominal_file]
    set cwire [wiring_estimate {*}[dict values $::wiring]]
    set bank [bank_figures]
    set steps [lmap low [lrange [dict get $bank ff_cold] 0 end-1] high [lrange [dict get $bank ff_cold] 1 end] {expr {$high - $low}}]
    set step [expr {([lindex [dict get $bank ff_cold] end] - [lindex [dict get $bank ff_cold] 0]) / 31.0}]
    set device [drain_capacitance [file join $::root study drain_charge.txt] 560 tt]
    set fit [tank_budget [dict get $::chosen ltank] [dict get $::chosen lchoke] [list devices $device wiring $cwire]]
    set hot [tank_budget [dict get $::chosen ltank] [dict get $::chosen lchoke] \
        [list devices [drain_capacitance [file join $::root study drain_charge.txt] 560 ff_cold] wiring $cwire]]

    set cases {}
    foreach scale $::budget_scales {
        set name wire[format %g $scale]
        set changes [dict merge $::chosen [list bank 1 cwire [format %.2ff [expr {$scale * $cwire}]]]]
        lassign [stress_deck budget_$name $changes] deck options
        dict set cases $name [dict create scale $scale deck $deck options $options \
            codes [shifted_codes $nominal $cwire $scale $step $::budget_reach] results {} pick ""]
    }

    # ff_cold over the codes until the pick lies inside the codes run
    set pending [dict keys $cases]
    for {set round 0} {[llength $pending] && $round < 4} {incr round} {
        set jobs {}
        foreach name $pending {
            lappend jobs [list $name build/signoff/operating_point.budget_$name.$round [dict get $cases $name deck] ff_cold \
                [dict get $cases $name codes] [list [sources]] [dict get $cases $name options]]
        }
        set next {}
        foreach name $pending found [sweep_batch rc $jobs [llength $jobs] 3 code] {
            set results [dict merge [dict get $cases $name results] [dict get $found ff_cold]]
            dict set cases $name results $results
            set codes [lsort -integer [dict keys $results]]
            set pick [lowest_valid $results [dict get $::limits vpeak_max]]
            dict set cases $name pick $pick
            set more [beyond $pick $codes $::budget_reach]
            if {[llength $more]} {
                dict set cases $name codes $more
                lappend next $name
            }
        }
        set pending $next
    }

    # the pick at tt and ss_hot, for the output floors
    set jobs {}
    set picked {}
    dict for {name one} $cases {
        if {[dict get $one pick] ne ""} {
            lappend picked $name
            lappend jobs [list $name build/signoff/operating_point.budget_$name.pick [dict get $one deck] {tt ss_hot} \
                [list [dict get $one pick]] [list [sources]] [dict get $one options]]
        }
    }
    foreach name $picked found [sweep_batch rc $jobs [llength $jobs] 2 code] {
        dict set cases $name corners $found
    }

    set lines [list "generated by study/operating_point.tcl budget: the tank budget's rule with the wiring estimate half wrong either way" "" \
        "the chosen point: $::chosen, bank_pa extracted, every device pair of the stacks, drivers and bank watched" \
        [format "devices %.1f fF at tt (study/drain_charge.txt) and wiring %.1f fF: %.1f fF against %.1f fF that resonates with %s beside %s (loaded q %.3f)" \
            $device $cwire [dict get $fit sum_ff] [dict get $fit resonant_ff] [dict get $::chosen ltank] [dict get $::chosen lchoke] [dict get $fit ql]] \
        [format "at ff_cold the devices and wiring are %.1f fF" [dict get $hot sum_ff]] \
        [format "bank at ff_cold: %.1f to %.1f fF over the 32 codes, %.2f fF a code on average, steps %.2f to %.2f fF" \
            [lindex [dict get $bank ff_cold] 0] [lindex [dict get $bank ff_cold] end] $step \
            [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]] "" \
        [format "%-8s %8s %4s %7s %7s %6s %6s %7s %7s %6s" wiring cwire code corner pout eff pae drain vpair cpu] \
        [format "%-8s %8s %4s %7s %7s %6s %6s %7s %7s %6s" "" fF "" "" dBm % % V V s]]
    set failures {}
    if {[dict get $fit sum_ff] > [dict get $fit resonant_ff]} {
        lappend failures "the devices and wiring hold more than the resonant capacitance at tt"
    }
    dict for {name one} $cases {
        set wire [expr {[dict get $one scale] * $cwire}]
        foreach code [lsort -integer [dict keys [dict get $one results]]] {
            set figures [dict get $one results $code]
            lappend lines [format "%-8s %8.2f %4d %7s %7.3f %6.2f %6.2f %7.4f %7.4f %6.0f" $name $wire $code ff_cold \
                {*}[lmap key {pout_dbm drain_eff_pct pae_pct vpeak_v vpair_v tran_cpu_s} {dict get $figures $key}]]
        }
        set pick [dict get $one pick]
        if {$pick eq ""} {
            lappend lines "  no code run meets the bound on the worst pair at ff_cold"
            lappend failures "$name: no code meets the bound"
            continue
        }
        dict for {corner runs} [dict get $one corners] {
            set figures [dict get $runs $pick]
            lappend lines [format "%-8s %8.2f %4d %7s %7.3f %6.2f %6.2f %7.4f %7.4f %6.0f" $name $wire $pick $corner \
                {*}[lmap key {pout_dbm drain_eff_pct pae_pct vpeak_v vpair_v tran_cpu_s} {dict get $figures $key}]]
            if {[dict get $figures pout_dbm] < [dict get $::floors $corner]} {
                lappend failures "$name: the output at $corner at code $pick is under its floor"
            }
        }
        set ends [expr {min($pick, 31 - $pick)}]
        lappend lines "  pick: code $pick, $ends codes from the nearer end of the bank"
        if {[catch {inside_bank $pick $::end_margin} message]} {
            lappend failures "$name: $message"
        }
    }
    lappend lines "" [expr {[llength $failures] ? "the rule is not met: [join $failures {; }]" : \
        "the rule is met: the devices and wiring fit at tt, and each pick keeps $::end_margin codes from either end with its output floors met"}]
    lappend lines "" [format "%.1f cpu-minutes and %d s (signoff's extractions included)%s" \
        [expr {([child_seconds] - $cpu_start) / 60.0}] [expr {[clock seconds] - $started}] \
        [expr {$::reuse ? ", with -reuse: an unchanged sweep read again, not run" : ""}]]
    write_text [file join $::root study operating_point_budget.txt] [join $lines \n]\n
    puts [join $lines \n]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# the switch widths at equal tuning: each width's stacks with its centred
# driver of the switch sizing, drawn from the generator's plan, and each pair
# of tank and chokes run with the ideal capacitor to where the worst pair of
# the stacks at ff_cold meets its bound, then that point at every corner.
# The tank of each width puts the crossing near the 0.44 pF of 560 um, so
# that the same bank would tune it
set width_config study/operating_point_widths.toml
set width_tanks {420 19n 560 10.5n 700 7.3n}
set width_chokes {6.5n 7n}
set width_grid {0.20p 0.28p 0.36p 0.44p 0.52p 0.60p}
set width_step 0.08
set width_rounds 2

# the centred driver of each width, marked in the sizing's table
proc centred_drivers {path widths} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set found [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\* c([0-9]+)_t(\S+)_r(\S+)_s(\S+) } $line -> width taper ratio series]} {
            if {[dict exists $found $width]} {
                error "$path marks two centred drivers at $width um"
            }
            foreach value [list $taper $ratio $series] {
                decimal "the centred driver at $width um" $value
            }
            dict set found $width [list taper $taper ratio $ratio series_in $series]
        }
    }
    foreach width $widths {
        if {![dict exists $found $width]} {
            error "$path marks no centred driver at $width um"
        }
    }
    return [dict filter $found script {width changes} {expr {$width in $widths}}]
}

# the crossing of a width's runs, the bound taken on the stacks' worst pair
# off the switch gate
proc width_crossing {results} {
    set points {}
    foreach capacitance [dict keys [dict get $results ff_cold]] {
        if {![dict exists $results tt $capacitance]} {
            error "no run at tt with $capacitance"
        }
        set tt [dict get $results tt $capacitance]
        set ff [dict get $results ff_cold $capacitance]
        required $ff vpair_drain_v "ff_cold with $capacitance"
        lappend points [dict create c [expr {[spice_value $capacitance] * 1e12}] vpeak [dict get $ff vpair_drain_v] \
            pout [dict get $tt pout_dbm] eff [dict get $tt drain_eff_pct]]
    }
    return [crossing $points [dict get $::limits vpeak_max]]
}

# the capacitances to run next when a crossing lies off the grid run
proc width_beyond {side grid step count} {
    set values [lmap value $grid {expr {[spice_value $value] * 1e12}}]
    set next {}
    for {set index 1} {$index <= $count} {incr index} {
        if {$side eq "below"} {
            set value [expr {[tcl::mathfunc::min {*}$values] - $index * $step}]
            if {$value <= 0.001} {
                break
            }
        } elseif {$side eq "above"} {
            set value [expr {[tcl::mathfunc::max {*}$values] + $index * $step}]
        } else {
            error "'$side' is not a side of the grid"
        }
        lappend next [format %gp $value]
    }
    return $next
}

proc width_sources {widths} {
    set paths [list $::width_config bench/inductors.lib study/operating_point_tran.sp study/switch_sizing.txt]
    foreach width $widths {
        lappend paths study/switch_sizing/stack_$width.tcl study/switch_sizing/stack_$width.spice
    }
    return [sources $paths]
}

proc widths {} {
    set started [clock seconds]
    set cpu_start [child_seconds]
    set ::config $::width_config
    set ::work [file join $::root build study operating_point_widths]
    file mkdir $::work
    set widths [dict keys $::width_tanks]
    build_missing [concat {*}[lmap width $widths {list study/switch_sizing/stack_$width.tcl build/study/switch_sizing}]]
    set drivers [centred_drivers [file join $::root study switch_sizing.txt] $widths]
    set sources [width_sources $widths]

    # each width and pair of chokes over the grid at tt and ff_cold, and
    # beyond it while the crossing lies off the capacitances run
    set variants {}
    foreach width $widths {
        foreach choke $::width_chokes {
            set name w${width}_c[string trimright $choke n]
            set changes [list width $width plan [driver_parameters $width [dict get $drivers $width]] \
                ltank [dict get $::width_tanks $width] lchoke $choke casc_ratio 0.8333]
            lassign [stress_deck $name $changes] deck options
            lappend variants $name [dict create width $width choke $choke changes $changes deck $deck options $options \
                grid $::width_grid results {}]
        }
    }
    set pending [dict keys $variants]
    for {set round 0} {[llength $pending] && $round <= $::width_rounds} {incr round} {
        set jobs {}
        foreach name $pending {
            set variant [dict get $variants $name]
            lappend jobs [list $name build/signoff/operating_point_widths.$name.$round [dict get $variant deck] {tt ff_cold} \
                [dict get $variant grid] [list $sources] [dict get $variant options]]
        }
        set next {}
        foreach name $pending found [sweep_batch rc $jobs 3 2 ctank] {
            set results [dict get $variants $name results]
            dict for {corner runs} $found {
                dict for {value figures} $runs {
                    dict set results $corner $value $figures
                }
            }
            dict set variants $name results $results
            set crossing [width_crossing $results]
            dict set variants $name crossing $crossing
            if {[dict get $crossing side] ne "inside"} {
                set grid [width_beyond [dict get $crossing side] [dict keys [dict get $results ff_cold]] $::width_step 2]
                if {[llength $grid]} {
                    dict set variants $name grid $grid
                    lappend next $name
                }
            }
        }
        set pending $next
    }

    # each crossing at every corner
    set jobs {}
    set crossed {}
    dict for {name variant} $variants {
        set crossing [dict get $variant crossing]
        if {[dict get $crossing side] ne "inside"} {
            continue
        }
        set value [format %.3fp [dict get $crossing c]]
        dict set variants $name point $value
        lappend crossed $name
        lappend jobs [list $name build/signoff/operating_point_widths.$name.point [dict get $variant deck] {tt ss_hot ff_cold} \
            [list $value] [list $sources] [dict get $variant options]]
    }
    foreach name $crossed found [sweep_batch rc $jobs 3 2 ctank] {
        set value [dict get $variants $name point]
        dict set variants $name figures [dict map {corner runs} $found {dict get $runs $value}]
    }

    set lines [list "generated by study/operating_point.tcl widths: the switch widths at equal tuning, each at the crossing of its peak bound" "" \
        "each width: seven rc-extracted stacks a branch (study/switch_sizing/stack_*.tcl) and its centred driver of the switch sizing" \
        "(study/switch_sizing.txt, marked *) drawn from the generator's plan, the tank and chokes below, the cascode gate at vdd x 0.8333," \
        "an ideal capacitor between the drains; vpair: the largest voltage between two terminals of any device of the stacks over the" \
        "window, the switch gate's pairs left out (the drivers set them, and are not watched); crossing: the added capacitance at which" \
        "vpair at ff_cold falls to 1.3 V, by straight lines; gate: the stacks' worst pair, the switch gate's included" \
        "ql: rl / (w0 (ltank || lchoke)); c_dev: the drain charge's capacitance at tt (study/drain_charge.txt); tuning: c_dev and the" \
        "added capacitance over the capacitance that resonates with ltank || lchoke at f0" ""]
    set form "%-10s %4s %6s %7s %7s %7s %7s %7s %7s %7s %6s %6s %7s %7s"
    lappend lines "the grid" [format $form variant corner ctank pout eff pae drive drain vpair gate duty lead hd3 cpu] \
        [format $form "" "" pF dBm % % mW V V V % deg dBc s]
    dict for {name variant} $variants {
        foreach corner {tt ff_cold} {
            set runs [dict get $variant results $corner]
            foreach value [lsort -command {apply {{a b} {expr {[spice_value $a] < [spice_value $b] ? -1 : 1}}}} [dict keys $runs]] {
                set figures [dict get $runs $value]
                lappend lines [format "%-10s %4s %6s %7.3f %7.2f %7.2f %7.2f %7.3f %7.4f %7.4f %+6.2f %+6.1f %7.1f %7.0f" $name \
                    [expr {$corner eq "tt" ? "tt" : "ff"}] [string trimright $value p] {*}[lmap key {pout_dbm drain_eff_pct pae_pct pdrive_mw vpeak_v vpair_drain_v vpair_v duty_err_pct lead_deg hd3_dbc tran_cpu_s} \
                        {dict get $figures $key}]]
            }
        }
    }

    set form "%-10s %6s %5s %5s %5s %6s %6s %6s %7s %7s %6s %6s %6s %7s %6s %6s %6s %6s %3s"
    lappend lines "" "each crossing at every corner; eligible (ok): pout >= 8 dBm at tt and >= 6 dBm at every corner, duty within 1 % at every corner" \
        [format $form variant ltank lchk ql c_dev added tuning pout pout pout eff pae drive vpair duty duty duty hd3 ok] \
        [format $form "" nH nH "" fF pF "" tt ss_hot ff_cold tt tt mW ff_cold tt ss_hot ff_cold tt ""]
    set best ""
    dict for {name variant} $variants {
        set width [dict get $variant width]
        set ltank [dict get $::width_tanks $width]
        set choke [dict get $variant choke]
        if {![dict exists $variant figures]} {
            lappend lines [format "%-10s %6s %5s  the worst pair at ff_cold is %s 1.3 V over every capacitance run" $name \
                [string trimright $ltank n] [string trimright $choke n] \
                [expr {[dict get $variant crossing side] eq "below" ? "under" : "over"}]]
            continue
        }
        set figures [dict get $variant figures]
        set device [drain_capacitance [file join $::root study drain_charge.txt] $width tt]
        set budget [tank_budget $ltank $choke [list devices $device added [expr {[dict get $variant crossing c] * 1000}]]]
        set ok 1
        foreach corner {tt ss_hot ff_cold} {
            set one [dict get $figures $corner]
            if {[dict get $one pout_dbm] < [dict get $::floors $corner] || abs([dict get $one duty_err_pct]) > 1.0} {
                set ok 0
            }
        }
        lappend lines [format "%-10s %6s %5s %5.3f %6.1f %6.3f %6.3f %7.3f %7.3f %6.3f %6.2f %6.2f %6.2f %7.4f %+6.2f %+6.2f %+6.2f %6.1f %3s" $name \
            [string trimright $ltank n] [string trimright $choke n] [dict get $budget ql] $device [dict get $variant crossing c] \
            [expr {[dict get $budget sum_ff] / [dict get $budget resonant_ff]}] \
            [dict get $figures tt pout_dbm] [dict get $figures ss_hot pout_dbm] [dict get $figures ff_cold pout_dbm] \
            [dict get $figures tt drain_eff_pct] [dict get $figures tt pae_pct] [dict get $figures tt pdrive_mw] \
            [dict get $figures ff_cold vpair_drain_v] [dict get $figures tt duty_err_pct] [dict get $figures ss_hot duty_err_pct] \
            [dict get $figures ff_cold duty_err_pct] [dict get $figures tt hd3_dbc] [expr {$ok ? "yes" : "no"}]]
        if {$ok && ($best eq "" || [dict get $figures tt pae_pct] > [dict get $variants $best figures tt pae_pct])} {
            set best $name
        }
    }
    lappend lines "" [expr {$best eq "" ? "no variant is eligible" : \
        "the eligible variant of highest pae at tt, the switch sizing's rule: $best ([dict get $variants $best width] um)"}]
    lappend lines "" [format "%.1f cpu-minutes and %d s (signoff's extractions included)%s" \
        [expr {([child_seconds] - $cpu_start) / 60.0}] [expr {[clock seconds] - $started}] \
        [expr {$::reuse ? ", with -reuse: an unchanged sweep read again, not run" : ""}]]
    write_text [file join $::root study operating_point_widths.txt] [join $lines \n]\n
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
            "" { main }
            recheck { recheck }
            budget { budget }
            widths {
                source [file join $root lib driver.tcl]
                widths
            }
            default { error "unknown step '$step'" }
        }
    } message]} {
        puts stderr "operating_point: $message"
        exit 1
    }
}
