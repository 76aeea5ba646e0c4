# Two 200 kOhm res_iso_pw resistors in deep n-well, two strips each
primitive res_array
type res_iso_pw
width 2.65
resistors {ra rb}
value 200000
pattern ABBA
