source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root lib build.tcl]
source [file join $root lib switch_array.tcl]

# refused parameter files: the build stops with a clear message and leaves nothing
foreach {name pattern} {
    gr_width_narrow.tcl     {width = 0.295 um is below the minimum ring width of 0.3 um}
    gr_width_wide.tcl       {width = 5.005 um is wider than 5 um}
    gr_pitch_tight.tcl      {pitch = 0.335 um is below the minimum contact pitch of 0.34 um}
    gr_pitch_loose.tcl      {pitch = 11.87 um leaves tap diffusion more than 6 um from a contact}
    gr_width_off_grid.tcl   {width = 0.302 is not a multiple of the 5 nm grid}
    gr_pitch_off_grid.tcl   {pitch = 0.342 is not a multiple of the 5 nm grid}
    gr_box_three.tcl        {box must be four numbers x1 y1 x2 y2, not '0 0 4.0'}
    gr_box_word.tcl         {box must be a number, not 'four'}
    gr_box_narrow.tcl       {box 0 0 0.495 4.0 is smaller than 0.5 um on a side}
    gr_box_short.tcl        {box 0 0 4.0 0.495 is smaller than 0.5 um on a side}
    gr_box_off_grid.tcl     {box y1 = -1.002 is not a multiple of the 5 nm grid}
    gr_tap_word.tcl         {tap must be p or n, not 'x'}
    gr_unknown_key.tcl      {guard_ring has no parameter 'ring_width'}
    gr_kit_nokit.tcl        {kit nokit is not supported}
    swr_taps_word.tcl       {taps must be rows or ring, not 'guard'}
    swr_width_narrow.tcl    {ring_width = 0.295 um is below the minimum ring width of 0.3 um}
    swr_pitch_tight.tcl     {ring_pitch = 0.335 um is below the minimum contact pitch of 0.34 um}
} {
    test refuse-[file rootname $name] "the build refuses $name" -body {
        set out [scratch gr_refuse]
        file delete $out
        lassign [build_cell [case $name] $out] status output
        list $status [string match *$pattern* $output] [file exists $out] \
            [glob -nocomplain -directory [file dirname $out] .work-*]
    } -result {1 1 0 {}}
}

# facts of a written layout, read with klayout: lengths in um, areas in um2
set gds_script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

def corners(box):
    return "{%s}" % " ".join("%.3f" % (value * layout.dbu) for value in (box.left, box.bottom, box.right, box.top))

def area(region):
    return "%.3f" % (region.area() * layout.dbu ** 2)

# the ring is the diffusion of widest extent
activ = region(1, 0)
ring = max(activ.each(), key=lambda polygon: polygon.bbox().area())
holes = [db.Polygon(list(ring.each_point_hole(n))).bbox() for n in range(ring.holes())]
hull = db.Region(db.Polygon(list(ring.each_point_hull())))
metal1 = region(8, 0)
nwell = region(31, 0)
cuts = db.Region(top.begin_shapes_rec(layout.layer(6, 0)))

# LU.d1 with the contacts grown inside the ring by exactly 6 um. the kit's
# deck grows them in 29 steps of 0.21 um, to 6.09 um, and so misses ends
# up to 90 nm too long
reach = cuts & db.Region(ring)
for step in range(30):
    reach = reach.sized(int(round(0.2 / layout.dbu))) & db.Region(ring)
beyond = db.Region(ring) - reach

pins = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    shapes = top.shapes(layout.layer(info.layer, 2))
    for text in top.shapes(index).each():
        if text.is_text():
            for shape in shapes.each():
                if shape.box.contains(text.text.trans.disp):
                    pins.append("%s %s" % (text.text.string, corners(shape.box)))

print("activ {count %d outside %d ring %s holes {%s}}" % (activ.count(), activ.not_inside(hull).count(),
    corners(ring.bbox()), " ".join(corners(box) for box in holes)))
print("metal1 {count %d holes %d}" % (metal1.count(), max([polygon.holes() for polygon in metal1.each()] + [0])))
print("nwell {count %d bare %s}" % (nwell.count(), area(hull - nwell)))
print("cuts %d" % cuts.count())
print("beyond {%s}" % " ".join(corners(polygon.bbox()) for polygon in beyond.each()))
print("pins {%s}" % " ".join(pins))
}

