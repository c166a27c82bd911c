* nest holds amp, whose ports reach a and the inner net mid of nest
.subckt amp in out
Xp1 in out 0 0 sg13_lv_pmos w=1u l=0.13u
Rw0 out inner 1
Xc1 inner 0 cap_cmim w=4.2u l=4.2u
.ends

* names in upper case, which ngspice lowers
.SUBCKT NEST A B VSS
RW0 B MID 1
XAMP A MID AMP
X0 VSS A VSS VSS SG13_LV_NMOS W=1U L=0.13U
.ENDS
