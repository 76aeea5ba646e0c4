# Deliberately garbled: the pattern brace is never closed
primitive mim_array
unit 5
capacitors {ca cb}
pattern {
    AB
    BA
