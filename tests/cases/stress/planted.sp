* planted pair: p and n are sines in antiphase of 0.8 and 0.5 V, so 1.3 V across X1

Xdut p n g vss planted

Vp p 0 sin(0 0.8 1g)
Vn n 0 sin(0 -0.5 1g)
Vg g 0 0.3
Vss vss 0 0

.control
set num_threads=1
let stress_from = 1e-9
let stress_to = 3e-9
tran 5p 4n 0 5p
.endc
.end
