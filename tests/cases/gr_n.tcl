generator guard_ring
kit ihp-sg13g2
box {-1.5 -2.0 2.5 3.0}
tap n
width 1.2
pitch 0.6
