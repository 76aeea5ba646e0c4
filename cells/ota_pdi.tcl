# CMFB diode of the output sense side, and the vcp diode as one long unit over two in parallel
primitive mos_pair
type pfet_01v8
w 0.42
l 8
devices {dm dva dvb}
nets {
    dm {d mm g mm s vdd}
    dva {d vcp g vcp s va}
    dvb {d va g vcp s vdd}
}
pattern {
    AA
    CB
    AC
    AA
}
tolerance 1
dummies 0
