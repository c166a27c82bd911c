generator guard_ring
kit ihp-sg13g2
pitch 11.87
