* the amplifier's switch-gate driver of one branch: a nor of in and force,
* then one inverter 4.5 times wider; the force pmos sits next to n1, and
* force holds out at vdd (chosen by study/driver_stress.tcl, doc/design.rst,
* Driver stress)
.subckt drv_pa in force out vdd vss
XN1 n1 in vss vss sg13_lv_nmos w=7.11u l=0.13u ng=2
XN1F n1 force vss vss sg13_lv_nmos w=7.11u l=0.13u ng=2
XP1 mid in vdd vdd sg13_lv_pmos w=22.395u l=0.13u ng=3
XP1F n1 force mid vdd sg13_lv_pmos w=89.58u l=0.13u ng=12
XN2 out n1 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XP2 out n1 vdd vdd sg13_lv_pmos w=67.2u l=0.13u ng=8
.ends
