* capacitor bank unit, shunt switch

* gate, tstep, tstop and from are set by bank_topology.tcl

.param f0=2.45g peak=1.3 bias=0.45

Vss vss 0 0
Vg g 0 {gate}

* drains, half-wave in antiphase, with a dc bias for the ac run
Bp pdrive 0 v={peak}*max(0, sin(2*pi*{f0}*time))
Bn ndrive 0 v={peak}*max(0, -sin(2*pi*{f0}*time))
Vp p pdrive dc {bias} ac 1
Vn n ndrive dc {bias}

Xcp p x cap_cmim w=4.2u l=4.2u
Xcn n x cap_cmim w=4.2u l=4.2u
Xsw x g vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.control
set num_threads=1

* admittance seen from p, n at ac ground
ac lin 1 2.45g 2.45g
let admittance = -i(vp)
let cap_ff = 1e15*imag(admittance)/(2*pi*2.45e9)
let quality = imag(admittance)/real(admittance)
echo "cap_ff = $&cap_ff"
echo "quality = $&quality"

* differential admittance, p and n in antiphase
alter vp acmag = 0.5
alter vn acmag = 0.5
alter vn acphase = 180
ac lin 1 2.45g 2.45g
let admittance = -i(vp)
let differential_cap_ff = 1e15*imag(admittance)/(2*pi*2.45e9)
let differential_quality = imag(admittance)/real(admittance)
echo "differential_cap_ff = $&differential_cap_ff"
echo "differential_quality = $&differential_quality"

* stress
alter vp dc = 0
alter vn dc = 0
save v(p) v(n) v(x) v(g) v(vss)
tran $&tstep $&tstop
let cap_p = abs(v(p)-v(x))
let cap_n = abs(v(n)-v(x))
let switch_dg = abs(v(x)-v(g))
let switch_ds = abs(v(x)-v(vss))
let switch_gs = abs(v(g)-v(vss))
let gate_drive = v(g) - (v(x)+v(vss)-abs(v(x)-v(vss)))/2
meas tran low_v min v(x) from=$&from to=$&tstop
meas tran high_v max v(x) from=$&from to=$&tstop
meas tran mean_v avg v(x) from=$&from to=$&tstop
meas tran cap_p_v max cap_p from=$&from to=$&tstop
meas tran cap_n_v max cap_n from=$&from to=$&tstop
meas tran switch_dg_v max switch_dg from=$&from to=$&tstop
meas tran switch_ds_v max switch_ds from=$&from to=$&tstop
meas tran switch_gs_v max switch_gs from=$&from to=$&tstop
meas tran vgs_v max gate_drive from=$&from to=$&tstop
echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "mean_v = $&mean_v"
echo "cap_p_v = $&cap_p_v"
echo "cap_n_v = $&cap_n_v"
echo "switch_dg_v = $&switch_dg_v"
echo "switch_ds_v = $&switch_ds_v"
echo "switch_gs_v = $&switch_gs_v"
echo "vgs_v = $&vgs_v"
.endc
.end
