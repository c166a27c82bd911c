generator guard_ring
kit ihp-sg13g2
tap x
