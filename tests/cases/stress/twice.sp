* two instances of halves side by side: xa.m and xb.m are nets of their own with one pair to vss each

Xa p n vss halves
Xb p n vss halves

Vp p 0 sin(0.6 0.8 1g)
Vn n 0 sin(0.6 -0.5 1g)
Vss vss 0 0

.control
set num_threads=1
let stress_from = 1e-9
let stress_to = 3e-9
tran 5p 4n 0 5p
.endc
.end
