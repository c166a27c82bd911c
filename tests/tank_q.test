source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root study tank_q.tcl]

proc tank_q {args} {
    set status [catch {exec tclsh [file join $::root study tank_q.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc last_figure {args} {
    lassign [tank_q {*}$args] status line
    if {$status || ![regexp {^drain_eff_pct = (\S+)$} $line -> value]} {
        error "tank_q $args ended with: $line"
    }
    return $value
}

# QU 10, QL 2, worked term by term: Re{Z_k}/RL / k^2 is 0.834483, 0.0038504,
# 0.00043272, 0.00010837 and 0.000039035 for k = 1 to 9, and the tail is
# about (1 / QL^2) sum 1/k^4 over k >= 11, 0.00004; the load's share is
# 101 / 145 = 0.696552, so 0.696552 / 0.838953 = 83.03 %
test hand-point "QU 10 and QL 2 give the hand value of 83.03 %" -body {
    expr {abs([last_figure point 10 2] - 83.03) < 0.01}
} -result 1

# QU 5 and QL 5, worked term by term: Re{Z_k}/RL / k^2 is 0.504950,
# 0.00068860, 0.000072073, 0.000017699 and 0.0000063238 for k = 1 to 9, and
# the tail is about (1 / QL^2) sum 1/k^4 over k >= 11, 0.0000065; the load's
# share is 26 / 101 = 0.257426, so 0.257426 / 0.505742 = 50.90 %
test hand-equal "QU 5 and QL 5 give the hand value of 50.90 %" -body {
    expr {abs([last_figure point 5 5] - 50.90) < 0.01}
} -result 1

# QU 5 and QL 7, worked term by term: Re{Z_k}/RL / k^2 is 0.420690,
# 0.00036645, 0.000037370, 0.0000091061 and 0.0000032430 for k = 1 to 9, and
# the tail is about 0.0000033; the load's share is 26 / 145 = 0.179310, so
# 0.179310 / 0.421109 = 42.58 %
test hand-above "QU 5 and QL 7 give the hand value of 42.58 %" -body {
    expr {abs([last_figure point 5 7] - 42.58) < 0.01}
} -result 1

foreach {name arguments pattern} {
    ql-zero       {point 10 0}      {loaded Q must be above zero*}
    ql-negative   {point 10 -0.5}   {loaded Q must be above zero*}
    qu-zero       {point 0 1}       {inductor Q must be above zero*}
    qu-negative   {point -5 1}      {inductor Q must be above zero*}
    garbled-ql    {point 10 2x}     {loaded Q '2x' is not a number}
    garbled-qu    {point ten 2}     {inductor Q 'ten' is not a number}
    not-a-number  {point 10 nan}    {loaded Q 'nan' is not a number}
    infinite      {point inf 2}     {inductor Q 'inf' is not a number}
    too-few       {point 10}        {usage:*}
    too-many      {point 10 2 3}    {usage:*}
    no-mode       {}                {usage:*}
    unknown-mode  {plot}            {usage:*}
} {
    test refuse-$name "tank_q.tcl $arguments fails" -body {
        lassign [tank_q {*}$arguments] status line
        list $status [string match "tank_q: $pattern" $line]
    } -result {1 1}
}

# the lossy form at a very high QU is the dissertation's lossless form
test lossless-limit "QU of 1e8 gives the lossless inductor's efficiency" -body {
    set differences [lmap ql {0.5 1 2 5} {expr {abs([efficiency 1e8 $ql] - [ideal_efficiency $ql]) < 1e-4}}]
} -result {1 1 1 1}

test lossless-rises "with a lossless inductor, efficiency rises with QL" -body {
    expr {[ideal_efficiency 0.5] < [ideal_efficiency 1] && [ideal_efficiency 1] < [ideal_efficiency 2]}
} -result 1

# the text: a lower QL is beneficial with a lossy inductor
test lossy-falls "with QU 5 and 10, efficiency falls as QL rises from 0.5" -body {
    lmap qu {5 10} {
        set values [lmap ql {0.5 1 2 3 4} {efficiency $qu $ql}]
        expr {$values eq [lsort -real -decreasing $values]}
    }
} -result {1 1}

test qu-rises "efficiency and the fundamental load rise with QU, in either order of QU" -body {
    list [expr {[efficiency 5 2] < [efficiency 10 2] && [efficiency 10 2] < [efficiency 20 2]}] \
        [expr {[tank_real 20 2 1] > [tank_real 10 2 1] && [tank_real 10 2 1] > [tank_real 5 2 1]}]
} -result {1 1}

test re-falls "the real part of the tank at f0 falls as QL rises" -body {
    expr {[tank_real 10 1 1] > [tank_real 10 2 1] && [tank_real 10 2 1] > [tank_real 10 4 1]}
} -result 1

# the text puts at least 97 % of the power at the fundamental for low QL and QU
test fundamental-share "QU 5 puts 98.1 % at the fundamental at QL 1 and 94.9 % at QL 0.5" -body {
    list [format %.1f [fundamental_share 5 1]] [format %.1f [fundamental_share 5 0.5]]
} -result {98.1 94.9}

test table-current "the committed table and plot script are what the generator writes" -body {
    set folder [scratch tank_q]
    lassign [tank_q table $folder] status line
    set same {}
    foreach name {tank_q.txt tank_q.gp} {
        set handle [open [file join $folder $name]]
        set written [read $handle]
        close $handle
        set handle [open [file join $root study $name]]
        set committed [read $handle]
        close $handle
        lappend same [expr {$written eq $committed}]
    }
    list $status {*}$same
} -result {0 1 1}

test table-complete "the table has an efficiency for every QU at every QL" -body {
    set handle [open [file join $root study tank_q.txt]]
    set rows [lsearch -all -inline -not -regexp [split [string trim [read $handle]] \n] {^#}]
    close $handle
    set complete [expr {[llength $rows] == [llength $table_loaded_q]}]
    foreach row $rows ql $table_loaded_q {
        set fields [split $row]
        if {[llength $fields] != [llength $table_inductor_q] + 2 || [lindex $fields 0] != $ql} {
            set complete 0
            continue
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
                set complete 0
            }
        }
    }
    set complete
} -result 1

cleanupTests
