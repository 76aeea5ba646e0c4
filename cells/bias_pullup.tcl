# Weak pull-up of the start-up inverter, four long pfets in series
primitive mos_pair
type pfet_01v8
w 0.42
l 10
devices {pa pb pc pd}
nets {
    pa {d m1 g vbn s vdd}
    pb {d m2 g vbn s m1}
    pc {d m3 g vbn s m2}
    pd {d su g vbn s m3}
}
pattern {
    AB
    DC
}
tolerance 1
dummies 0
