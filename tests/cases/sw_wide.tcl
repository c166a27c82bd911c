generator switch_array
kit ihp-sg13g2
w 17.93
l 0.5
fingers 3
rows 1
dummies 1
bus 4.0
