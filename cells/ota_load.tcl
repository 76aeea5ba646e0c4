# Fixed part of the OTA loads, mirrored 2 to 3 from the load diode
primitive mos_pair
type pfet_01v8
w 0.5
l 16
devices {la lb ld}
nets {
    la {d bn g vbl s vdd}
    lb {d bp g vbl s vdd}
    ld {d vbl g vbl s vdd}
}
pattern {
    AB
    BA
    CC
    CC
    CC
    AB
    BA
}
dummies 0
