generator switch_array
kit ihp-sg13g2
w 2.0
fingers 4
cascode yes
