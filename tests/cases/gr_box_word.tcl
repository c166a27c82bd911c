generator guard_ring
kit ihp-sg13g2
box {0 0 four 4.0}
