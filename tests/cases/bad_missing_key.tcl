# No unit size
primitive mim_array
capacitors {ca cb}
pattern {AB BA}
