# Comparator input pair, in one row so that each input couples alike to its own drain
primitive mos_pair
type nfet_01v8
w 4
l 0.15
devices {a b}
nets {
    a {d p g inp s x0}
    b {d r g inn s x0}
}
pattern ABBABAAB
