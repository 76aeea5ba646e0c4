# Pair of nfet switches for the kit cell test block, long enough to spread its pins
primitive mos_pair
type nfet_01v8
w 0.42
l 1
devices {a b}
nets {
    a {d out0 g q0 s vss}
    b {d out1 g q1 s vss}
}
pattern AB
tolerance 0.5
dummies 0
