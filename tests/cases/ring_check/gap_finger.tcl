# one finger pitch (0.51 um at l 0.13) out of the top side
ringed_array
cut {psc psd m1} 1.0 5.59 1.51 5.89
