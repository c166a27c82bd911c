generator guard_ring
kit ihp-sg13g2
box {0 0 4.0 3.0}
tap p
width 0.8
pitch 0.5
