source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study operating_point.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc point {c vpeak pout eff} {
    dict create c $c vpeak $vpeak pout $pout eff $eff
}

# crossing of the drain peak bound
test crossing-hand "halfway between two points the output and efficiency are halfway too" -body {
    set crossing [crossing [list [point 0.1 1.4 8.0 40] [point 0.5 1.2 7.0 30]] 1.3]
    list [dict get $crossing side] [near [dict get $crossing c] 0.3 1e-12] \
        [near [dict get $crossing pout] 7.5 1e-12] [near [dict get $crossing eff] 35 1e-12]
} -result {inside 1 1 1}

test crossing-order "the points are read in either order" -body {
    set one [crossing [list [point 0.2 1.31 8.3 50] [point 0.3 1.29 8.2 48] [point 0.4 1.27 8.1 46]] 1.3]
    set two [crossing [list [point 0.4 1.27 8.1 46] [point 0.3 1.29 8.2 48] [point 0.2 1.31 8.3 50]] 1.3]
    list [expr {$one eq $two}] [near [dict get $one c] 0.25 1e-12]
} -result {1 1}

test crossing-first "a grid whose first point is at the bound is under it throughout" -body {
    crossing [list [point 0.2 1.3 8.3 50] [point 0.3 1.29 8.2 48]] 1.3
} -result {side below}

test crossing-just-over "a first point 0.1 mV over the bound crosses just after it" -body {
    set crossing [crossing [list [point 0.2 1.3001 8.3 50] [point 0.3 1.2001 8.2 48]] 1.3]
    list [dict get $crossing side] [near [dict get $crossing c] 0.2001 1e-9]
} -result {inside 1}

test crossing-above "a grid over the bound throughout has no crossing" -body {
    crossing [list [point 0.2 1.32 8.3 50] [point 0.3 1.3001 8.2 48]] 1.3
} -result {side above}

test crossing-twice "two points at one capacitance are refused" -body {
    crossing [list [point 0.2 1.32 8.3 50] [point 0.2 1.29 8.2 48]] 1.3
} -returnCodes error -result {two points at 0.2}

test crossing-one "one point is refused" -body {
    crossing [list [point 0.2 1.32 8.3 50]] 1.3
} -returnCodes error -result {a crossing needs two points, not 1}

test crossing-garbled "a peak that is not a number is refused" -body {
    crossing [list [point 0.2 1.3x 8.3 50] [point 0.3 1.29 8.2 48]] 1.3
} -returnCodes error -result {vpeak '1.3x' is not a number}

test crossing-missing "a point without its output is refused" -body {
    crossing [list [dict create c 0.2 vpeak 1.31 eff 50] [point 0.3 1.29 8.2 48]] 1.3
} -returnCodes error -result {a point has no pout}

# output over the codes
proc coded {pairs} {
    set runs [dict create]
    foreach {code pout} $pairs {
        dict set runs $code [dict create pout_dbm $pout]
    }
    return [dict create tt $runs]
}

test span-order "the greatest and least output are found in either order" -body {
    list [code_span [coded {0 8.4 1 8.2 2 8.3}] tt] [code_span [coded {2 8.3 1 8.2 0 8.4}] tt]
} -match glob -result {{least {1 8.2} greatest {0 8.4} span 0.2*} {least {1 8.2} greatest {0 8.4} span 0.2*}}

test span-tie "of two equal outputs the lower code is named" -body {
    set span [code_span [coded {5 8.3 3 8.3 4 8.1}] tt]
    list [dict get $span greatest] [dict get $span least]
} -result {{3 8.3} {4 8.1}}

test span-corner "a corner without runs is refused" -body {
    code_span [coded {0 8.4}] ff_cold
} -returnCodes error -result {no codes run at ff_cold}

test span-code "a code past 31 is refused" -body {
    code_span [coded {0 8.4 32 8.2}] tt
} -returnCodes error -result {'32' is not a code of the bank}

test span-garbled "an output that is not a number is refused" -body {
    code_span [coded {0 8.4 1 8.2dBm}] tt
} -returnCodes error -result {pout_dbm '8.2dBm' is not a number}

