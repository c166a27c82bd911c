* stand-in pair: ideal currents from each drain to the sources
.subckt xpair_ref da db s b
Ia da s {current_a}
Ib db s {current_b}
.ends
