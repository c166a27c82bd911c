generator switch_array
kit ihp-sg13g2
w 18.8
fingers 2
bus 1.1
cascode 1
