generator cross_pair
kit ihp-sg13g2
rows 0