# klayout reads the layout while magic reads it back
proc gds_open {gds} {
    return [open |[list python3 -c $::gds_script $gds]]
}

proc gds_facts {reading} {
    set facts [read $reading]
    close $reading
    return $facts
}

# nets of an extraction: every node that magic wrote, the substrate among them
proc ext_nets {ext} {
    set handle [open $ext]
    set nets [regexp -all -inline -line {^(?:node|substrate) "([^"]+)"} [read $handle]]
    close $handle
    return [lsort [lmap {line net} $nets {set net}]]
}

proc devices {name} {
    set handle [open [file join $::root build tests readback-$name readback.spice]]
    set lines [split [read $handle] \n]
    close $handle
    return [lsearch -all -inline -regexp $lines {^[A-Za-z]}]
}

# the box around every hole of a ring
proc hole_span {holes} {
    return [list \
        [tcl::mathfunc::min {*}[lmap hole $holes {lindex $hole 0}]] \
        [tcl::mathfunc::min {*}[lmap hole $holes {lindex $hole 1}]] \
        [tcl::mathfunc::max {*}[lmap hole $holes {lindex $hole 2}]] \
        [tcl::mathfunc::max {*}[lmap hole $holes {lindex $hole 3}]]]
}

proc micron {value} {
    return [format %.3f $value]
}

# standalone rings and the cells just inside the limits
# cuts worked out from guard_ring_paint, in nm:
#   gr_p, rows across 800: (800 - 140 - 160) / 340 + 1 = 2
#     top and bottom, -730 to 4730: (5460 - 160) / 500 + 1 = 11
#     left and right, 110 to 2890: (2780 - 160) / 500 + 1 = 6
#     2 * 2 * (11 + 6) = 68
#   gr_n, rows across 1200: (1200 - 140 - 160) / 340 + 1 = 3
#     top and bottom, -2630 to 3630: (6260 - 160) / 600 + 1 = 11
#     left and right, -1890 to 2890: (4780 - 160) / 600 + 1 = 8
#     2 * 3 * (11 + 8) = 114
foreach {name cuts} {gr_p 68 gr_n 114 gr_limit_low {} gr_limit_high {}} {
    set cell [case $name.tcl]
    set parameters [valdrin::guard_ring_check [dict remove [read_cell $cell] generator]]
    set out [scratch $name]
    lassign [build_cell $cell $out] status output

    test build-$name "$name builds" -body {
        list $status [file exists [file join $out $name.gds]]
    } -result {0 1}

    # a failed read leaves the tests below to fail one by one
    set reading [gds_open [file join $out $name.gds]]
    if {[catch {readback [file join $out $name.mag]} back]} {
        set back {}
    }
    if {[catch {gds_facts $reading} facts]} {
        set facts {}
    }
    dict with parameters {}
    lassign $box x1 y1 x2 y2
    set inner [lmap value $box {micron $value}]

    test drc-$name "$name is clean in magic's rules" -body {
        dict get $back drc
    } -result 0

    test devices-$name "$name has no devices" -body {
        devices $name
    } -result {}

    # a p ring ties to the substrate, an n ring sits apart from it in its well
    test net-$name "$name is the one net b" -body {
        ext_nets [file join $out $name.ext]
    } -result [expr {$tap eq "p" ? "b" : "b sub!"}]

    if {$cuts ne ""} {
        test cuts-$name "$name has the contacts its box, width and pitch call for" -body {
            dict get $facts cuts
        } -result $cuts
    }

    test activ-$name "$name diffusion is one ring around the box" -body {
        dict with facts activ {}
        list $count $holes
    } -result [list 1 [list $inner]]

    test width-$name "$name diffusion is the given width on every side" -body {
        dict get $facts activ ring
    } -result [lmap value [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]] {micron $value}]

    test metal1-$name "$name metal1 is one closed ring" -body {
        dict get $facts metal1
    } -result {count 1 holes 1}

    if {$tap eq "n"} {
        test nwell-$name "$name well covers the ring and the box" -body {
            dict get $facts nwell
        } -result {count 1 bare 0.000}
    } else {
        test nwell-$name "$name has no well" -body {
            dict get $facts nwell count
        } -result 0
    }

    test pin-$name "$name pin b is the right side of the ring" -body {
        dict get $facts pins
    } -result [list b [lmap value [list $x2 $y1 [expr {$x2 + $width}] $y2] {micron $value}]]

    test reach-$name "$name has no tap diffusion more than 6 um beyond a contact (LU.d1)" -body {
        dict get $facts beyond
    } -result {}
}

