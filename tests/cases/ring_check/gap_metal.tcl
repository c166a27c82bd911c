# metal1 and contacts cut, diffusion left whole
ringed_array
cut {psc m1} 1.0 5.59 1.51 5.89
fill psd 1.0 5.59 1.51 5.89
