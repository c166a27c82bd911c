generator driver
kit ihp-sg13g2
stages 2
taper 4.0
w 1.0
fingers 8
force vdd
ratio 5.01
