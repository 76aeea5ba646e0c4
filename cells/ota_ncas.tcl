# OTA nfet cascodes of both sides and of the replica, and the vcn diode
primitive mos_pair
type nfet_01v8
w 10
l 2
devices {cn cp cr cd}
nets {
    cn {d outn g vcn s an}
    cp {d outp g vcn s ap}
    cr {d dr g vcn s ar}
    cd {d vcn g vcn s y}
}
pattern {
    AC
    DB
}
tolerance 1
