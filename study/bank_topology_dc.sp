* bank switch threshold and pull-down resistance

* threshold at vds 50 mV and vgs 0.4 V
Vd d 0 0.05
Vg g 0 0.4
Xvth d g 0 0 sg13_lv_nmos w=16u l=0.13u ng=8

* pull-downs with 0.1 V across
Vlong long 0 0.1
Xlong long 0 0 rppd w=0.5u l=100u
Vshort short 0 0.1
Xshort short 0 0 rppd w=0.5u l=2u

.control
set num_threads=1
op
let vth = @n.xvth.nsg13_lv_nmos[vth]
let long_kohm = 0.1/abs(i(vlong))/1e3
let short_kohm = 0.1/abs(i(vshort))/1e3
echo "vth_v = $&vth"
echo "long_kohm = $&long_kohm"
echo "short_kohm = $&short_kohm"
.endc
.end
