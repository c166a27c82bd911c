# an array on its own tap rows, with a closed ring drawn beside it
valdrin::switch_array_draw {fingers 4 w 2.0 l 0.13 bus 2.0}
valdrin::guard_ring_paint 8000 0 12000 4000 p 300 340
