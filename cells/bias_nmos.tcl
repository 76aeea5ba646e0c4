# Constant-gm core nfets: the reference n1 and the four-fold n2 over R_bias
primitive mos_pair
type nfet_01v8
w 10
l 2
devices {n1 n2}
nets {
    n1 {d vbn g vbn s vss}
    n2 {d vbp g vbn s nr}
}
pattern BBABB
