generator cross_pair
kit ihp-sg13g2
ring_width 0.295
