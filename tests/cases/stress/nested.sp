* nested cells: the pmos of xdut.xamp sees a against xdut.mid, which follows b, and 0

Xdut a b vss nest

Va a 0 sin(0 0.8 1g)
Vb b 0 sin(0 -0.5 1g)
Vss vss 0 0

.control
set num_threads=1
let stress_from = 1e-9
let stress_to = 3e-9
tran 5p 4n 0 5p
.endc
.end
