# the whole top side left out
ringed_array
cut {psc psd m1} -1.24 5.59 3.845 5.89
