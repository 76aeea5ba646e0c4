# OTA input pair: 160 um2 of gate for each side in four units, common
# centroid over two rows, in a p-tap ring
primitive mos_pair
type nfet_01v8
w 10
l 4
devices {inp inn}
nets {
    inp {d outn g inp s sp}
    inn {d outp g inn s sn}
}
pattern {
    ABBA
    BAAB
}
