* stand-in for drv_ref: out is an ideal pulse train of the given duty, six
* periods long like the bench's lo, and is held at vdd while force is high;
* force acts through 10 ps of delay so that out moves after force itself
.subckt drv_ref in force out vdd vss
Vpulse pulse vss pulse(0 1.2 {0.5/2.45e9} 20p 20p {duty/2.45e9 - 20p} {1/2.45e9} 6)
Rdelay force late 1k
Cdelay late vss 10f
Bout out vss V = v(late, vss) > 0.6 ? v(vdd, vss) : v(pulse, vss)
Rn1 n1 out 1k
Rmid mid out 1k
.ends
