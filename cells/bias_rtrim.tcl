# R_bias with the gm_trim bank, each segment shorted while its bit is high
primitive res_trim
type res_high_po
width 0.35
bits 4
unit 3056
fixed 177600
short high
nmos_w 2
leg 7
