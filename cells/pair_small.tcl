# Small NMOS pair, interdigitated ABBA in a p-tap ring
primitive mos_pair
type nfet_01v8
w 2
l 1
devices {a b}
pattern ABBA
