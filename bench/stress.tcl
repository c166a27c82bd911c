# usage: tclsh bench/stress.tcl DECK

namespace eval stress {
    # terminals of each device, in the kit's order
    variable terminals {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        cap_cmim {plus minus}
        rppd {1 2 bn}
        rsil {1 2 bn}
        rhigh {1 2 bn}
    }
}

# logical lines of spice text, each with the number of its first line;
# continuations are joined, comments and blank lines dropped
proc stress::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "line $number continues no line"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

proc stress::words {text} {
    return [regexp -all -inline {\S+} [string tolower $text]]
}

# nodes and model of an instance line: the model is the last word without =
proc stress::split_instance {words} {
    set plain [lmap word [lrange $words 1 end] {
        if {[string match *=* $word]} continue
        set word
    }]
    return [list [lrange $plain 0 end-1] [lindex $plain end]]
}

proc stress::globals {text} {
    set found {}
    foreach statement [statements $text] {
        set words [words [lindex $statement 1]]
        if {[lindex $words 0] eq ".global"} {
            lappend found {*}[lrange $words 1 end]
        }
    }
    return $found
}

# subckts of the netlist: name to ports and body lines
proc stress::cells {netlist} {
    set cells [dict create]
    set cell ""
    foreach statement [statements $netlist] {
        lassign $statement number text
        set words [words $text]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "netlist line $number: '$text' opens a subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq ""} {
                error "netlist line $number: '$text' names no subckt"
            }
            if {[dict exists $cells $cell]} {
                error "netlist line $number: subckt $cell is defined twice"
            }
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word] || $word eq "params:"} break
                set word
            }]
            dict set cells $cell [dict create ports $ports body {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq ""} {
                error "netlist line $number: .ends closes no subckt"
            }
            set cell ""
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        if {$cell eq ""} {
            error "netlist line $number: '$text' is outside every subckt"
        }
        set body [dict get $cells $cell body]
        lappend body [list $number $text $words]
        dict set cells $cell body $body
    }
    if {$cell ne ""} {
        error "netlist: subckt $cell has no .ends"
    }
    return $cells
}

# the deck's vector for a net of a cell at path, whose ports map through nets
proc stress::vector {net path nets globals} {
    if {$net in {0 gnd}} {
        return 0
    }
    if {[dict exists $nets $net]} {
        return [dict get $nets $net]
    }
    if {$net in $globals} {
        return $net
    }
    return $path.$net
}

# devices of one instance of cell, in netlist order
proc stress::walk {cells cell path nets globals trail} {
    variable terminals
    if {$cell in $trail} {
        error "subckt $cell instantiates itself through [join $trail { and }]"
    }
    lappend trail $cell
    set found {}
    foreach line [dict get $cells $cell body] {
        lassign $line number text words
        set name [lindex $words 0]
        set letter [string index $name 0]

        # extracted wiring
        if {$letter in {r c}} {
            continue
        }

        lassign [split_instance $words] nodes model
        set vectors [lmap node $nodes {vector $node $path $nets $globals}]
        if {$letter eq "m"} {
            set ends {d g s b}
        } elseif {$letter eq "x" && [dict exists $terminals $model]} {
            set ends [dict get $terminals $model]
        } elseif {$letter eq "x" && [dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $nodes] != [llength $ports]} {
                error "netlist line $number: '$text' gives [llength $nodes] nodes to $model, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports vector $vectors {
                dict set inner $port $vector
            }
            lappend found {*}[walk $cells $model $path.$name $inner $globals $trail]
            continue
        } else {
            error "netlist line $number: '$text' in $cell is neither a device, a subckt of the netlist nor wiring"
        }

        if {[llength $nodes] != [llength $ends]} {
            error "netlist line $number: '$text' has [llength $nodes] nodes where $model has [llength $ends] terminals"
        }
        set ties [dict create]
        foreach end $ends vector $vectors {
            dict set ties $end $vector
        }
        lappend found [dict create path $path.$name kind $model terminals $ties]
    }
    return $found
}