# the picker's points over the codes
proc run {eff pout vpeak err} {
    dict create drain_eff_pct $eff pout_dbm $pout vpeak_v $vpeak pout_fft_err_db $err
}

test points-worst "the agreement farthest from zero is taken over the corners, in either order" -body {
    set results [dict create tt [dict create 0 [run 48 8.3 1.2 -0.05]] ss_hot [dict create 0 [run 45 6.5 1.0 -0.12]] \
        ff_cold [dict create 0 [run 50 9.1 1.29 +0.08]]]
    set other [dict create ff_cold [dict create 0 [run 50 9.1 1.29 -0.12]] tt [dict create 0 [run 48 8.3 1.2 +0.08]] \
        ss_hot [dict create 0 [run 45 6.5 1.0 -0.05]]]
    list [code_points $results] [dict get [lindex [code_points $other] 0] err]
} -result {{{name 0 eff 48 pout 8.3 vpeak 1.29 err -0.12}} -0.12}

test points-missing-corner "results without ff_cold are refused" -body {
    code_points [dict create tt [dict create 0 [run 48 8.3 1.2 -0.05]]]
} -returnCodes error -result {no codes run at ff_cold}

test points-missing-code "a code run at tt and not at ff_cold is refused" -body {
    code_points [dict create tt [dict create 0 [run 48 8.3 1.2 -0.05] 1 [run 47 8.2 1.2 -0.05]] \
        ff_cold [dict create 0 [run 50 9.1 1.29 -0.05]]]
} -returnCodes error -result {code 1 was not run at ff_cold}

test span-tie-least "of two equal least outputs the lower code is named, in either order" -body {
    list [dict get [code_span [coded {7 8.1 2 8.1 4 8.3}] tt] least] [dict get [code_span [coded {2 8.1 7 8.1 4 8.3}] tt] least]
} -result {{2 8.1} {2 8.1}}

test span-code-octal "a code with a leading zero is read as decimal, and a hex code is refused" -body {
    list [dict get [code_span [coded {017 8.1 2 8.3}] tt] least] [catch {code_span [coded {0x1f 8.1}] tt} message] $message
} -result {{17 8.1} 1 {'0x1f' is not a code of the bank}}

test points-extra-code "a code run at ff_cold and not at tt is refused" -body {
    code_points [dict create tt [dict create 0 [run 48 8.3 1.2 -0.05]] \
        ff_cold [dict create 0 [run 50 9.1 1.29 -0.05] 1 [run 49 9.0 1.28 -0.05]]]
} -returnCodes error -result {code 1 was run at ff_cold and not at tt}

# the nominal code's distance from the ends
test inside-limits "codes 4 and 27 keep four codes from the ends" -body {
    list [inside_bank 4 4] [inside_bank 27 4]
} -result {4 27}

test inside-low "code 3 is within four codes of the bottom" -body {
    inside_bank 3 4
} -returnCodes error -result {the nominal code 3 is within 4 codes of an end of the bank}

test inside-high "code 28 is within four codes of the top" -body {
    inside_bank 28 4
} -returnCodes error -result {the nominal code 28 is within 4 codes of an end of the bank}

test inside-garbled "a code that is not a whole number is refused" -body {
    inside_bank 17.5 4
} -returnCodes error -result {'17.5' is not a whole number of codes}

# the feed's resistance: 0.6 V less 0.483 V over 11.7 mA is 10.0 ohm
test feed-hand "the dc resistance is vpa less the mean drain over half the feed current" -body {
    near [feed_resistance {vmean_v 0.483 ifeed_ma 23.4} 0.6] 10.0 1e-9
} -result 1

test feed-none "a feed current of zero is refused" -body {
    feed_resistance {vmean_v 0.483 ifeed_ma 0} 0.6
} -returnCodes error -result {a feed current of 0.0 mA draws nothing}

test feed-missing "a run without its mean drain is refused" -body {
    feed_resistance {ifeed_ma 23.4} 0.6
} -returnCodes error -result {the feed printed no vmean_v}

