# every ring contact taken out, diffusion and metal1 left whole
ringed_array
cut psc -1.24 -0.85 3.845 5.89
fill psd -1.24 0 3.845 0.3
fill psd -1.24 5.59 3.845 5.89
fill psd -1.24 0 -0.94 5.89
fill psd 3.545 0 3.845 5.89
fill m1 -1.24 0 3.845 0.3
fill m1 -1.24 5.59 3.845 5.89
fill m1 -1.24 0 -0.94 5.89
fill m1 3.545 0 3.845 5.89
