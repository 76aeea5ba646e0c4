# Comparator cross-coupled pfets and the precharge of its outputs, 0.42 um by 0.15 um
primitive mos_pair
type pfet_01v8
w 0.42
l 0.15
devices {e f g h}
nets {
    e {d on g op s vdd}
    f {d op g on s vdd}
    g {d on g clk s vdd}
    h {d op g clk s vdd}
}
pattern {
    CABD
    DBAC
}
