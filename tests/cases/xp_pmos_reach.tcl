generator cross_pair
kit ihp-sg13g2
latch 1
w 5.0
ratio 3.035
