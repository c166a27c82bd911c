* extracted pair: the sines of p and n reach X1 through the wiring

Xdut p n g vss ext_pair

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
