# an array on its own tap rows, without a ring
valdrin::switch_array_draw {fingers 4 w 2.0 l 0.13 bus 2.0}
