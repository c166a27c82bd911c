generator cross_pair
kit ihp-sg13g2
ring_pitch 0.335
