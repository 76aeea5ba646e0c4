# Trim bank of C3,D: 15 units of 86 fF in series between vx and vy, one
# 4 um transmission gate for each bit
primitive cap_trim
form series
unit 6.4
dummy 2
nmos_w 4
pmos_w 4
scaled 0
