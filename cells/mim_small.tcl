# Smallest MIM array: a 2 x 2 common centroid in its dummy ring
primitive mim_array
unit 5
dummy 2
capacitors {ca cb}
pattern {
    AB
    BA
}
