# usage: tclsh study/drain_charge.tcl
# writes study/drain_charge.txt; builds the stacks that are missing in build/study/switch_sizing, runs signoff in
# build/signoff/drain_charge and the cascode alone in build/study/drain_charge

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set config study/drain_charge.toml
set out build/signoff/drain_charge
set work [file join $root build study switch_sizing]
set cascode_work [file join $root build study drain_charge]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set widths {420 560 700 840 980}
set corners {tt ss_hot ff_cold}
set peaks {1.2 1.3}
set hand_width 560
set frequency 2.45e9

# the cascode gate over vdd, as the bias divider sets it
set cascode_ratio [expr {1.0 / 1.2}]

# measured over hand for the 560 um slice at each corner. The bound was
# chosen after the clean run had been seen at 1.001 to 1.006. It fails the
# cascode gate at vdd, 1.17 at tt, which the earlier bound of 0.8 to 1.25 let pass
set bound {0.95 1.05}

# the run's midpoint less the cascode's own, in V, chosen with the bound. The
# clean run is within 5 mV and the gate at vdd is 0.16 V off
set midpoint_bound 0.05

set kit_names {toxo toxovo epsroxo lov lap dlq wot dwq cfrw swjuncap trj
    cjorbot cjorsti cjorgat vbirbot vbirsti vbirgat pbot psti pgat phigbot phigsti phiggat novo swjunasym}

