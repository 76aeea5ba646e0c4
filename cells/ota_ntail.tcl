# OTA bias sinks from vbn: the two CMFB tails, the vcp diode feed and the load diode feed
primitive mos_pair
type nfet_01v8
w 10
l 2
devices {ta tb tc td}
nets {
    ta {d ct1 g vbn s vss}
    tb {d ct2 g vbn s vss}
    tc {d vcp g vbn s vss}
    td {d vbl g vbn s vss}
}
pattern {
    AC
    DB
}
tolerance 1
