# Comparator cross-coupled pfets and the output inverters' pfets. The inverters'
# pfets are three times their nfets, so that the winning output rises early.
primitive mos_pair
type pfet_01v8
w {e 3.36 f 3.36 u 1.26 w 1.26}
l 0.15
devices {e f u w}
nets {
    e {d on g op s vdd}
    f {d op g on s vdd}
    u {d onb g on s vdd}
    w {d opb g op s vdd}
}
pattern {
    AB
    CD
}
tolerance 0.75
dummies 0
