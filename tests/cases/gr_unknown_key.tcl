generator guard_ring
kit ihp-sg13g2
ring_width 1.0
