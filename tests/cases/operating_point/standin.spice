* stand-ins for the operating point deck: a slice is a switch of 6.5 ohm on g
* in series with 0.5 ohm, so a branch of seven is 1 ohm while on; the
* driver's output follows its input, which it loads with 1 kohm, and it
* draws 1.44 mW from vdd through 1 kohm
.subckt stack_560 d g gc m s b
Rcas d m 0.5
S1 m s g s slice_switch
.model slice_switch sw vt=0.6 vh=0 ron=6.5 roff=1e9
.ends

.subckt drv_pa in force out vdd vss
Rin in vss 1k
Rdrain vdd vss 1k
Eout out vss in vss 1
.ends
