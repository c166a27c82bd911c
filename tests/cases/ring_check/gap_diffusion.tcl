# diffusion cut, metal1 left whole
ringed_array
cut {psc psd} 1.0 5.59 1.51 5.89
fill m1 1.0 5.59 1.51 5.89