proc stress::devices {netlist deck} {
    set cells [cells $netlist]
    set globals [concat [globals $netlist] [globals $deck]]
    set devices {}
    set block ""
    foreach statement [statements $deck] {
        lassign $statement number text
        if {$number == 1} {
            continue
        }
        set words [words $text]
        set first [lindex $words 0]
        switch -- $first {
            .control {set block control}
            .subckt {set block subckt}
            .endc - .ends {set block ""}
        }
        if {$first eq ".end"} {
            break
        }
        if {$block ne "" || [string index $first 0] ne "x"} {
            continue
        }

        # only instances of the netlist's cells are watched
        lassign [split_instance $words] nodes model
        if {![dict exists $cells $model]} {
            continue
        }
        set ports [dict get $cells $model ports]
        if {[llength $nodes] != [llength $ports]} {
            error "deck line $number: '$text' gives [llength $nodes] nodes to $model, which has [llength $ports] ports"
        }
        set nets [dict create]
        foreach port $ports node $nodes {
            dict set nets $port [expr {$node in {0 gnd} ? 0 : $node}]
        }
        lappend devices {*}[walk $cells $model $first $nets $globals {}]
    }
    if {![llength $devices]} {
        error "the deck instantiates no device of the netlist's cells"
    }
    return $devices
}

# distinct net pairs, in netlist order; each keeps the name of every
# device and terminal pair across it
proc stress::pairs {devices} {
    set found [dict create]
    foreach device $devices {
        set ties [dict get $device terminals]
        set ends [dict keys $ties]
        for {set i 0} {$i < [llength $ends]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $ends]} {incr j} {
                set first [lindex $ends $i]
                set second [lindex $ends $j]
                set nets [list [dict get $ties $first] [dict get $ties $second]]
                if {[lindex $nets 0] eq [lindex $nets 1]} {
                    continue
                }
                set key [lsort $nets]
                if {![dict exists $found $key]} {
                    dict set found $key [dict create nets $nets names {}]
                }
                set pair [dict get $found $key]
                dict lappend pair names [list [dict get $device path] $first-$second]
                dict set found $key $pair
            }
        }
    }
    return [dict values $found]
}

proc stress::difference {nets} {
    set terms [lmap net $nets {
        if {$net eq "0"} continue
        string cat v( $net )
    }]
    if {[llength $terms] == 1} {
        return "abs([lindex $terms 0])"
    }
    return "abs([join $terms { - }])"
}