# the bank's bit inputs from the code: code 18 is b1 and b4
test bits-code "the bank's bit sources decode code 18 as b1 and b4 at vdd" -body {
    set path [file join [scratch operating-point-bits] bits.sp]
    set lines [lrange [split [string trim $::bank_lines] \n] 1 end]
    write_text $path [join [list "* bits" ".param vdd=1.2 code=18" {*}$lines ".control" "op" \
        "echo \"bits = \$&v(b0) \$&v(b1) \$&v(b2) \$&v(b3) \$&v(b4)\"" ".endc" ".end"] \n]
    regexp -line {^bits = (.*)$} [bench_deck $path bits {}] -> bits
    string trim $bits
} -result {0 1.2 0 0 1.2}

test deck-bank "the bank takes the ideal capacitor's place, with five bit sources" -body {
    set text [read_text [file join $root [op_deck banked {bank 1}]]]
    list [regexp -line {^Ctank } $text] [regexp -line {^Xbank outp outn b0 b1 b2 b3 b4 0 bank_pa$} $text] \
        [regexp -all -line {^Vb[0-4] b[0-4] 0 } $text]
} -result {0 1 5}

test deck-nominal "the bank's code is the committed nominal code" -body {
    set text [read_text [file join $root [op_deck nominal {bank 1}]]]
    list [regexp -all -line {^\.param code=} $text] \
        [regexp -line "^\\.param code=[nominal_code [file join $root bench nominal_code.spice]]\$" $text]
} -result {1 1}

test nominal-read "the nominal code file's one code is read" -body {
    set path [file join [scratch operating-point-nominal] code.spice]
    write_nominal $path 21
    nominal_code $path
} -result 21

test nominal-twice "a file that sets the code twice is refused" -body {
    set path [file join [scratch operating-point-nominal-twice] code.spice]
    write_text $path ".param code=18\n.param code=19\n"
    nominal_code $path
} -returnCodes error -match glob -result {*sets the code 2 times, not once}

test nominal-none "a file that sets no code is refused" -body {
    set path [file join [scratch operating-point-nominal-none] code.spice]
    write_text $path "* nothing\n"
    nominal_code $path
} -returnCodes error -match glob -result {*sets the code 0 times, not once}

test nominal-past "code 32 is refused, and 31 is read" -body {
    set path [file join [scratch operating-point-nominal-past] code.spice]
    write_text $path ".param code=32\n"
    set status [catch {nominal_code $path} message]
    write_text $path ".param code=31\n"
    list $status [string match {*'32' is not a code of the bank} $message] [nominal_code $path]
} -result {1 1 31}

test nominal-garbled "a code that is not a whole number is refused" -body {
    set path [file join [scratch operating-point-nominal-garbled] code.spice]
    write_text $path ".param code=1e1\n"
    nominal_code $path
} -returnCodes error -match glob -result {*'1e1' is not a code of the bank}

test nominal-missing "a missing nominal code file is refused" -body {
    nominal_code [file join [scratch operating-point-nominal-missing] code.spice]
} -returnCodes error -match glob -result {*no such file}

test nominal-commit "a code that keeps four codes from the ends is written, and code 3 is refused and not written" -body {
    set saved $::nominal_file
    set ::nominal_file [file join [scratch operating-point-commit] code.spice]
    write_nominal $::nominal_file 18
    set first [commit_nominal 14]
    set written [nominal_code $::nominal_file]
    set second [commit_nominal 3]
    set kept [nominal_code $::nominal_file]
    set ::nominal_file $saved
    list $first $written $second $kept
} -result {{} 14 {{the nominal code 3 is within 4 codes of an end of the bank}} 14}

test near-middle "three codes either side of 18" -body {
    near_codes 18 3
} -result {15 16 17 18 19 20 21}

test near-ends "the codes stop at either end of the bank" -body {
    list [near_codes 1 3] [near_codes 30 3]
} -result {{0 1 2 3 4} {27 28 29 30 31}}

test beyond-low "a pick at the lowest code run asks for the codes below it, down to code 0" -body {
    list [beyond 15 {15 16 17 18 19 20 21} 3] [beyond 1 {1 2 3} 3] [beyond 0 {0 1 2} 3]
} -result {{12 13 14} 0 {}}

