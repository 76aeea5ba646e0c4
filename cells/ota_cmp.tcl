# Controlled part of the OTA loads and the CMFB diode that drives it
primitive mos_pair
type pfet_01v8
w 0.42
l 4
devices {ka kb kd}
nets {
    ka {d bn g ctl s vdd}
    kb {d bp g ctl s vdd}
    kd {d ctl g ctl s vdd}
}
pattern {
    CA
    BC
    CB
    AC
}
dummies 0
