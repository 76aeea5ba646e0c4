# The key unit given twice
primitive mim_array
unit 5
dummy 2
capacitors {ca cb}
unit 6
pattern {AB BA}
