# NOR SR latch of the comparator, nfets
primitive mos_pair
type nfet_01v8
w 0.84
l 0.15
devices {m n q r}
nets {
    m {d q g opb s vss}
    n {d q g qb s vss}
    q {d qb g onb s vss}
    r {d qb g q s vss}
}
pattern {
    AB
    DC
}
tolerance 0.75
dummies 0
