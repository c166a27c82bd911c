* reference cross-coupled pair: 16 fingers of 4.75 um by 0.5 um a device,
* 38 um2 of gate, common centroid in two rows with one dummy at each row end
.subckt xpair_ref da db s b
XA da db s b sg13_lv_nmos w=76u l=0.5u ng=16
XB db da s b sg13_lv_nmos w=76u l=0.5u ng=16
XD1 s b s b sg13_lv_nmos w=4.75u l=0.5u ng=1
XD2 s b s b sg13_lv_nmos w=4.75u l=0.5u ng=1
XD3 s b s b sg13_lv_nmos w=4.75u l=0.5u ng=1
XD4 s b s b sg13_lv_nmos w=4.75u l=0.5u ng=1
.ends
