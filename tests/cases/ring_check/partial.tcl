# two arrays, and a ring around only the first
subcell inner ringed_array
subcell outer {valdrin::switch_array_draw {fingers 4 w 2.0 l 0.13 bus 2.0}}
place inner 0 0
place outer 10 0
