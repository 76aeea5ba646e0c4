# Comparator cross-coupled nfets and the output inverters' nfets, 0.42 um by 0.15 um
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
# One row, because in two rows a channel takes more tracks than it is given
# and shorts onb to the body
pattern CDABBADC
