# NOR SR latch of the comparator, pfets of 0.42 um by 0.15 um, two units each
primitive mos_pair
type pfet_01v8
w 0.42
l 0.15
devices {k l o p}
nets {
    k {d m1 g opb s vdd}
    l {d q g qb s m1}
    o {d m2 g onb s vdd}
    p {d qb g q s m2}
}
# One row, because in two rows a channel takes more tracks than it is given
# and shorts q to opb and qb to onb
pattern ABCDDCBA
dummies 0
