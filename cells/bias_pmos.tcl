# Constant-gm core pfets: the mirror p1 and p2, and the stability capacitor pc on vbp
primitive mos_pair
type pfet_01v8
w 4
l 4
devices {p1 p2 pc}
nets {
    p1 {d vbn g vbp s vdd}
    p2 {d vbp g vbp s vdd}
    pc {d vdd g vbp s vdd}
}
pattern CABBAC
