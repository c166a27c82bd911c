generator cross_pair
kit ihp-sg13g2
bus 30.005
