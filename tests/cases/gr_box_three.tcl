generator guard_ring
kit ihp-sg13g2
box {0 0 4.0}
