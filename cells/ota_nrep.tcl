# Replica of the input pair and the tail sink, three long units in series
primitive mos_pair
type nfet_01v8
w 4.36
l 4
devices {rep ma mb mc}
nets {
    rep {d ar g cmi s sr}
    ma {d t g dr s m1}
    mb {d m1 g dr s m2}
    mc {d m2 g dr s vss}
}
pattern {
    ABCA
    AADA
}
tolerance 1
