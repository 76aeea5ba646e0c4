# Series trim bank of the C trim primitive: 15 units of 86 fF between a and
# b, a 4 um transmission gate for every unit
primitive cap_trim
form series
unit 6.4
dummy 2
nmos_w 4
pmos_w 4
