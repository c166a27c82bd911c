* phase-holding latch: supply current when disabled against two forced
* nodes, and regeneration of a 100 mV difference once enabled

* disabled, both nodes held at vdd as two forced driver chains hold them
Xoff high_a high_b off_disable 0 off_vdd 0 latch_ref
Voff_vdd off_vdd 0 {vdd}
Voff_disable off_disable 0 {vdd}
Vhigh_a high_a 0 {vdd}
Vhigh_b high_b 0 {vdd}

* enabled at 50 ps from 50 mV either side of vdd/2, each node on the
* switch gates of one branch
Xdut a b disable disable_n vdd 0 latch_ref
Vdd vdd 0 {vdd}
Vdisable disable 0 pwl(0 {vdd} 50p {vdd} 90p 0)
Vdisable_n disable_n 0 pwl(0 0 50p 0 90p {vdd})
XLa drain_a a 0 0 sg13_lv_nmos w=700u l=0.13u ng=350
XLb drain_b b 0 0 sg13_lv_nmos w=700u l=0.13u ng=350
Vdrain_a drain_a 0 0.45
Vdrain_b drain_b 0 0.45
.ic v(a)={vdd / 2 + 0.05} v(b)={vdd / 2 - 0.05}

.control
set num_threads=1
op
let drawn = -(i(voff_vdd) + i(voff_disable) + i(vhigh_a) + i(vhigh_b))
let idd_disabled_ua = 1e6 * drawn
echo "idd_disabled_ua = $&idd_disabled_ua"

tran 1p 3n
let rail = v(vdd)[0]
let half = rail / 2
let full = 0.9 * rail
meas tran release when v(disable)=$&half fall=1
let difference = v(a) - v(b)
meas tran regenerated when difference=$&full rise=1
let regen_ps = 1e12 * (regenerated - release)
echo "regen_ps = $&regen_ps"
.endc
.end
