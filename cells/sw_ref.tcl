generator switch_array
kit ihp-sg13g2
w 2.0
l 0.13
fingers 48
rows 1
dummies 1
bus 4.0
