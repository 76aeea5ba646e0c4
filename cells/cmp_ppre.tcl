# Precharge of the comparator's inner nodes and the output inverters' pfets, one unit each
primitive mos_pair
type pfet_01v8
w 0.42
l 0.15
devices {i j u w}
nets {
    i {d p g clk s vdd}
    j {d r g clk s vdd}
    u {d onb g on s vdd}
    w {d opb g op s vdd}
}
pattern {
    AB
    CD
}
tolerance 0.75
dummies 0
