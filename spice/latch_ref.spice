* reference latch: two cross-coupled inverters of 20 um nmos and 40 um pmos a
* device, each pair common centroid in one row with a dummy at each end; the
* series nmos (gate disable_n) and pmos (gate disable) open both supply paths
.subckt latch_ref da db disable disable_n vdd vss
XNA da db sn vss sg13_lv_nmos w=20u l=0.13u ng=8
XNB db da sn vss sg13_lv_nmos w=20u l=0.13u ng=8
XPA da db sp vdd sg13_lv_pmos w=40u l=0.13u ng=8
XPB db da sp vdd sg13_lv_pmos w=40u l=0.13u ng=8
XNS sn disable_n vss vss sg13_lv_nmos w=40u l=0.13u ng=16
XPS sp disable vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
XDN1 sn vss sn vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XDN2 sn vss sn vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XDP1 sp vdd sp vdd sg13_lv_pmos w=5u l=0.13u ng=1
XDP2 sp vdd sp vdd sg13_lv_pmos w=5u l=0.13u ng=1
.ends