test beyond-none "no pick asks for the codes above the highest run, up to code 31" -body {
    list [beyond "" {15 16 17 18 19 20 21} 3] [beyond "" {28 29 30} 3] [beyond "" {29 30 31} 3]
} -result {{22 23 24} 31 {}}

test beyond-inside "a pick above the lowest code run asks for nothing, at either end" -body {
    list [beyond 16 {15 16 17 18 19 20 21} 3] [beyond 21 {15 16 17 18 19 20 21} 3]
} -result {{} {}}

test deck-stamp "a deck with the monitor's lines is stamped by the deck it was made from" -body {
    set folder [scratch operating-point-stamp]
    write_text [file join $folder plain.sp] "plain\n"
    write_text [file join $folder lines.sp] "with lines\n"
    write_text [file join $folder lines.sp.base] "made from\n"
    list [deck_stamp [file join $folder plain.sp]] [deck_stamp [file join $folder lines.sp]]
} -result [list "plain\n" [list "made from\n" stress]]

test deck-driver "the driver key names the cell of both branch drivers" -body {
    set text [read_text [file join $root [op_deck driven {driver drv_try}]]]
    list [regexp -all -line {^Xdrv[pn] .* drv_try$} $text] [regexp -all -line {^Xdrv[pn] .* drv_pa$} $text]
} -result {2 0}

test deck-stress-window "the deck names the stress monitor's window, the measured window itself" -body {
    set text [read_text $::template]
    list [regexp -line {^let stress_from = window_start$} $text] [regexp -line {^let stress_to = finish$} $text]
} -result {1 1}

test deck-feed-rppd "the feed resistors become rppd of the given width" -body {
    set text [read_text [file join $root [op_deck fed {feed 60}]]]
    list [regexp -line {^Rfeed} $text] [regexp -all -line {^Xfeed[pn] vpa f[pn] 0 rppd w=60u l=0.5u$} $text]
} -result {0 2}

test deck-twice "a parameter given twice in the deck is refused" -body {
    set saved $::template
    set ::template [file join [scratch operating-point-twice] template.sp]
    write_text $::template [string map {".param lchoke=8n" ".param ltank=9n\n.param lchoke=8n"} [read_text $saved]]
    set status [catch {op_deck twice {ltank 10n}} message]
    set ::template $saved
    list $status $message
} -result {1 {operating_point_tran.sp has 2 lines that set ltank, not one}}

# the post passes the deck's crest time on to fft.py: a sine that crests at
# a quarter period reads no lead against it
test post-crest "a deck that names crest_ref gets the fundamental's lead" -body {
    set folder [scratch operating-point-post]
    set period [expr {1 / 2.45e9}]
    set lines {}
    for {set k 0} {$k <= 256} {incr k} {
        set time [expr {$k * $period / 64}]
        lappend lines [format "%.12e %.12e" $time [expr {sin(2 * acos(-1) * $time / $period)}]]
    }
    write_text [file join $folder load.txt] [join $lines \n]\n
    post_spectrum $folder [dict create pvpa_mw 10 window_start 0 window_periods 4 crest_ref [expr {0.25 * $period}]]
} -match regexp -output {(?n)^lead_deg = -?0\.0000$}


# wiring estimate, 141 um by 6 um: 846 um2 at 3.233 aF and 294 um at
# 31.175 aF give 11.90 fF, doubled for the nets beside it
test wiring-hand "the estimate is twice the bus's area and perimeter terms" -body {
    near [wiring_estimate 141 6 3.233 31.175] 23.801 0.001
} -result 1

test wiring-zero "a bus of no width is refused" -body {
    wiring_estimate 141 0 3.233 31.175
} -returnCodes error -result {the wiring estimate needs positive sizes, not 0}

test wiring-word "a size that is not a number is refused" -body {
    wiring_estimate 141 six 3.233 31.175
} -returnCodes error -result {wiring 'six' is not a number}

# spice values
test spice-values "suffixes scale and a bare number stands" -body {
    list [near [spice_value 11.5n] 11.5e-9 1e-20] [near [spice_value 24f] 24e-15 1e-25] [spice_value 0.3]
} -result {1 1 0.3}

