# Smallest trim chain: 3 bits of 100 kOhm and no fixed part
primitive res_trim
width 0.35
bits 3
unit 100000
