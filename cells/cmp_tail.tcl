# Clocked tail of the comparator in two parallel halves, long enough to hold the input pair in weak inversion
primitive mos_pair
type nfet_01v8
w 0.42
l 0.6
devices {ta tb}
nets {
    ta {d x0 g clk s vss}
    tb {d x0 g clk s vss}
}
pattern AB
tolerance 0.5