test spice-garbled "an unknown suffix and a bare suffix are refused" -body {
    list [catch {spice_value 3x} one] $one [catch {spice_value n} two] $two
} -result {1 {'3x' is not a spice value} 1 {'n' is not a spice value}}

# tank budget, 11.5 nH beside 6.5 nH: 4.1528 nH, 1 / (w0^2 L) = 1016.18 fF,
# w0 rl C = 1.5643 and 1 / (w0 rl) = 649.61 fF
test budget-hand "the chosen tank's inductance, resonant capacitance and loaded q" -body {
    set budget [tank_budget 11.5n 6.5n {devices 974.8 wiring 23.8 bank 343.0}]
    list [near [dict get $budget leff_nh] 4.1528 1e-4] [near [dict get $budget resonant_ff] 1016.18 0.01] \
        [near [dict get $budget ql] 1.5643 1e-4] [near [dict get $budget unit_ff] 649.61 0.01] \
        [near [dict get $budget sum_ff] 1341.6 1e-9]
} -result {1 1 1 1 1}

test budget-zero "a choke of no inductance is refused" -body {
    tank_budget 11.5n 0n {devices 974.8}
} -returnCodes error -result {the tank needs positive inductors, not 1.15e-8 and 0.0}

test budget-garbled "a part that is not a number is refused" -body {
    tank_budget 11.5n 6.5n {devices 97x.8}
} -returnCodes error -result {devices '97x.8' is not a number}

# the bank bench's codes
proc bank_log {count} {
    set lines {"vth_v = 0.45"}
    for {set code 0} {$code < $count} {incr code} {
        lappend lines "code_c_ff = [expr {290.0 + 3.4 * $code}]" "code_q = 100"
    }
    return [join $lines \n]
}

test bank-codes "32 capacitances are read in code order" -body {
    set values [bank_codes test [bank_log 32]]
    list [llength $values] [lindex $values 0] [lindex $values 31]
} -result {32 290.0 395.4}

test bank-short "31 capacitances are refused" -body {
    bank_codes test [bank_log 31]
} -returnCodes error -result {test printed 31 values of code_c_ff, not 32}

test bank-garbled "a capacitance that is not a number is refused" -body {
    bank_codes test [string map {"code_c_ff = 293.4" "code_c_ff = 293.4fF"} [bank_log 32]]
} -returnCodes error -result {test code_c_ff '293.4fF' is not a number}

test bank-long "33 capacitances are refused" -body {
    bank_codes test [bank_log 33]
} -returnCodes error -result {test printed 33 values of code_c_ff, not 32}

# the drain charge study's table
test charge-read "the 560 um device at tt is read from the committed table" -body {
    drain_capacitance [file join $root study drain_charge.txt] 560 tt
} -result 974.8

test charge-twice "a table with two rows of one width and corner is refused" -body {
    drain_capacitance [case operating_point/charge_twice.txt] 560 tt
} -returnCodes error -match glob -result {*has 2 rows of 560 um at tt, not one}

test charge-none "a width the table lacks is refused" -body {
    drain_capacitance [file join $root study drain_charge.txt] 600 tt
} -returnCodes error -match glob -result {*has 0 rows of 600 um at tt, not one}

test charge-garbled "a capacitance that is not a number is refused" -body {
    drain_capacitance [case operating_point/charge_garbled.txt] 560 tt
} -returnCodes error -match glob -result {*c_device '97x.8' is not a number}

test charge-missing "a missing table is refused" -body {
    drain_capacitance [case operating_point/none.txt] 560 tt
} -returnCodes error -match glob -result {*none.txt: no such file}

# the deck on stand-ins: each gate follows its lo, which crosses half the
# rail 20 ps into each edge, so the p branch is off from 12.5 periods and
# 20 ps to 13 periods and 20 ps, and its middle is 12.75 periods and 20 ps;
# the chokes' 12.315 ohm at dc drop half the feed current each
proc standin_deck {tag changes} {
    set ::work [scratch operating-point-$tag]
    set path [op_deck $tag $changes]
    bench_deck [file join $::root $path] $tag [list ".param vdd=1.2 vpa=0.6" [list .include [case operating_point/standin.spice]]]
}

