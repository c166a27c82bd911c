generator guard_ring
kit ihp-sg13g2
box {0 -1.002 4.0 3.0}
