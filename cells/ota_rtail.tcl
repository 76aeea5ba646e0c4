# Tail resistor of the input pair and the replica's, five times larger
primitive res_array
type res_high_po
width 0.35
resistors {rt rr}
value {26800 134000}
pattern BBBABBBBABBB
