generator cross_pair
kit ihp-sg13g2
l 0.125
