* stand-in latch that settles against its initial difference
.subckt latch_ref da db disable disable_n vdd vss
Va ra vss pwl(0 0.65 100p 0.65 500p 0)
Vb rb vss pwl(0 0.55 100p 0.55 500p 1.2)
Ra ra da 1
Rb rb db 1
.ends
