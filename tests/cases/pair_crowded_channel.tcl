# Four-device pair in two rows whose buses crowd a channel
primitive mos_pair
type nfet_01v8
w 0.42
l 0.15
devices {c d v x}
nets {
    c {d on g op s p}
    d {d op g on s r}
    v {d onb g on s vss}
    x {d opb g op s vss}
}
pattern {
    CABD
    DBAC
}
