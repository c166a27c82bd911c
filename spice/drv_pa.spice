* the amplifier's switch-gate driver of one branch: a nor of in and force,
* then one inverter four times wider; the force pmos sits at vdd, and force
* holds out at vdd (chosen by study/switch_sizing.tcl, doc/design.rst,
* Switch sizing)
.subckt drv_pa in force out vdd vss
XN1 n1 in vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XN1F n1 force vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XP1F mid force vdd vdd sg13_lv_pmos w=72u l=0.13u ng=6
XP1 n1 in mid vdd sg13_lv_pmos w=48u l=0.13u ng=4
XN2 out n1 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XP2 out n1 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=8
.ends
