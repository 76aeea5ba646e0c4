# Comparator input pair and the MOS capacitors of its integration nodes, nfets of 2 um by 0.3 um
primitive mos_pair
type nfet_01v8
w 2
l 0.3
devices {a b ca cb}
nets {
    a {d p g inp s x0}
    b {d r g inn s x0}
    ca {d vss g p s vss}
    cb {d vss g r s vss}
}
pattern {
    CAABBBBAAD
    DAABBBBAAC
}
