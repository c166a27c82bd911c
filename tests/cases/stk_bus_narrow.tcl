generator switch_array
kit ihp-sg13g2
w 2.0
fingers 4
bus 1.095
cascode 1