set plain [standin_deck plain {}]

test deck-crest "the crest's reference is the middle of the p branch's off time" -body {
    near [figure $plain crest_ref] [expr {12.75 / 2.45e9 + 20e-12}] 0.1e-12
} -result 1

test deck-feed "the feed current times vpa is the power from vpa" -body {
    near [expr {0.6 * [figure $plain ifeed_ma]}] [figure $plain pvpa_mw] 0.001
} -result 1

test deck-mean "the mean drain is vpa less half the feed current through a choke's dc resistance" -body {
    set drop [expr {[figure $plain ifeed_ma] / 2000.0 * 2 * acos(-1) * 2.45e9 * 8e-9 / 10}]
    near [figure $plain vmean_v] [expr {0.6 - $drop}] 0.001
} -result 1

# the choke without dc resistance: 1 V through 1 ohm into it draws 1 A at dc,
# and at f0 its series resistance is 12.315 ohm times 100 / 101
proc nodc_log {} {
    set path [file join [scratch operating-point-nodc-model] model.sp]
    write_text $path [join [list "* choke model" "V1 a 0 dc 1 ac 1" "R1 a b 1" "Xc b 0 ind_nodc l=8n" \
        [string trim $::nodc_model] ".control" "op" "let idc = -i(v1)" "echo \"idc = \$&idc\"" \
        "ac lin 1 2.45g 2.45g" "let z = v(b) / (-i(v1))" "let rf = real(z)" "echo \"rf = \$&rf\"" ".endc" ".end"] \n]
    bench_deck $path model {}
}

set model [nodc_log]

test nodc-dc "the choke without dc resistance passes 1 A from 1 V through 1 ohm" -body {
    near [figure $model idc] 1.0 1e-6
} -result 1

test nodc-rf "the choke without dc resistance keeps its loss at f0 within 1 %" -body {
    near [figure $model rf] [expr {6.283185307179586 * 2.45e9 * 8e-9 / 10 * 100 / 101}] 0.01
} -result 1

test deck-nodc-count "a deck without two chokes is refused" -body {
    set saved $::template
    set ::template [file join [scratch operating-point-one-choke] template.sp]
    write_text $::template [regsub -line {^Xchoken .*$} [read_text $saved] {}]
    set status [catch {op_deck one {nodc 1}} message]
    set ::template $saved
    list $status $message
} -result {1 {operating_point_tran.sp does not have two chokes}}

test deck-parameter "a parameter the deck lacks is refused" -body {
    op_deck bad {lfeed 3n}
} -returnCodes error -result {operating_point_tran.sp has 0 lines that set lfeed, not one}


# the widths at equal tuning
source [file join $root lib driver.tcl]

proc sizing_table {lines} {
    set path [file join [scratch operating-point-centred] switch_sizing.txt]
    write_text $path [join $lines \n]\n
    return $path
}

test centred-read "the marked driver of each width is read, and an unmarked one is not" -body {
    set path [sizing_table {
        "* c420_t6.0_r2.5_s1.5        +0.59"
        "  c420_t4.0_r2.5_s1.5        +0.72"
        "* c700_t4.0_r3.0_s1.5        +0.35"}]
    centred_drivers $path {420 700}
} -result {420 {taper 6.0 ratio 2.5 series_in 1.5} 700 {taper 4.0 ratio 3.0 series_in 1.5}}

test centred-committed "the committed sizing table gives the three widths' drivers" -body {
    centred_drivers [file join $root study switch_sizing.txt] {420 560 700}
} -result {420 {taper 6.0 ratio 2.5 series_in 1.5} 560 {taper 4.0 ratio 3.0 series_in 2.0} 700 {taper 4.0 ratio 3.0 series_in 1.5}}

test centred-twice "two marked drivers of one width are refused" -body {
    centred_drivers [sizing_table {"* c420_t6.0_r2.5_s1.5 +0.59" "* c420_t4.0_r2.5_s1.5 +0.72"}] {420}
} -returnCodes error -match glob -result {*marks two centred drivers at 420 um}

