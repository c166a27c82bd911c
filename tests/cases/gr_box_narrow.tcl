generator guard_ring
kit ihp-sg13g2
box {0 0 0.495 4.0}
