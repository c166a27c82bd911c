* two devices: a alone gives 1.2 V on X1, b and c in antiphase give 1.3 V on X2

Xdut a b c vss order

Va a 0 sin(0 1.2 1g)
Vb b 0 sin(0 0.8 1g)
Vc c 0 sin(0 -0.5 1g)
Vss vss 0 0

.control
set num_threads=1
let stress_from = 1e-9
let stress_to = 3e-9
tran 5p 4n 0 5p
.endc
.end