test centred-none "a width without a marked driver is refused" -body {
    centred_drivers [sizing_table {"* c420_t6.0_r2.5_s1.5 +0.59"}] {420 700}
} -returnCodes error -match glob -result {*marks no centred driver at 700 um}

test centred-garbled "a marked driver with a garbled taper is refused" -body {
    centred_drivers [sizing_table {"* c420_t6.x_r2.5_s1.5 +0.59"}] {420}
} -returnCodes error -result {the centred driver at 420 um '6.x' is not a number}

test centred-missing "a missing sizing table is refused" -body {
    centred_drivers [file join $root build tests none switch_sizing.txt] {420}
} -returnCodes error -match glob -result {*: no such file}

test deck-width "the width key puts fourteen stacks of that width in" -body {
    set text [read_text [file join $root [op_deck wide {width 700}]]]
    list [regexp -all -line {^X[pn][1-7] .* stack_700$} $text] [regexp -all -line {stack_560} $text]
} -result {14 0}

test deck-plan "the plan key puts the generator's plan in as both branches' driver" -body {
    set text [read_text [file join $root [op_deck planned [list plan [driver_parameters 420 {taper 6.0 ratio 2.5 series_in 1.5}]]]]]
    list [regexp -all -line {^Xdrv[pn] .* drv_plan$} $text] [regexp -line {^\.subckt drv_plan in force out vdd vss$} $text] \
        [regexp -line {^XN\d+ out n1 vss vss sg13_lv_nmos w=36u l=0.13u ng=6$} $text]
} -result {2 1 1}

test deck-plan-cell "a plan and a driver cell together are refused" -body {
    op_deck both [list driver drv_try plan [driver_parameters 420 {}]]
} -returnCodes error -result {a deck takes a driver cell or a plan, not both}

proc width_run {vpair pout eff} {
    dict create vpair_drain_v $vpair pout_dbm $pout drain_eff_pct $eff
}

test width-crossing "the bound is taken on the stacks' worst pair off the gate, the points in either order" -body {
    set one [dict create tt [dict create 0.20p [width_run 0 8.2 48.0] 0.28p [width_run 0 8.0 47.0]] \
        ff_cold [dict create 0.20p [width_run 1.31 0 0] 0.28p [width_run 1.29 0 0]]]
    set two [dict create tt [dict create 0.28p [width_run 0 8.0 47.0] 0.20p [width_run 0 8.2 48.0]] \
        ff_cold [dict create 0.28p [width_run 1.29 0 0] 0.20p [width_run 1.31 0 0]]]
    set a [width_crossing $one]
    set b [width_crossing $two]
    list [near [dict get $a c] 0.24 1e-9] [near [dict get $a pout] 8.1 1e-9] [near [dict get $b c] 0.24 1e-9] [near [dict get $b eff] 47.5 1e-9]
} -result {1 1 1 1}

test width-crossing-pair "a run without the stacks' worst pair is refused" -body {
    width_crossing [dict create tt [dict create 0.20p [width_run 0 8.2 48.0]] ff_cold [dict create 0.20p {vpeak_v 1.3}]]
} -returnCodes error -result {ff_cold with 0.20p printed no vpair_drain_v}

test width-crossing-tt "a capacitance run at ff_cold and not at tt is refused" -body {
    width_crossing [dict create tt {} ff_cold [dict create 0.20p [width_run 1.31 0 0]]]
} -returnCodes error -result {no run at tt with 0.20p}

test width-beyond "off the grid the next capacitances go down to above zero, or up" -body {
    list [width_beyond below {0.28p 0.20p} 0.08 2] [width_beyond below {0.10p 0.20p} 0.08 2] [width_beyond above {0.60p 0.20p} 0.08 2]
} -result {{0.12p 0.04p} 0.02p {0.68p 0.76p}}

test width-beyond-side "a side that is neither below nor above is refused" -body {
    width_beyond inside {0.20p} 0.08 2
} -returnCodes error -result {'inside' is not a side of the grid}

