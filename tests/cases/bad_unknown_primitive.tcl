# A primitive that BAMRES does not have
primitive mim_grid
unit 5
capacitors {ca cb}
pattern {AB BA}
