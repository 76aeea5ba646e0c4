# NOR SR latch of the comparator, pfets
primitive mos_pair
type pfet_01v8
w 1.68
l 0.15
devices {k l o p}
nets {
    k {d m1 g opb s vdd}
    l {d q g qb s m1}
    o {d m2 g onb s vdd}
    p {d qb g q s m2}
}
pattern {
    AB
    DC
}
tolerance 0.75
dummies 0
