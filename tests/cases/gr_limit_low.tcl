generator guard_ring
kit ihp-sg13g2
box {0 0 0.5 0.5}
tap p
width 0.3
pitch 0.34
