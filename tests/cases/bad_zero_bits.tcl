# A trim chain with no bits
primitive res_trim
bits 0
unit 250000
