generator guard_ring
kit ihp-sg13g2
width 5.005
