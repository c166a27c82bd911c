generator cross_pair
kit ihp-sg13g2
bus 0.995