# a spice number with its scale suffix
proc spice_number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# the raw values of one .model card, names in lower case
proc model_card {path model} {
    set lines [split [read_text $path] \n]
    set start [lsearch -regexp $lines "^\\.model\\s+$model\\s"]
    if {$start < 0} {
        error "$path has no model $model"
    }
    set card {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string index $line 0] ne "+"} {
            break
        }
        append card [string range $line 1 end] " "
    }
    set values [dict create]
    foreach {match name value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|[^\s']+)} $card] {
        dict set values [string tolower $name] [string trim $value ']
    }
    return $values
}

# the .param values of one section of a corner library
proc corner_section {path section} {
    set values [dict create]
    set inside 0
    set found 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.lib\\s+$section\\s*\$" $line]} {
            set inside 1
            set found 1
        } elseif {[regexp -nocase "^\\.endl\\s+$section\\s*\$" $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    if {!$found} {
        error "$path has no section $section"
    }
    return $values
}

# a model expression with every name replaced by its value
proc evaluate {text values} {
    set result ""
    set last 0
    foreach range [regexp -all -indices -inline {\m[A-Za-z_]\w*} $text] {
        lassign $range first end
        set name [string tolower [string range $text $first $end]]
        if {![dict exists $values $name]} {
            error "'$text' uses $name, which has no value"
        }
        append result [string range $text $last [expr {$first - 1}]] "([expr {double([dict get $values $name])}])"
        set last [expr {$end + 1}]
    }
    append result [string range $text $last end]
    return [expr $result]
}

# the kit's nmos terms for one instance, at a corner section of cornerMOSlv.lib
proc kit_terms {models section instance} {
    set path [file join $models sg13g2_moslv_parm.lib]
    set card [model_card $path sg13g2_lv_nmos_psp]
    set values [dict merge [corner_section [file join $models cornerMOSlv.lib] $section] $instance]
    set terms [dict create]
    foreach name $::kit_names {
        if {![dict exists $card $name]} {
            error "$path gives sg13g2_lv_nmos_psp no $name"
        }
        dict set terms $name [evaluate [dict get $card $name] $values]
    }
    if {[dict get $terms swjuncap] != 3} {
        error "the hand value takes the gate edge out of the perimeter as swjuncap 3 does, and the kit has swjuncap [dict get $terms swjuncap]"
    }
    if {[dict get $terms swjunasym] != 0} {
        error "the hand value gives the drain's overlap the source's doping novo as swjunasym 0 does, and the kit has swjunasym [dict get $terms swjunasym]"
    }
    return $terms
}

# built-in voltage and zero-bias capacitance of each junction part at a
# temperature, as juncap2 scales them from its reference temperature trj
proc junction_at {terms temp} {
    set kelvin 273.15
    set thermal [expr {1.3806505e-23 / 1.6021918e-19}]
    set reference [expr {$kelvin + [dict get $terms trj]}]
    set device [expr {$kelvin + $temp}]
    set ratio [expr {$device / $reference}]
    set phit_reference [expr {$thermal * $reference}]
    set phit [expr {$thermal * $device}]
    set gap_reference [expr {-7.02e-4 * $reference ** 2 / (1108.0 + $reference)}]
    set gap [expr {-7.02e-4 * $device ** 2 / (1108.0 + $device)}]
    set result [dict create]
    foreach part {bot sti gat} {
        set phig [dict get $terms phig$part]
        set factor [expr {$ratio ** 1.5 * exp(0.5 * (($phig + $gap_reference) / $phit_reference - ($phig + $gap) / $phit))}]
        set raw [expr {[dict get $terms vbir$part] * $ratio - 2.0 * $phit * log($factor)}]
        set vbi [expr {$raw + $phit * log(1 + exp((0.05 - $raw) / $phit))}]
        dict set result $part vbi $vbi
        dict set result $part cjo [expr {[dict get $terms cjor$part] * ([dict get $terms vbir$part] / $vbi) ** [dict get $terms p$part]}]
        dict set result $part grading [dict get $terms p$part]
    }
    return $result
}

# charge of a graded junction reverse-biased from 0 to v
proc junction_charge {cjo vbi grading v} {
    foreach value [list $cjo $vbi $grading $v] {
        if {![string is double -strict $value]} {
            error "junction: '$value' is not a number"
        }
    }
    if {$vbi <= 0 || $grading >= 1} {
        error "junction: a built-in voltage of $vbi V and grading of $grading have no charge"
    }
    return [expr {$cjo * $vbi / (1.0 - $grading) * ((1.0 + $v / $vbi) ** (1.0 - $grading) - 1.0)}]
}

# devices and capacitors of an extracted cell; a node's net is its name up to
# the first double underscore
proc netlist_parts {path} {
    set devices {}
    set capacitors {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {^X} $line] && [lindex $fields 5] eq "sg13_lv_nmos"} {
            set device [dict create name [lindex $fields 0] pre_layout 1 ng 1 m 1]
            foreach terminal {d g s b} node [lrange $fields 1 4] {
                dict set device $terminal [regsub {__.*$} $node ""]
            }
            foreach pair [lrange $fields 6 end] {
                lassign [split $pair =] key value
                dict set device [string tolower $key] [spice_number $value]
            }
            lappend devices $device
        } elseif {[regexp {^C} $line] && [llength $fields] == 4} {
            lappend capacitors [list [regsub {__.*$} [lindex $fields 1] ""] [regsub {__.*$} [lindex $fields 2] ""] \
                [spice_number [lindex $fields 3]]]
        }
    }
    if {![llength $devices]} {
        error "$path has no sg13_lv_nmos devices"
    }
    return [dict create devices $devices capacitors $capacitors]
}

# junction sizes of one terminal of a device (bottom area, sti edge and gate
# edge), and its overlap and outer fringe capacitances
proc terminal_parts {device terms terminal} {
    set epsilon 8.8541878176e-12
    dict with terms {}
    set area_key [dict get {d ad s as} $terminal]
    set area [dict get $device $area_key]
    if {$area <= 0} {
        error "[dict get $device name] has no $area_key on [dict get $device $terminal], and the kit would draw its own"
    }
    set w [dict get $device w]
    set we [expr {$w - 2.0 * $wot}]
    set we_cv [expr {$w - 2.0 * $wot + $dwq}]
    return [dict create bottom $area sti [expr {max(0.0, [dict get $device [dict get {d pd s ps} $terminal]] - $we)}] \
        gate_edge $we overlap [expr {$epsilon * $epsroxo * $we_cv * $lov / $toxovo}] fringe [expr {$cfrw * ($w + $dwq) / 1e-6}]]
}

