# Precharge of the comparator's outputs and integration nodes
primitive mos_pair
type pfet_01v8
w 0.42
l 0.15
devices {g h i j}
nets {
    g {d on g clk s vdd}
    h {d op g clk s vdd}
    i {d p g clk s vdd}
    j {d r g clk s vdd}
}
pattern {
    AB
    CD
}
tolerance 0.75
dummies 0
