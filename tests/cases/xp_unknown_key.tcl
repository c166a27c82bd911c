generator cross_pair
kit ihp-sg13g2
width 2.0