# the voltage to which psp103 charges an overlap's capacitance at a gate to
# terminal voltage, from its closed form of the overlap's surface potential.
# It falls short of the voltage as the overlap depletes with the gate below
# the terminal, by 15 % at -0.6 V on the kit's doping
proc overlap_voltage {terms temp voltage} {
    set charge 1.6021918e-19
    set epsilon 8.8541878176e-12
    set phit [expr {1.3806505e-23 * (273.15 + $temp) / $charge}]
    set doping [expr {min(max([dict get $terms novo], 1e23), 1e27)}]
    set cox [expr {$epsilon * [dict get $terms epsroxo] / [dict get $terms toxovo]}]
    set factor [expr {sqrt(2.0 * $charge * $doping * $epsilon * 11.8 / $phit) / $cox}]
    set eps [expr {3.1 * $factor + 8.5}]
    set delta [expr {0.5 * $eps}]
    set inverse [expr {1.0 / $factor}]
    if {$inverse < 0.06} {
        set a [expr {64.0 * $inverse}]
    } elseif {$inverse <= 0.45} {
        set a [expr {22.0 * $inverse + 3.0}]
    } elseif {$inverse <= 1.6} {
        set a [expr {-7.2 * $inverse + 15.5}]
    } else {
        set a $factor
    }
    set delta1 [expr {$delta + $factor ** 2 * 0.5 - $factor * sqrt($delta + $factor ** 2 * 0.25 + $a)}]
    set xg [expr {-$voltage / $phit}]
    set smooth [expr {0.5 * ($xg + sqrt($xg ** 2 + $eps ** 2))}]
    set surface [expr {-$smooth - $factor ** 2 * 0.5 + $factor * sqrt($smooth + $factor ** 2 * 0.25 + $a) + $delta1}]
    return [expr {-$phit * ($xg + $surface)}]
}

# the drain's charge by hand from the kit's terms, in fC: the nets of swing
# rise from 0 V to their final voltages, the gates stay at their voltages in
# gates and every other net is held. channel is the charge that the
# cascode's channel gives up, in fC. m is charged through the cascode from d,
# so a capacitor from d to m holds charge that the drain's source gave to
# neither and is left out
proc hand_charge {parts models section temp swing gates channel} {
    if {![string is double -strict $channel] || $channel < 0} {
        error "the channel's charge '$channel' is not a number of fC"
    }
    set charge [dict create]
    foreach side {drain mid} {
        foreach term {bottom sti gate_edge overlap fringe wiring} {
            dict set charge ${side}_$term 0.0
        }
    }
    dict set charge channel [expr {double($channel)}]
    set inputs [dict create d {area 0.0 sti 0.0 gate_edge 0.0 overlap 0.0 fringe 0.0 wiring 0.0} \
        m {area 0.0 sti 0.0 gate_edge 0.0 overlap 0.0 fringe 0.0 wiring 0.0}]

    foreach device [dict get $parts devices] {
        if {[dict get $device ng] != 1 || [dict get $device m] != 1} {
            error "[dict get $device name] is not one finger"
        }
        set layout [dict get $device pre_layout]
        if {![info exists kit($layout)]} {
            set kit($layout) [kit_terms $models $section [dict create pre_layout $layout ng 1 rfmode 0]]
        }
        set terms $kit($layout)
        set junction [junction_at $terms $temp]
        set gate [dict get $device g]

        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {![dict exists $swing $net]} {
                continue
            }
            set side [expr {$net eq "d" ? "drain" : "mid"}]
            set v [dict get $swing $net]
            set sizes [terminal_parts $device $terms $terminal]
            foreach term {bottom sti gate_edge} part {bot sti gat} key {area sti gate_edge} {
                set size [dict get $sizes $term]
                dict with junction $part {}
                dict set charge ${side}_$term [expr {[dict get $charge ${side}_$term] + $size * [junction_charge $cjo $vbi $grading $v] * 1e15}]
                dict set inputs $net $key [expr {[dict get $inputs $net $key] + $size}]
            }
            if {[dict exists $swing $gate]} {
                continue
            }
            if {![dict exists $gates $gate]} {
                error "[dict get $device name] has its gate on $gate, which has no voltage"
            }
            set vg [dict get $gates $gate]
            set overlap [dict get $sizes overlap]
            set fringe [dict get $sizes fringe]
            set swept [expr {[overlap_voltage $terms $temp $vg] - [overlap_voltage $terms $temp [expr {$vg - $v}]]}]
            dict set charge ${side}_overlap [expr {[dict get $charge ${side}_overlap] + $overlap * $swept * 1e15}]
            dict set charge ${side}_fringe [expr {[dict get $charge ${side}_fringe] + $fringe * $v * 1e15}]
            dict set inputs $net overlap [expr {[dict get $inputs $net overlap] + $overlap * 1e15}]
            dict set inputs $net fringe [expr {[dict get $inputs $net fringe] + $fringe * 1e15}]
        }
    }

    foreach capacitor [dict get $parts capacitors] {
        lassign $capacitor one two value
        if {[dict exists $swing $one] == [dict exists $swing $two]} {
            continue
        }
        set net [expr {[dict exists $swing $one] ? $one : $two}]
        set side [expr {$net eq "d" ? "drain" : "mid"}]
        dict set charge ${side}_wiring [expr {[dict get $charge ${side}_wiring] + $value * [dict get $swing $net] * 1e15}]
        dict set inputs $net wiring [expr {[dict get $inputs $net wiring] + $value * 1e15}]
    }
    return [dict create charge $charge inputs $inputs total [tcl::mathop::+ {*}[dict values $charge]]]
}

