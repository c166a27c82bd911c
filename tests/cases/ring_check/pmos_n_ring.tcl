# one p-channel device in an n-tap ring
valdrin::guard_ring_paint 0 0 4000 3000 n 300 340
fill pdiff 1.0 1.0 3.0 2.0
fill poly 1.8 0.7 1.93 2.3
