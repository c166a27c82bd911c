.param vdd=1.2

* stand-ins for the kit's devices: every terminal reaches the others
* through 1 Gohm, so the deck's sources alone set the nets
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 ad=0 pd=0 as=0 ps=0 pre_layout=0
Rd d b 1g
Rg g b 1g
Rs s b 1g
.ends

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 ad=0 pd=0 as=0 ps=0 pre_layout=0
Rd d b 1g
Rg g b 1g
Rs s b 1g
.ends

.subckt cap_cmim PLUS MINUS w=1u l=1u
Rc PLUS MINUS 1g
.ends

.subckt rppd 1 2 bn w=0.5u l=0.5u
Rbody 1 2 1g
Rbn 2 bn 1g
.ends
