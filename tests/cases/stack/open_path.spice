* stand-in for stack_ref: channels.spice without its cascode, so that d
* reaches m only through 30 fF and no current flows from d to s
.subckt stack_ref d g gc m s b
Bswitch m s I = v(m, s) * (max(v(g, b) - 0.4, 0) / 3.2 + 1e-12)
Cmd m d 30f
Cms m s 20f
Cmb m b 50f
Cmg m g 15f
Cdb d b 80f
Cdgc d gc 25f
Csb s b 40f
.ends
