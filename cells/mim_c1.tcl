# C1, floating, as two anti-parallel halves of 6 units each
primitive mim_array
unit 29.5
dummy 2
capacitors {c1a c1b}
pattern {
    AAABBB
    BBBAAA
}
