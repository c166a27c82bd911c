* parts of the stand-in banks: a unit of two ideal 100 fF capacitors and an
* ideal switch to vss, and the same capacitors without the switch for a node
* that the stand-in sets itself. ngspice's sw element stays open in ac
* whatever its control, so the switch is a conductance chosen by the gate.
.subckt capbank_unit p n node gate vss c=100f
Cp p node {c}
Cn n node {c}
Bswitch node vss I = v(node, vss) * (v(gate, vss) > 0.6 ? 1e4 : 1e-12)
.ends

.subckt capbank_caps p n node c=100f
Cp p node {c}
Cn n node {c}
.ends
