* planted pair with g pulsed to 2.5 V before and after the window, where it is 0

Xdut p n g vss planted

Vp p 0 sin(0 0.8 1g)
Vn n 0 sin(0 -0.5 1g)
Vg g 0 pwl(0 0 0.3n 0 0.32n 2.5 0.5n 2.5 0.52n 0 3.4n 0 3.42n 2.5 3.6n 2.5 3.62n 0)
Vss vss 0 0

.control
set num_threads=1
let stress_from = 1e-9
let stress_to = 3e-9
tran 5p 4n 0 5p
.endc
.end