proc stress::insert {deck devices} {
    set lines [split $deck \n]
    set start [lsearch -regexp $lines {(?i)^\s*\.control\M}]
    if {$start < 0} {
        error "the deck has no .control block"
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\s*\.endc\M}]
    if {$end < 0} {
        error "the deck's .control block has no .endc"
    }
    set block [lrange $lines $start $end]
    set tran [lsearch -regexp $block {(?i)^\s*tran\M}]
    if {$tran < 0} {
        error "the deck's .control block has no tran line"
    }
    incr tran $start
    foreach name {stress_from stress_to} {
        if {[lsearch -regexp $block "(?i)^\\s*let\\s+$name\\s*="] < 0} {
            error "the deck defines no $name with let"
        }
    }

    set pairs [pairs $devices]
    set nets {}
    foreach pair $pairs {
        foreach net [dict get $pair nets] {
            if {$net ne "0" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set saves {}
    for {set i 0} {$i < [llength $nets]} {incr i 8} {
        lappend saves "save [join [lmap net [lrange $nets $i [expr {$i + 7}]] {string cat v( $net )}]]"
    }

    # the peaks are read in the plot of the first tran line, whatever the
    # deck runs or selects after it
    set peaks [list {setplot $stress_plot} \
        {let stress_window = (time ge stress_from) * (time le stress_to)} \
        {let stress_span = vecmax(stress_window)} \
        {echo "stress window $&stress_span"}]
    set k 0
    foreach pair $pairs {
        incr k
        lappend peaks "let stress_$k = vecmax([difference [dict get $pair nets]] * stress_window)"
        lappend peaks "echo \"stress $k \$&stress_$k\""
    }

    set lines [lreplace $lines $end $end {*}$peaks [lindex $lines $end]]
    set lines [linsert $lines [expr {$tran + 1}] {set stress_plot = $curplot}]
    set lines [linsert $lines $tran {*}$saves]
    return [join $lines \n]
}

# only plain decimals are taken, as ngspice echoes them
proc stress::decimal {value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return ""
    }
    set number [scan $value %f]
    return [expr {abs($number) == Inf ? "" : $number}]
}

proc stress::peaks {log pairs} {
    set values [dict create]
    foreach {line index value} [regexp -all -inline -line {^stress (\S+)(.*)$} $log] {
        set value [string trim $value]
        if {$index ne "window" && !([string is digit -strict $index] && $index >= 1 && $index <= [llength $pairs])} {
            error "ngspice printed '$line', which names no pair of the monitor"
        }
        if {[dict exists $values $index]} {
            error "ngspice printed the stress $index line twice"
        }
        set number [decimal $value]
        if {$number eq ""} {
            error "ngspice printed '$line', whose value is not a number"
        }
        dict set values $index $number
    }

    if {![dict exists $values window]} {
        error "ngspice printed no stress window line"
    }
    if {[dict get $values window] == 0} {
        error "no time point of the transient lies between stress_from and stress_to"
    }

    set ranked {}
    set k 0
    foreach pair $pairs {
        incr k
        lassign [dict get $pair nets] first second
        if {![dict exists $values $k]} {
            error "ngspice printed no peak for pair $k, nets $first and $second"
        }
        lappend ranked [list [dict get $values $k] $pair]
    }

    # lsort is stable, so equal peaks stay in netlist order
    return [lmap entry [lsort -real -decreasing -index 0 $ranked] {
        lassign $entry peak pair
        lassign [lindex [dict get $pair names] 0] device ends
        dict create peak $peak device $device pair $ends nets [dict get $pair nets] names [dict get $pair names]
    }]
}

# ngspice exits with 0 after an error in a control block, so its log is read
proc stress::scan_log {log name} {
    set fault [regexp -all -inline -line -nocase {^.*(?:\merror\M|\mfailed\M|\maborted\M|timestep too small).*$} $log]
    if {[llength $fault]} {
        error "ngspice reported a fault in $name: [string trim [lindex $fault 0]]"
    }
}

# the peaks of a run folder of a deck bench whose deck carried the monitor's
# lines: the cells, the deck and the log as the sign-off left them
proc stress::folder {dir} {
    set netlist [slurp netlist [file join $dir cells.spice]]
    set deck [slurp deck [file join $dir run.sp]]
    set log [slurp "ngspice log" [file join $dir run.log]]
    scan_log $log [file join $dir run.log]
    return [peaks $log [pairs [devices $netlist $deck]]]
}

proc stress::describe {peak} {
    lassign [dict get $peak nets] first second
    return "[dict get $peak device] [dict get $peak pair], nets $first and $second"
}

proc stress::slurp {what path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "the $what $path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc stress::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh bench/stress.tcl DECK"
    }
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set deckfile [lindex $arguments 0]
    set deck [slurp deck $deckfile]
    set netlist [slurp netlist $::env(SIGNOFF_NETLIST)]
    slurp header $::env(SIGNOFF_HEADER)
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    slurp "kit's ngspice setup" $spiceinit

    set devices [devices $netlist $deck]
    set body [lrange [split [insert $deck $devices] \n] 1 end]

    # run folder
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle "* stress monitor on [file tail $deckfile]"
    puts $handle ".include [file normalize $::env(SIGNOFF_HEADER)]"
    puts $handle ".include [file normalize $::env(SIGNOFF_NETLIST)]"
    puts $handle [join $body \n]
    close $handle
    file copy -force $spiceinit [file join $dir .spiceinit]

    # the kit's .spiceinit finds its OSDI models through PDK, which may be
    # unset or name another kit
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp >run.log 2>&1} stress $dir} result options]
    if {![file exists [file join $dir run.log]]} {
        error "ngspice did not run in $dir: [lindex [split $result \n] 0]"
    }
    set log [slurp "ngspice log" [file join $dir run.log]]
    scan_log $log $dir/run.log
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        error "ngspice ended with [expr {$kind eq "CHILDSTATUS" ? "status $code" : $kind}] in $dir"
    }
    set peaks [peaks $log [pairs $devices]]

    # the deck's own figures
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value] || [decimal $value] eq ""} {
            continue
        }
        if {$name eq "vpeak_v"} {
            error "the deck prints vpeak_v, which is the monitor's own figure"
        }
        puts $line
    }

    set worst [lindex $peaks 0]
    puts [format "vpeak_v = %.4f" [dict get $worst peak]]
    puts "vpeak at [describe $worst]"
    set rank 0
    foreach peak [worst $peaks 10] {
        incr rank
        puts [format "worst %d %.4f V at %s" $rank [dict get $peak peak] [describe $peak]]
    }
}

# the net of an extracted sub-net inside the top instance, such as n1 of
# xdut.n1__label4xt3
proc stress::net {vector} {
    return [regsub {^[^.]*\.} [regsub {__[^.]*$} $vector {}] {}]
}

# the greatest peaks of distinct nets, so that the sub-nets of one pair of
# extracted nets, and the same pair in instances of one cell side by side,
# take one place of the count
proc stress::worst {peaks count} {
    set seen {}
    set found {}
    foreach peak $peaks {
        set key [lsort [lmap vector [dict get $peak nets] {net $vector}]]
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        lappend found $peak
        if {[llength $found] == $count} {
            break
        }
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: [regsub -all {\s*\n\s*} $message { }]"
        exit 1
    }
}
