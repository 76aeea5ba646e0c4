# Input common-mode sense and the vcn offset resistor
primitive res_array
type res_xhigh_po
width 0.35
resistors {ra rb rs}
value {5000000 5000000 1666667}
pattern ABACBABABACBABABACBABABACBABBABCABABABCABABABCABABABCABA
