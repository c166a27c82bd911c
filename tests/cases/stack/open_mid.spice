* stand-in for stack_ref: the channels and capacitors of channels.spice with
* their midpoint an inner node, so that m reaches nothing
.subckt stack_ref d g gc m s b
Bswitch inner s I = v(inner, s) * (max(v(g, b) - 0.4, 0) / 3.2 + 1e-12)
Bcascode d inner I = v(d, inner) * (max(v(gc, b) - 0.4, 0) / 4.8 + 1e-12)
Cmd inner d 30f
Cms inner s 20f
Cmb inner b 50f
Cmg inner g 15f
Cdb d b 80f
Cdgc d gc 25f
Csb s b 40f
.ends
