generator switch_array
kit ihp-sg13g2
w 0.8
l 0.15
fingers 5
rows 3
dummies 2
bus 1.0
