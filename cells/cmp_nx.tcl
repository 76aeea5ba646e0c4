# Comparator cross-coupled nfets and the output inverters' nfets
primitive mos_pair
type nfet_01v8
w {c 1.68 d 1.68 v 0.42 x 0.42}
l 0.15
devices {c d v x}
nets {
    c {d on g op s p}
    d {d op g on s r}
    v {d onb g on s vss}
    x {d opb g op s vss}
}
pattern {
    CD
    AB
}
tolerance 0.75
dummies 0
