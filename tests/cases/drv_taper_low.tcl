generator driver
kit ihp-sg13g2
stages 2
w 1.0
fingers 8
ratio 2.0
force vdd
taper 0.99
