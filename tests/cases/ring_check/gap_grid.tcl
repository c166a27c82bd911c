# one 5 nm grid step out of the top side
ringed_array
cut {psc psd m1} 1.0 5.59 1.005 5.89
