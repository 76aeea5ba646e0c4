# No primitive named
unit 5
capacitors {ca cb}
pattern {AB BA}
