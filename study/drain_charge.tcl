# usage: tclsh study/drain_charge.tcl
# writes study/drain_charge.txt; builds the stacks that are missing in build/study/switch_sizing and runs signoff in
# build/signoff/drain_charge

source [file join [file dirname [file normalize [info script]]] runs.tcl]

set config study/drain_charge.toml
set out build/signoff/drain_charge
set work [file join $root build study switch_sizing]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set widths {420 560 700 840 980}
set corners {tt ss_hot ff_cold}
set peaks {1.2 1.3}
set hand_width 560

# measured over hand at 560 um and tt, fixed before the first full run
set bound {0.8 1.25}

set kit_names {toxo toxovo epsroxo lov lap dlq wot dwq cfrw swjuncap trj
    cjorbot cjorsti cjorgat vbirbot vbirsti vbirgat pbot psti pgat phigbot phigsti phiggat}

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

# the drain's charge by hand from the kit's terms, in fC: d rises to the
# peak and m to its final voltage, every other net is held. m is charged
# through the cascode from d, so a capacitor from d to m holds charge that
# the drain's source gave to neither and is left out
proc hand_charge {parts models section temp peak v_mid} {
    set swing [dict create d $peak m $v_mid]
    set charge [dict create]
    foreach side {drain mid} {
        foreach term {bottom sti gate_edge overlap fringe wiring} {
            dict set charge ${side}_$term 0.0
        }
    }
    dict set charge channel 0.0
    set inputs [dict create d {area 0.0 sti 0.0 gate_edge 0.0 overlap 0.0 fringe 0.0 wiring 0.0} \
        m {area 0.0 sti 0.0 gate_edge 0.0 overlap 0.0 fringe 0.0 wiring 0.0} channel 0.0]
    set epsilon 8.8541878176e-12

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
        dict with terms {}
        set w [dict get $device w]
        set l [dict get $device l]
        set we [expr {$w - 2.0 * $wot}]
        set we_cv [expr {$w - 2.0 * $wot + $dwq}]
        set le_cv [expr {$l - 2.0 * $lap + $dlq}]
        set overlap [expr {$epsilon * $epsroxo * $we_cv * $lov / $toxovo}]
        set fringe [expr {$cfrw * ($w + $dwq) / 1e-6}]
        set gate_moves [dict exists $swing [dict get $device g]]

        foreach terminal {d s} area {ad as} perimeter {pd ps} {
            set net [dict get $device $terminal]
            if {![dict exists $swing $net]} {
                continue
            }
            set side [expr {$net eq "d" ? "drain" : "mid"}]
            set v [dict get $swing $net]
            set ab [dict get $device $area]
            if {$ab <= 0} {
                error "[dict get $device name] has no $area on $net, and the kit would draw its own"
            }
            set ls [expr {max(0.0, [dict get $device $perimeter] - $we)}]
            foreach term {bottom sti gate_edge} part {bot sti gat} size [list $ab $ls $we] key {area sti gate_edge} {
                dict with junction $part {}
                dict set charge ${side}_$term [expr {[dict get $charge ${side}_$term] + $size * [junction_charge $cjo $vbi $grading $v] * 1e15}]
                dict set inputs $net $key [expr {[dict get $inputs $net $key] + $size}]
            }
            if {!$gate_moves} {
                dict set charge ${side}_overlap [expr {[dict get $charge ${side}_overlap] + $overlap * $v * 1e15}]
                dict set charge ${side}_fringe [expr {[dict get $charge ${side}_fringe] + $fringe * $v * 1e15}]
                dict set inputs $net overlap [expr {[dict get $inputs $net overlap] + $overlap * 1e15}]
                dict set inputs $net fringe [expr {[dict get $inputs $net fringe] + $fringe * 1e15}]
            }
        }

        # the cascode's channel is on at the start and follows m until it
        # pinches off, so its gate capacitance counts to the final voltage
        if {[dict get $device g] eq "gc" && [dict exists $swing [dict get $device d]] && [dict exists $swing [dict get $device s]]} {
            set channel [expr {$epsilon * $epsroxo / $toxo * $we_cv * $le_cv}]
            dict set charge channel [expr {[dict get $charge channel] + $channel * $v_mid * 1e15}]
            dict set inputs channel [expr {[dict get $inputs channel] + $channel * 1e15}]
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

# the named figures of one run folder's log, each printed once as a number
proc charge_figures {folder names} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "$folder has no run.log"
    }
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

# the corner section and temperature that signoff gave a run
proc run_corner {folder} {
    set deck [read_text [file join $folder run.sp]]
    if {![regexp -line {^\.lib \S+/cornerMOSlv\.lib (\S+)$} $deck -> section] || ![regexp -line {^\.temp (\S+)$} $deck -> temp]} {
        error "$folder/run.sp names no cornerMOSlv.lib section or temperature"
    }
    return [list $section $temp]
}

proc figure_names {width} {
    set names {}
    foreach suffix {"" _1v3} {
        lappend names q_${width}${suffix}_fc c_ls_${width}${suffix}_ff c_ls_${width}${suffix}_ff_um v_mid_${width}${suffix}_v
    }
    return $names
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

    # hand value at tt
    set folder [file join $::root $::out spec charge tt]
    lassign [run_corner $folder] section temp
    set parts [netlist_parts [file join $::root $::out netlists stack_$::hand_width.spice]]
    set peak [lindex $::peaks 0]
    set v_mid [dict get $results tt v_mid_${::hand_width}_v]
    set hand [hand_charge $parts $::models $section $temp $peak $v_mid]
    set measured [dict get $results tt q_${::hand_width}_fc]
    set failures {}
    if {[catch {hand_ratio "drain charge at $::hand_width um" $measured [dict get $hand total] $::bound} ratio]} {
        lappend failures $ratio
        set ratio [expr {$measured / [dict get $hand total]}]
    }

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

    set inputs [dict get $hand inputs]
    set terms [kit_terms $::models $section [dict create pre_layout [dict get [lindex [dict get $parts devices] 0] pre_layout] ng 1 rfmode 0]]
    set junction [junction_at $terms $temp]
    lappend lines "" "hand value of one $::hand_width um slice at tt ($section, $temp C) from sg13g2_lv_nmos_psp, d to $peak V and m to its measured $v_mid V:" \
        [format "  kit: toxo %.5g m, toxovo %.5g m, lov %.5g m, lap %.5g m, dlq %.5g m, wot %.5g m, dwq %.5g m, cfrw %.5g F" \
            [dict get $terms toxo] [dict get $terms toxovo] [dict get $terms lov] [dict get $terms lap] [dict get $terms dlq] \
            [dict get $terms wot] [dict get $terms dwq] [dict get $terms cfrw]]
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
    lappend lines [format "  cascode channel: cox w l %.2f fF" [dict get $inputs channel]]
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
        [dict get $hand total] [expr {[dict get $hand total] / $peak}] $measured [expr {$measured / $peak}] $ratio $::bound]
    lappend lines "" [format "signoff sim of the three corners: %.1f cpu-s (extraction included), %.1f s" $cpu $wall]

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
