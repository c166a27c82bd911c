generator guard_ring
kit ihp-sg13g2
pitch 0.342
