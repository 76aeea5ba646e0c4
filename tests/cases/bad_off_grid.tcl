# A unit size off the 5 nm manufacturing grid
primitive mim_array
unit 5.0025
capacitors {ca cb}
pattern {AB BA}
