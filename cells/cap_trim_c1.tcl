# Trim bank of C1: 15 units of 1.05 pF, floating between the two sides,
# with a 4 um transmission gate for every unit
primitive cap_trim
form series
unit 22.75
dummy 2
nmos_w 4
pmos_w 4
