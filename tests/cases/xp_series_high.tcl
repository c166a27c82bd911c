generator cross_pair
kit ihp-sg13g2
latch 1
series 8.01
