# Compensation of the replica loop, nfet gate capacitance on dr
primitive mos_pair
type nfet_01v8
w 10
l 3
devices {ca cb}
nets {
    ca {d vss g dr s vss}
    cb {d vss g dr s vss}
}
pattern AB
tolerance 1
dummies 0
