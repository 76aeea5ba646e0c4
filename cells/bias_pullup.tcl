# Weak pull-up of the start-up inverter, one long pfet beside one held off
primitive mos_pair
type pfet_01v8
w 0.42
l 20
devices {pa pb}
nets {
    pa {d su g vbn s vdd}
    pb {d su g vdd s vdd}
}
pattern {
    A
    B
}
tolerance 1
dummies 0
