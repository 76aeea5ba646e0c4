# OTA pfet cascodes of both sides
primitive mos_pair
type pfet_01v8
w 4
l 4
devices {qn qp}
nets {
    qn {d outn g vcp s bn}
    qp {d outp g vcp s bp}
}
pattern AB
tolerance 1