# switch arrays inside a ring
foreach name {swr_one swr_two swr_three swr_four} {
    set cell [case $name.tcl]
    set parameters [valdrin::switch_array_check [dict remove [read_cell $cell] generator]]
    set out [scratch $name]
    lassign [build_cell $cell $out] status output

    test build-$name "$name builds" -body {
        list $status [file exists [file join $out $name.gds]]
    } -result {0 1}

    # a failed read leaves the tests below to fail one by one
    set reading [gds_open [file join $out $name.gds]]
    if {[catch {readback [file join $out $name.mag]} back]} {
        set back {}
    }
    if {[catch {gds_facts $reading} facts]} {
        set facts {}
    }
    dict with parameters {}

    test drc-$name "$name is clean in magic's rules" -body {
        dict get $back drc
    } -result 0

    test fingers-$name "$name has fingers times rows gates on g, each of the drawn w and l" -body {
        list [llength [dict get $back gates]] [lsort -unique [lmap device [dict get $back gates] {
            list [expr {[lindex $device 4] / $w}] [expr {[lindex $device 5] / $l}]
        }]]
    } -result [list [expr {$fingers * $rows}] {{1.0 1.0}}]

    test dummies-$name "$name has its dummies off, on b" -body {
        list [llength [dict get $back dummies]] [lsort -unique [lmap device [dict get $back dummies] {
            lassign $device d g s b
            list [expr {$d eq $s && $d in {s d}}] $g $b
        }]]
    } -result [list [expr {2 * $dummies * $rows}] [expr {$dummies ? {{1 b b}} : {}}]]

    test stray-$name "$name has no device but its gates and dummies, all with bulk b" -body {
        set found [devices $name]
        list [llength $found] [lsort -unique [lmap line $found {lindex $line 4}]]
    } -result [list [expr {($fingers + 2 * $dummies) * $rows}] b]

    # the tap rows shared by row pairs split the inside of the ring
    test ring-$name "$name diffusion is one ring around the whole array" -body {
        dict with facts activ {}
        list $outside [llength $holes]
    } -result [list 0 [expr {1 + ($rows - 1) / 2}]]

    test width-$name "$name ring is ring_width wide on every side" -body {
        set inner [hole_span [dict get $facts activ holes]]
        lmap outer [dict get $facts activ ring] edge $inner {micron [expr {abs($outer - $edge)}]}
    } -result [lrepeat 4 [micron $ring_width]]

    # offsets of pin b from the right side
    test pin-$name "$name pin b is the right side of the ring" -body {
        lassign [hole_span [dict get $facts activ holes]] x1 y1 x2 y2
        set side [list $x2 $y1 [lindex [dict get $facts activ ring] 2] $y2]
        lmap pin [dict get $facts pins b] edge $side {micron [expr {$pin - $edge}]}
    } -result [lrepeat 4 [micron 0]]

    test ring-check-$name "the ring check passes $name" -body {
        set status [catch {exec python3 [file join $::root lib ring_check.py] [file join $out $name.gds] 2>@1} output]
        list $status [regexp -line {^ring check PASS: .* closed rings around \d+ gates$} $output]
    } -result {0 1}

    test buses-$name "$name pins d and s are as tall as their bus" -body {
        lmap net {d s} {
            lassign [dict get $facts pins $net] x1 y1 x2 y2
            micron [expr {$y2 - $y1}]
        }
    } -result [lrepeat 2 [micron $bus]]
}

cleanupTests
