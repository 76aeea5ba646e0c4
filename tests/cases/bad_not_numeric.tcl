# A unit size that is not a number
primitive mim_array
unit five
capacitors {ca cb}
pattern {AB BA}
