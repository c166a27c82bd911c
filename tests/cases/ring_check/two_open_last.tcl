# two ringed arrays; the open one is drawn last, at the right
subcell closed ringed_array
subcell open {ringed_array; cut {psc psd m1} 1.0 5.59 1.51 5.89}
place closed 0 0
place open 10 0
