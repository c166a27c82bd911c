* stand-in latch: each node follows a ramp through 1 ohm, da from 0.65 V
* to 1.2 V and db from 0.55 V to 0 over 100 to 500 ps
.subckt latch_ref da db disable disable_n vdd vss
Va ra vss pwl(0 0.65 100p 0.65 500p 1.2)
Vb rb vss pwl(0 0.55 100p 0.55 500p 0)
Ra ra da 1
Rb rb db 1
.ends
