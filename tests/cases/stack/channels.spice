* stand-in for stack_ref: each channel a conductance set by its gate's
* overdrive above 0.4 V, 4 ohm for the switch (s to m) and 6 ohm for the
* cascode (m to d) at 0.8 V, and fixed capacitors. Both gates at 1.2 V make
* 10 ohm, 1.000 ohm mm on 0.1 mm; at 1.0 V, 13.33 ohm and 1.333 ohm mm.
* With d and s at ac ground the midpoint sees its own 115 fF to d, s, b and g;
* the capacitors on d and from s to b are held at both ends. The drain with g
* low and gc high sees its own 105 fF and, through the on cascode, the 85 fF
* from m to s, b and g: 190 fF. The cascode shorts the 30 fF from m to d, and
* its 6 ohm in series takes off less than 0.01 %.
.subckt stack_ref d g gc m s b
Bswitch m s I = v(m, s) * (max(v(g, b) - 0.4, 0) / 3.2 + 1e-12)
Bcascode d m I = v(d, m) * (max(v(gc, b) - 0.4, 0) / 4.8 + 1e-12)
Cmd m d 30f
Cms m s 20f
Cmb m b 50f
Cmg m g 15f
Cdb d b 80f
Cdgc d gc 25f
Csb s b 40f
.ends
