# Clocked tail of the comparator in two parallel halves
primitive mos_pair
type nfet_01v8
w 4.2
l 0.15
devices {ta tb}
nets {
    ta {d x0 g clk s vss}
    tb {d x0 g clk s vss}
}
pattern AB
tolerance 0.5
dummies 0
