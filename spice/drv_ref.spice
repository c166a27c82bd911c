* reference switch driver: a nor of in and force, then one inverter eight times
* wider; the force pmos sits at vdd, and force holds out at vdd
.subckt drv_ref in force out vdd vss
XN1 n1 in vss vss sg13_lv_nmos w=20u l=0.13u ng=10
XN1F n1 force vss vss sg13_lv_nmos w=20u l=0.13u ng=10
XP1F mid force vdd vdd sg13_lv_pmos w=120u l=0.13u ng=30
XP1 n1 in mid vdd sg13_lv_pmos w=80u l=0.13u ng=20
XN2 out n1 vss vss sg13_lv_nmos w=160u l=0.13u ng=80
XP2 out n1 vdd vdd sg13_lv_pmos w=320u l=0.13u ng=80
.ends
