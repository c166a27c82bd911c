* stand-in latch: ideal currents to vss from every input held at vdd, of
* unequal sizes so that each one is seen in the sum
.subckt latch_ref da db disable disable_n vdd vss
Ia da vss 1u
Ib db vss 2u
Isupply vdd vss 0.5u
Idisable disable vss 0.25u
Idisable_n disable_n vss 4u
.ends
