source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench picker.tcl]

set limits {pout_min 8 vpeak_max 1.3 err_max 0.2}

proc point {name eff pout vpeak err} {
    dict create name $name eff $eff pout $pout vpeak $vpeak err $err
}

# bank codes 6 to 10: efficiency and peak rise together, and code 6 is 0.06 V
# over the bound
set codes [list \
    [point 6 68.3 8.04 1.36 0.14] \
    [point 7 67.0 8.21 1.29 -0.11] \
    [point 8 65.4 8.37 1.22 0.08] \
    [point 9 63.5 8.51 1.15 0.06] \
    [point 10 61.2 8.62 1.08 0.04]]

# exit status and output of a run of the script
proc picker {args} {
    set status [catch {exec tclsh [file join $::root bench picker.tcl] {*}$args 2>@1} output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : $kind}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

test picker-peak-bound "the most efficient code breaks the peak bound, so the next is picked, in both orders" -body {
    list [pick_point $codes $limits] [pick_point [lreverse $codes] $limits]
} -result {7 7}

test picker-efficiency "of two qualifying points the more efficient is picked, in both orders" -body {
    set points [list [point 700f 62.0 8.4 1.1 0.05] [point 690f 66.5 8.2 1.2 0.1]]
    list [pick_point $points $limits] [pick_point [lreverse $points] $limits]
} -result {690f 690f}

# each list holds pout, vpeak and err of a point inside the limits, then of a
# more efficient point 0.001 past the limit or exactly at it
foreach {limit past at} {
    pout-floor  {8.0 1.2 0.1 7.999 1.2 0.1}     {8.0 1.2 0.1 8 1.2 0.1}
    vpeak-bound {8.5 1.2 0.1 8.5 1.301 0.1}     {8.5 1.2 0.1 8.5 1.3 0.1}
    err-high    {8.5 1.2 0.1 8.5 1.2 0.201}     {8.5 1.2 0.1 8.5 1.2 0.2}
    err-low     {8.5 1.2 0.1 8.5 1.2 -0.201}    {8.5 1.2 0.1 8.5 1.2 -0.2}
} {
    test picker-$limit "a point 0.001 past the [string map {- " "} $limit] is left out and one exactly at it is kept" -body {
        set picks {}
        foreach values [list $past $at] label {past at} {
            lassign $values pout vpeak err edge_pout edge_vpeak edge_err
            set points [list [point inside 60.0 $pout $vpeak $err] [point $label 70.0 $edge_pout $edge_vpeak $edge_err]]
            lappend picks [pick_point $points $limits]
        }
        set picks
    } -result {inside at}
}

test picker-equal-efficiency "of two equally efficient points the lower peak is picked, in both orders" -body {
    set points [list [point high 65.0 8.3 1.25 0.1] [point low 65.0 8.3 1.18 0.1]]
    list [pick_point $points $limits] [pick_point [lreverse $points] $limits]
} -result {low low}

test picker-equal-both "of two points equal in efficiency and peak the first listed is picked" -body {
    set points [list [point first 65.0 8.3 1.2 0.1] [point second 65.0 8.5 1.2 -0.1]]
    list [pick_point $points $limits] [pick_point [lreverse $points] $limits]
} -result {first second}

test picker-none "no point qualifies, so the pick is empty" -body {
    pick_point [list [point 6 68.3 8.04 1.36 0.14] [point 11 58.0 7.9 1.0 0.02] [point 12 55.0 8.7 0.95 0.3]] $limits
} -result {}

test picker-extra-keys "keys beyond the five are ignored" -body {
    pick_point [list [dict create name 7 cap_ff 699.3 eff 67.0 pout 8.21 vpeak 1.29 err -0.11]] $limits
} -result 7

test picker-leading-zero-eff "an efficiency of 067 is read as 67, not octal 55, so code 7 is picked over 65.4, in both orders" -body {
    set points [list [point 7 067 8.21 1.29 -0.11] [point 8 65.4 8.37 1.22 0.08]]
    list [pick_point $points $limits] [pick_point [lreverse $points] $limits]
} -result {7 7}

test picker-leading-zero-floor "a power of 08.999 is left out at a 9 dBm floor and one of 09 is kept" -body {
    set picks {}
    foreach edge_pout {08.999 09} label {past at} {
        set points [list [point inside 60.0 9.5 1.2 0.1] [point $label 70.0 $edge_pout 1.2 0.1]]
        lappend picks [pick_point $points {pout_min 9 vpeak_max 1.3 err_max 0.2}]
    }
    set picks
} -result {inside at}

test picker-leading-zero-limit "a floor of 010 is read as 10 dBm" -body {
    set points [list [point 6 68.3 9.999 1.22 0.08] [point 7 67.0 10 1.29 -0.11]]
    pick_point $points {pout_min 010 vpeak_max 1.3 err_max 0.2}
} -result 7

# refusals
foreach {name points limits_used pattern} [list \
    empty-list      {} $limits {no points to pick from} \
    not-dict        [list [point 7 67.0 8.21 1.29 -0.11] {a b c}] $limits {point 2 'a b c' is not a dict} \
    missing-name    [list [dict create eff 67.0 pout 8.21 vpeak 1.29 err 0.1]] $limits {point 1 has no name} \
    missing-key     [list [dict create name 7 eff 67.0 pout 8.21 err 0.1]] $limits {point 7 has no vpeak} \
    not-number      [list [point 7 67.0 8.21 1.29V 0.1]] $limits {point 7 vpeak '1.29V' is not a number} \
    nan             [list [point 7 nan 8.21 1.29 0.1]] $limits {point 7 eff 'nan' is not a number} \
    infinite        [list [point 7 67.0 -inf 1.29 0.1]] $limits {point 7 pout '-inf' is not a number} \
    overflow        [list [point 7 67.0 1e400 1.29 0.1]] $limits {point 7 pout '1e400' is not a number} \
    hex             [list [point 7 0x10 8.21 1.29 0.1]] $limits {point 7 eff '0x10' is not a number} \
    binary          [list [point 7 67.0 8.21 0b1 0.1]] $limits {point 7 vpeak '0b1' is not a number} \
    octal           [list [point 7 67.0 8.21 1.29 0o7]] $limits {point 7 err '0o7' is not a number} \
    underscore      [list [point 7 1_000 8.21 1.29 0.1]] $limits {point 7 eff '1_000' is not a number} \
    leading-space   [list [point 7 67.0 { 1} 1.29 0.1]] $limits {point 7 pout ' 1' is not a number} \
    trailing-line   [list [point 7 67.0 8.21 "1.29\n" 0.1]] $limits "point 7 vpeak '1.29\n' is not a number" \
    empty-value     [list [point 7 67.0 8.21 1.29 {}]] $limits {point 7 err '' is not a number} \
    repeated-name   [list [point 7 67.0 8.21 1.29 0.1] [point 8 65.4 8.37 1.22 0.08] [point 7 66.0 8.3 1.25 0.1]] \
        $limits {point 7 is listed twice} \
    missing-limit   [list [point 7 67.0 8.21 1.29 0.1]] {pout_min 8 err_max 0.2} {limits lack vpeak_max} \
    limit-word      [list [point 7 67.0 8.21 1.29 0.1]] {pout_min 8 vpeak_max high err_max 0.2} \
        {limit vpeak_max 'high' is not a number} \
    limit-hex       [list [point 7 67.0 8.21 1.29 0.1]] {pout_min 0x10 vpeak_max 1.3 err_max 0.2} \
        {limit pout_min '0x10' is not a number} \
    negative-err    [list [point 7 67.0 8.21 1.29 0.1]] {pout_min 8 vpeak_max 1.3 err_max -0.2} \
        {limit err_max -0.2 is negative}] {
    test picker-refuse-$name "pick_point refuses: $pattern" -body {
        pick_point $points $limits_used
    } -returnCodes error -result $pattern
}

# script form
set options {--pout-min 8 --vpeak-max 1.3 --err-max 0.2}

test picker-script "the good table picks code 7" -body {
    picker [case picker/good.txt] {*}$options
} -result {0 {pick = 7}}

test picker-script-none "the good table with a 9 dBm floor picks none" -body {
    picker [case picker/good.txt] --pout-min 9 --vpeak-max 1.3 --err-max 0.2
} -result {0 {pick = none}}

test picker-script-leading-zero-eff "a table with code 7 at 067 and code 8 at 65.4 picks 7, in both orders" -body {
    list [picker [case picker/leading_zero_eff.txt] {*}$options] [picker [case picker/leading_zero_eff_reversed.txt] {*}$options]
} -result {{0 {pick = 7}} {0 {pick = 7}}}

test picker-script-leading-zero-pout "a power of 010 is kept at a 9 dBm floor and one of 08.999 is left out" -body {
    picker [case picker/leading_zero_pout.txt] --pout-min 9 --vpeak-max 1.3 --err-max 0.2
} -result {0 {pick = 7}}

test picker-script-leading-zero-option "a floor given as 067 is read as 67 dBm" -body {
    picker [case picker/floor_67.txt] --pout-min 067 --vpeak-max 1.3 --err-max 0.2
} -result {0 {pick = 7}}

foreach {name arguments pattern} [list \
    missing-column  [list [case picker/missing_column.txt] {*}$options]     {picker: *missing_column.txt:1: no column vpeak} \
    short-row       [list [case picker/short_row.txt] {*}$options]          {picker: *short_row.txt:3: expected 5 columns, got 4} \
    bad-number      [list [case picker/bad_number.txt] {*}$options]         {picker: *bad_number.txt:3: vpeak '1.29V' is not a number} \
    missing-file    [list [case picker/nowhere.txt] {*}$options]            {picker: *nowhere.txt: no such file} \
    missing-option  [list [case picker/good.txt] --pout-min 8 --err-max 0.2] {picker: --vpeak-max is missing*usage: *} \
    option-word     [list [case picker/good.txt] --pout-min 8 --vpeak-max 1.3 --err-max tight] {picker: --err-max 'tight' is not a number} \
    hex-field       [list [case picker/hex.txt] {*}$options]                {picker: *hex.txt:3: eff '0x10' is not a number} \
    hex-option      [list [case picker/good.txt] --pout-min 0x10 --vpeak-max 1.3 --err-max 0.2] {picker: --pout-min '0x10' is not a number} \
    empty-option    [list [case picker/good.txt] --pout-min 8 --vpeak-max {} --err-max 0.2] {picker: --vpeak-max '' is not a number} \
    unknown-option  [list [case picker/good.txt] {*}$options --corner tt]    {picker: unknown option --corner*usage: *} \
    no-file         $options                                                {picker: usage: *}] {
    test picker-script-$name "the script exits 1 on $name" -body {
        lassign [picker {*}$arguments] status output
        list $status [string match $pattern $output]
    } -result {1 1}
}

# a copy with the deliberate bug of tests/faults/retune_worst.patch, which
# the peak-bound case must catch
test picker-planted-worst "a copy that keeps the least efficient code picks 10, not 7" -body {
    set work [scratch picker-retune_worst]
    file mkdir [file join $work bench]
    file copy [file join $root bench picker.tcl] [file join $work bench picker.tcl]
    exec patch -s -d $work -p1 < [file join $root tests faults retune_worst.patch]
    set child [interp create]
    $child eval [list source [file join $work bench picker.tcl]]
    set picks [list [$child eval [list pick_point $codes $limits]] [$child eval [list pick_point [lreverse $codes] $limits]]]
    interp delete $child
    list [expr {"7" in $picks}] $picks
} -result {0 {10 10}}

cleanupTests
