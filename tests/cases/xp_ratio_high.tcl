generator cross_pair
kit ihp-sg13g2
latch 1
ratio 5.01
