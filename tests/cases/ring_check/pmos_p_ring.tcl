# one p-channel device in its n-well, ringed with substrate taps only
fill nwell -0.5 -0.5 4.5 3.5
fill pdiff 1.0 1.0 3.0 2.0
fill poly 1.8 0.7 1.93 2.3
valdrin::guard_ring_paint -1500 -1500 5500 4500 p 300 340
