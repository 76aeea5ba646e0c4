# R2, 16 MOhm fixed and a 5-bit trim of 0.25 MOhm steps, 20 MOhm at code 16
primitive res_trim
width 0.35
bits 5
unit 250000
fixed 16000000
switch_l 0.5
