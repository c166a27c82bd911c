generator cross_pair
kit ihp-sg13g2
w 2.002