# capacitance of one net to the held nets at 0 V, in F: its junctions at
# zero bias, the whole overlap and fringe to gates that are not in moving,
# and its wiring
proc start_capacitance {parts models section temp net moving} {
    set total 0.0
    foreach device [dict get $parts devices] {
        set layout [dict get $device pre_layout]
        if {![info exists kit($layout)]} {
            set kit($layout) [kit_terms $models $section [dict create pre_layout $layout ng 1 rfmode 0]]
        }
        set junction [junction_at $kit($layout) $temp]
        foreach terminal {d s} {
            if {[dict get $device $terminal] ne $net} {
                continue
            }
            set sizes [terminal_parts $device $kit($layout) $terminal]
            foreach term {bottom sti gate_edge} part {bot sti gat} {
                set total [expr {$total + [dict get $sizes $term] * [dict get $junction $part cjo]}]
            }
            if {[dict get $device g] ni $moving} {
                set total [expr {$total + [dict get $sizes overlap] + [dict get $sizes fringe]}]
            }
        }
    }
    foreach capacitor [dict get $parts capacitors] {
        lassign $capacitor one two value
        if {($one eq $net && $two ni $moving) || ($two eq $net && $one ni $moving)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# the cascode of a slice alone on the kit's model, gate at bias and bulk at
# 0 V, one ngspice thread in a folder of its own. A dc run is taken rather
# than a threshold read from the model, because the run leaves m about 70 mV
# past the threshold, in weak inversion. m is where the current with d at the
# peak falls to capacitance * slope / quarter: a node charged through a
# device in weak inversion, rising by slope for each factor e of its current,
# draws slope / t of current after a time t, and t is taken as the quarter.
# The channel's charge is the integral of the model's cdg and csg over the
# gate from 0 V with d and m at 0 V, less the same at the end
proc cascode_run {folder parts models section temp bias peak capacitance quarter} {
    set library [file join $models cornerMOSlv.lib]
    if {![file exists $library]} {
        error "$library: no such file"
    }
    foreach value [list $temp $bias $peak $capacitance $quarter] {
        if {![string is double -strict $value]} {
            error "cascode: '$value' is not a number"
        }
    }
    set lines [list "* cascode of the slice alone on the kit's model, $section at $temp C" \
        ".lib $library $section" ".temp $temp" "Vd d 0 0" "Vg g 0 $bias" "Vm m 0 0"]
    set names {}
    foreach device [dict get $parts devices] {
        set nets [list [dict get $device d] [dict get $device s]]
        if {[dict get $device g] ne "gc" || [lsort $nets] ne {d m}} {
            continue
        }
        set name x[llength $names]
        lappend names $name
        set sizes [lmap key {w l ad pd as ps pre_layout ng m} {format %s=%.6g $key [dict get $device $key]}]
        lappend lines "$name [lindex $nets 0] g [lindex $nets 1] 0 sg13_lv_nmos [join $sizes]"
    }
    if {![llength $names]} {
        error "the slice has no cascode from d to m with its gate on gc"
    }
    set sum [join [lmap name $names {format "@n.%s.nsg13_lv_nmos\[cdg\] + @n.%s.nsg13_lv_nmos\[csg\]" $name $name}] " + "]
    set saves [join [lmap name $names {format "@n.%s.nsg13_lv_nmos\[cdg\] @n.%s.nsg13_lv_nmos\[csg\]" $name $name}]]
    set gate_sweep [format "dc Vg 0 %s %.6g" $bias [expr {$bias / 200.0}]]

    lappend lines .control "set num_threads=1" "save all $saves" \
        "" "* channel's charge at the start" $gate_sweep \
        "let channel = 1e15 * integ($sum)" "let start = channel\[length(channel) - 1\]" \
        {echo "inversion_start_fc = $&start"} \
        "" "* midpoint" "alter vd dc = $peak" [format "dc Vm 0 %s 1m" $bias] \
        "let slope = -1 / deriv(ln(i(vm)))" [format "let demand = %.6g * slope / %.6g" $capacitance $quarter] \
        "let margin = ln(i(vm) / demand)" "meas dc v_mid when margin=0 fall=1" \
        "meas dc slope_mid find slope when margin=0 fall=1" "meas dc current_mid find i(vm) when margin=0 fall=1" \
        {echo "v_mid_v = $&v_mid"} {echo "slope_v = $&slope_mid"} {echo "current_a = $&current_mid"} \
        "" "* channel's charge at the end" {alter vm dc = $&v_mid} $gate_sweep \
        "let channel = 1e15 * integ($sum)" "let finish = channel\[length(channel) - 1\]" \
        {echo "inversion_end_fc = $&finish"} .endc .end
    run_deck $folder [join $lines \n]
    set figures [cascode_figures $folder]
    dict set figures channel_fc [expr {[dict get $figures inversion_start_fc] - [dict get $figures inversion_end_fc]}]
    return $figures
}

# the figures of a cascode run, from its ngspice.log; any error of ngspice fails it
proc cascode_figures {folder} {
    set path [file join $folder ngspice.log]
    if {![file exists $path]} {
        error "$folder has no ngspice.log"
    }
    set errors [regexp -all -inline -line {^.*\merror\M.*$} [string tolower [read_text $path]]]
    if {[llength $errors]} {
        error "$path: ngspice reported [lindex $errors 0]"
    }
    set figures [printed_figures $path {inversion_start_fc v_mid_v slope_v current_a inversion_end_fc}]
    dict with figures {}
    if {$inversion_start_fc <= 0 || $v_mid_v <= 0 || $slope_v <= 0 || $current_a <= 0} {
        error "$path printed a figure that is not positive: $figures"
    }
    return $figures
}

# the run's midpoint against the cascode's own, held to a bound in V
proc midpoint_check {name measured alone bound} {
    foreach value [list $measured $alone $bound] {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
    }
    set difference [expr {$measured - $alone}]
    if {abs($difference) > $bound} {
        error [format "%s: the run's midpoint is %.4f V, %+.4f V from the cascode's own %.4f V, outside %s V" \
            $name $measured $difference $alone $bound]
    }
    return $difference
}

# the key of the greatest value; the first on a tie
proc greatest {values} {
    if {![dict size $values]} {
        error "nothing to compare"
    }
    set best ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "$key: '$value' is not a number"
        }
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

# the named figures of a log, each printed once as a number
proc printed_figures {path names} {
    set log [read_text $path]
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S*)\$" $log]
        if {![llength $values]} {
            error "$path printed no $name"
        }
        if {[llength $values] > 2} {
            error "$path printed $name more than once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value]} {
            error "$path printed $name as '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# the named figures of one run folder's log
proc charge_figures {folder names} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "$folder has no run.log"
    }
    return [printed_figures $path $names]
}

# the corner section, temperature and vdd that signoff gave a run
proc run_corner {folder} {
    set deck [read_text [file join $folder run.sp]]
    if {![regexp -line {^\.lib \S+/cornerMOSlv\.lib (\S+)$} $deck -> section] || ![regexp -line {^\.temp (\S+)$} $deck -> temp]} {
        error "$folder/run.sp names no cornerMOSlv.lib section or temperature"
    }
    set supplies [lsort -unique [lmap {line value} [regexp -all -inline -line {^\.param vdd=(\S+)$} $deck] {set value}]]
    if {[llength $supplies] != 1 || ![string is double -strict [lindex $supplies 0]]} {
        error "$folder/run.sp gives vdd as '[join $supplies {', '}]', not one number"
    }
    return [list $section $temp [lindex $supplies 0]]
}

proc figure_names {width} {
    set names {}
    foreach suffix {"" _1v3} {
        lappend names q_${width}${suffix}_fc c_ls_${width}${suffix}_ff c_ls_${width}${suffix}_ff_um v_mid_${width}${suffix}_v
    }
    return $names
}

# the hand check of one slice in a signoff run at a corner, with the
# cascode alone run in folder: the run's charge over the hand value, and the
# run's midpoint against the cascode's. The hand value takes the gate's
# designed bias, never the deck's
proc hand_check {out bench corner width folder} {
    set run [file join $out spec $bench $corner]
    lassign [run_corner $run] section temp vdd
    set figures [charge_figures $run [list q_${width}_fc v_mid_${width}_v]]
    set parts [netlist_parts [file join $out netlists stack_$width.spice]]
    set peak [lindex $::peaks 0]
    set bias [expr {$vdd * $::cascode_ratio}]
    set capacitance [start_capacitance $parts $::models $section $temp m {d m}]
    set alone [cascode_run $folder $parts $::models $section $temp $bias $peak $capacitance [expr {0.25 / $::frequency}]]
    set v_mid [dict get $alone v_mid_v]
    set hand [hand_charge $parts $::models $section $temp [dict create d $peak m $v_mid] \
        [dict create gc $bias g 0.0 b 0.0] [dict get $alone channel_fc]]
    set measured [dict get $figures q_${width}_fc]
    set measured_mid [dict get $figures v_mid_${width}_v]

    set failures {}
    if {[catch {hand_ratio "drain charge at $width um, $corner" $measured [dict get $hand total] $::bound} ratio]} {
        lappend failures $ratio
        set ratio [expr {$measured / [dict get $hand total]}]
    }
    if {[catch {midpoint_check "midpoint at $width um, $corner" $measured_mid $v_mid $::midpoint_bound} difference]} {
        lappend failures $difference
        set difference [expr {$measured_mid - $v_mid}]
    }
    return [dict create section $section temp $temp vdd $vdd bias $bias peak $peak capacitance $capacitance alone $alone \
        parts $parts hand $hand measured $measured measured_mid $measured_mid ratio $ratio difference $difference failures $failures]
}

proc main {} {
    file mkdir $::work
    foreach width $::widths {
        if {![file exists [file join $::work stack_$width.gds]]} {
            set cell [file join $::root study switch_sizing stack_$width.tcl]
            if {[catch {exec tclsh [file join $::root lib build.tcl] $cell $::work 2>@1} output]} {
                error "stack_$width did not build:\n$output"
            }
        }
    }

    set start [child_seconds]
    set begun [clock milliseconds]
    catch {exec signoff sim $::config charge --corner [join $::corners ,] --out $::out -j 2 2>@1} output
    if {![regexp -line {^Not a sign-off} $output]} {
        error "signoff sim did not finish:\n$output"
    }
    set cpu [expr {[child_seconds] - $start}]
    set wall [expr {([clock milliseconds] - $begun) / 1000.0}]

    set results [dict create]
    foreach corner $::corners {
        set folder [file join $::root $::out spec charge $corner]
        set names [list v_cascode_v]
        foreach width $::widths {
            lappend names {*}[figure_names $width]
        }
        dict set results $corner [charge_figures $folder $names]
    }

    # hand check of one slice at each corner
    set start [child_seconds]
    set checks [dict create]
    foreach corner $::corners {
        dict set checks $corner [hand_check [file join $::root $::out] charge $corner $::hand_width \
            [file join $::cascode_work cascode_$corner]]
    }
    set cascode_cpu [expr {[child_seconds] - $start}]
    set failures [concat {*}[lmap corner $::corners {dict get $checks $corner failures}]]

    set lines [list "generated by study/drain_charge.tcl: large-signal drain capacitance of the off stack against width, rc-extracted stacks" ""]
    lappend lines "one slice of each width (study/switch_sizing/stack_*.tcl, 10 um fingers), switch gate, source and bulk at vss, cascode gate" \
        "at vdd * 1.0 / 1.2 (v_cascode), drain driven from a dc start at 0 V as the rising quarter of a 2.45 GHz sine to 1.2 V and to 1.3 V" \
        "(study/drain_charge.sp, signoff sim study/drain_charge.toml charge)" \
        "q: charge from the drain's source over the quarter; c_ls: q over the peak, for one slice and for the device of seven slices;" \
        "fF/um: per um of device width; v_mid: the midpoint at the peak"
    set form "%5s %-8s %5s  %7s %7s %8s %6s %6s  %7s %7s %8s %6s %6s"
    lappend lines "" [format $form "" "" "" "to 1.2 V" "" "" "" "" "to 1.3 V" "" "" "" ""] \
        [format $form um corner v_cas q_fC c_slice c_device fF/um v_mid q_fC c_slice c_device fF/um v_mid]
    foreach width $::widths {
        foreach corner $::corners {
            set one [dict get $results $corner]
            set row [list $width $corner [format %.3f [dict get $one v_cascode_v]]]
            foreach suffix {"" _1v3} {
                set c [dict get $one c_ls_${width}${suffix}_ff]
                lappend row [format %.2f [dict get $one q_${width}${suffix}_fc]] [format %.2f $c] [format %.1f [expr {7 * $c}]] \
                    [format %.4f [dict get $one c_ls_${width}${suffix}_ff_um]] [format %.4f [dict get $one v_mid_${width}${suffix}_v]]
            }
            lappend lines [format $form {*}$row]
        }
    }

    lappend lines "" "greatest fF/um over the corners, to 1.2 V and to 1.3 V"
    foreach width $::widths {
        set row {}
        foreach suffix {"" _1v3} {
            set values [dict map {corner one} $results {dict get $one c_ls_${width}${suffix}_ff_um}]
            set corner [greatest $values]
            lappend row [format %.4f [dict get $values $corner]] $corner
        }
        lappend lines [format "%5d  %s at %-8s  %s at %s" $width {*}$row]
    }

    lappend lines "" "midpoint of one $::hand_width um slice at the peak, from the cascode alone on the kit's model: gate at vdd * 1.0 / 1.2, d at 1.2 V," \
        "bulk at 0 V, m where the current falls to c_m * slope / quarter (c_m: m's capacitance at 0 V from the kit's terms; slope: the rise" \
        "of m for each factor e of the current), against the run's midpoint" \
        [format "  %-8s %6s %6s %8s %10s %8s %8s %8s" corner bias_V c_m_fF slope_mV current_uA alone_V run_V run-alone]
    foreach corner $::corners {
        set check [dict get $checks $corner]
        set alone [dict get $check alone]
        lappend lines [format "  %-8s %6.3f %6.1f %8.2f %10.2f %8.4f %8.4f %+8.4f" $corner [dict get $check bias] \
            [expr {[dict get $check capacitance] * 1e15}] [expr {[dict get $alone slope_v] * 1e3}] [expr {[dict get $alone current_a] * 1e6}] \
            [dict get $alone v_mid_v] [dict get $check measured_mid] [dict get $check difference]]
    }

    set check [dict get $checks tt]
    foreach name {section temp peak alone parts hand measured ratio difference} {
        set $name [dict get $check $name]
    }
    set inputs [dict get $hand inputs]
    set terms [kit_terms $::models $section [dict create pre_layout [dict get [lindex [dict get $parts devices] 0] pre_layout] ng 1 rfmode 0]]
    set junction [junction_at $terms $temp]
    lappend lines "" "hand value of one $::hand_width um slice at tt ($section, $temp C) from sg13g2_lv_nmos_psp, d to $peak V and m to the cascode's own [format %.4f [dict get $alone v_mid_v]] V:" \
        [format "  kit: toxo %.5g m, toxovo %.5g m, lov %.5g m, lap %.5g m, dlq %.5g m, wot %.5g m, dwq %.5g m, cfrw %.5g F, novo %.5g m-3" \
            [dict get $terms toxo] [dict get $terms toxovo] [dict get $terms lov] [dict get $terms lap] [dict get $terms dlq] \
            [dict get $terms wot] [dict get $terms dwq] [dict get $terms cfrw] [dict get $terms novo]]
    foreach part {bot sti gat} unit {F/m2 F/m F/m} {
        lappend lines [format "  junction %s: cjor %.5g %s, vbir %.4g V, grading %.4g; at %s C cjo %.5g %s, vbi %.4f V" $part \
            [dict get $terms cjor$part] $unit [dict get $terms vbir$part] [dict get $terms p$part] $temp \
            [dict get $junction $part cjo] $unit [dict get $junction $part vbi]]
    }
    foreach net {d m} {
        set one [dict get $inputs $net]
        lappend lines [format "  %s: junction area %.3f um2, sti edge %.3f um, gate edge %.3f um; overlap %.2f fF, fringe %.2f fF to held gates; wiring %.2f fF to held nets" \
            $net [expr {[dict get $one area] * 1e12}] [expr {[dict get $one sti] * 1e6}] [expr {[dict get $one gate_edge] * 1e6}] \
            [dict get $one overlap] [dict get $one fringe] [dict get $one wiring]]
    }
    lappend lines [format "  overlaps charged to psp103's overlap voltage; cascode channel: the kit's inversion charge %.2f fC with d and m at 0 V, %.3f fC at the end" \
        [dict get $alone inversion_start_fc] [dict get $alone inversion_end_fc]]
    set charge [dict get $hand charge]
    foreach {label names} {
        "drain junction (bottom, sti, gate edge)" {drain_bottom drain_sti drain_gate_edge}
        "drain overlap and outer fringe" {drain_overlap drain_fringe}
        "drain wiring" {drain_wiring}
        "mid junction (bottom, sti, gate edge)" {mid_bottom mid_sti mid_gate_edge}
        "mid overlap and outer fringe" {mid_overlap mid_fringe}
        "mid wiring" {mid_wiring}
        "cascode channel" {channel}
    } {
        lappend lines [format "  %-40s %s fC" $label [join [lmap name $names {format %.2f [dict get $charge $name]}] " + "]]
    }
    lappend lines [format "  total %.2f fC, %.2f fF; measured %.2f fC, %.2f fF; measured over hand %.3f, bound %s" \
        [dict get $hand total] [expr {[dict get $hand total] / $peak}] $measured [expr {$measured / $peak}] $ratio $::bound] \
        [format "  the run's midpoint less the cascode's own %+.4f V, bound %s V either way" $difference $::midpoint_bound]

    lappend lines "" "the same hand value at each corner, each held to the bound"
    foreach corner $::corners {
        set check [dict get $checks $corner]
        lappend lines [format "  %-8s hand %.2f fC, measured %.2f fC, measured over hand %.3f" $corner \
            [dict get $check hand total] [dict get $check measured] [dict get $check ratio]]
    }
    lappend lines "" [format "signoff sim of the three corners: %.1f cpu-s (extraction included), %.1f s; the cascode alone: %.1f cpu-s" \
        $cpu $wall $cascode_cpu]

    write_text [file join $::root study drain_charge.txt] [join $lines \n]\n
    puts [join $lines \n]
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[llength $argv]} {
        puts stderr "usage: tclsh study/drain_charge.tcl"
        exit 2
    }
    if {[catch main message]} {
        puts stderr "drain_charge: $message"
        exit 1
    }
}
