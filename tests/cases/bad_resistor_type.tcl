# A resistor type that res_array does not draw
primitive res_array
type res_generic_po
width 0.35
resistors {ra rb}
value 100000
pattern ABBA
