# two ringed arrays; the open one is drawn first, at the left
subcell open {ringed_array; cut {psc psd m1} 1.0 5.59 1.51 5.89}
subcell closed ringed_array
place open 0 0
place closed 10 0