# 14 nH beside 8 nH is 5.091 nH, 78.37 ohm at 2.45 GHz, and 10.5 nH beside
# 6.5 nH is 4.015 nH, 61.80 ohm; 14 nH beside twice 8 nH, the form that the
# sizing once quoted, reads 0.870
test loaded-q-hand "the loaded q is the load over the reactance of the tank beside one choke" -body {
    lmap pair {{14n 8n} {10.5n 6.5n} {14n 16n}} expected {1.2760 1.6181 0.8700} {
        near [dict get [tank_budget {*}$pair {}] ql] $expected 0.0005
    }
} -result {1 1 1}

# the tank budget's rule
test shifted-hand "half the wiring's 23.8 fF at 3 fF a code moves the pick four codes up" -body {
    list [shifted_codes 14 23.8 0.5 3.0 1] [shifted_codes 14 23.8 1.5 3.0 1] [shifted_codes 30 23.8 0.5 3.0 1]
} -result {{17 18 19} {9 10 11} {30 31}}

test shifted-step "a bank step of zero or a garbled scale is refused" -body {
    list [catch {shifted_codes 14 23.8 0.5 0 1} one] $one [catch {shifted_codes 14 23.8 half 3.0 1} two] $two
} -result {1 {a bank step of 0 fF moves nothing} 1 {the shift 'half' is not a number}}

test lowest-valid "the lowest code within the bound is picked, in either order" -body {
    set results [dict create 19 {vpair_v 1.2980} 17 {vpair_v 1.3001} 18 {vpair_v 1.3000}]
    list [lowest_valid $results 1.3] [lowest_valid [dict create 18 {vpair_v 1.3000} 19 {vpair_v 1.2980} 17 {vpair_v 1.3001}] 1.3]
} -result {18 18}

test lowest-valid-none "no code within the bound picks none" -body {
    lowest_valid [dict create 9 {vpair_v 1.3002} 10 {vpair_v 1.3001}] 1.3
} -result {}

test lowest-valid-garbled "a missing or garbled worst pair is refused" -body {
    list [catch {lowest_valid [dict create 9 {vpeak_v 1.2}] 1.3} one] $one [catch {lowest_valid [dict create 9 {vpair_v 1.2V}] 1.3} two] $two
} -result {1 {code 9 at ff_cold printed no vpair_v} 1 {vpair_v '1.2V' is not a number}}


# the post's pair figures on stand-in peaks, greatest first
proc peak {value device pair nets {others {}}} {
    dict create peak $value device $device pair $pair nets $nets names [concat [list [list $device $pair]] $others]
}

test pairs-drain "the stacks' worst pair off the switch gate, the drivers' and the deck's" -body {
    set peaks [list [peak 1.2913 xp1.x1 g-b {xp1.g__label3xt0 xp1.b__label5xt6}] \
        [peak 1.2800 xdrvp.x4 d-s {gp 0}] \
        [peak 1.2600 xn1.x0 g-s {gn 0}] \
        [peak 1.2405 xp1.x2 d-b {xp1.d__label0xt2 xp1.b__label5xt0}] \
        [peak 1.1000 xn2.x2 d-b {xn2.d__label0xt1 xn2.b__label5xt0}]]
    lrange [pair_figures $peaks] 0 2
} -result {{vpair_v = 1.2913} {vpair_driver_v = 1.2800} {vpair_drain_v = 1.2405}}

test pairs-shared "a pair across a driver and a stack counts for the driver too" -body {
    set peaks [list [peak 1.2900 xp1.x1 g-s {gp 0} {{xdrvp.x4 d-s}}] [peak 1.2000 xp1.x2 d-b {dp 0}]]
    lrange [pair_figures $peaks] 0 2
} -result {{vpair_v = 1.2900} {vpair_driver_v = 1.2900} {vpair_drain_v = 1.2000}}

test pairs-worst "the ten worst lines follow the figures" -body {
    set lines [pair_figures [list [peak 1.2 xp1.x2 d-b {dp 0}]]]
    list [llength $lines] [lindex $lines end]
} -result {3 {worst 1 1.2000 V at xp1.x2 d-b, nets dp and 0}}

test pairs-none "no watched pair is refused" -body {
    pair_figures {}
} -returnCodes error -result {no device pair was watched}

cleanupTests
