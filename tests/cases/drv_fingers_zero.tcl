generator driver
kit ihp-sg13g2
stages 2
taper 4.0
w 1.0
ratio 2.0
force vdd
fingers 0
