* stand-in for drv_ref whose output never crosses half the supply
.subckt drv_ref in force out vdd vss
Vout out vss 0.3
Rn1 n1 out 1k
Rmid mid out 1k
.ends
