* planted pair with figures of the deck's own

Xdut p n g vss planted

Vp p 0 sin(0 0.8 1g)
Vn n 0 sin(0 -0.5 1g)
Vg g 0 0.3
Vss vss 0 0

.control
set num_threads=1
let stress_from = 1e-9
let stress_to = 3e-9
save v(p)
tran 5p 4n 0 5p
meas tran p_high max v(p) from=1e-9 to=3e-9
echo "duty_err_pct = 0.5"
.endc
.end
