# C3,D of both sides, 2 units of 0.85 pF each side
primitive mim_array
unit 20.46
dummy 2
capacitors {c3p c3n}
pattern {
    AB
    BA
}
