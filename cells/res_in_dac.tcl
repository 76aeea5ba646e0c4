# R_IN,D and R_DAC,D of both sides, 200 kOhm each in two strips, interdigitated
primitive res_array
type res_xhigh_po
width 0.69
resistors {rin_p rin_n rdac_p rdac_n}
value 200000
pattern ABCDDCBA
