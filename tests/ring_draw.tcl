# drawing for the ring check's cases, run inside magic after 'set root'
source [file join $root lib switch_array.tcl]
units microns

# a small ringed switch array: its ring spans x -1.24 to 3.845 and y 0 to 5.89,
# 0.3 um wide, so the top side lies at y 5.59 to 5.89
proc ringed_array {} {
    valdrin::switch_array_draw {fingers 4 w 2.0 l 0.13 bus 2.0 taps ring}
}

proc cut {layers x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {
        erase $layer
    }
}

proc fill {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a subcell of the case being drawn, named after it
proc subcell {name script} {
    load ${::case}_$name
    uplevel #0 $script
    save ${::case}_$name
    load $::case
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell ${::case}_$name
}
