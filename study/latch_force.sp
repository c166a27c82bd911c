* cross-coupled pair between the driver chains, both sides forced high

.lib cornerMOSlv.lib mos_tt
.temp 27

.param vdd=1.2

Vvdd vdd 0 {vdd}

* driver inputs held low by the force
Vforce force 0 0

* driver output stages
Xdpa a force vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
Xdna a force 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
Xdpb b force vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
Xdnb b force 0 0 sg13_lv_nmos w=20u l=0.13u ng=4

* cross-coupled pair
Xlpa a b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xlna a b 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
Xlpb b a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
Xlnb b a 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.control
set num_threads=1
op
let idd = -1e6*i(vvdd)
let va = v(a)
let vb = v(b)
echo "idd_latch_fight_ua = $&idd"
echo "va_v = $&va"
echo "vb_v = $&vb"
.endc
.end
