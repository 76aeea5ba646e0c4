# OTA feeds from vbp: the replica feed as two bias units in series, twice, and the vcn feed
primitive mos_pair
type pfet_01v8
w 4
l 4
devices {pra prb pn}
nets {
    pra {d dr g vbp s pm}
    prb {d pm g vbp s vdd}
    pn {d vcn g vbp s vdd}
}
pattern ABCBA
dummies 0
