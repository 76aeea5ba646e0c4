# CMFB sense pairs: each output against the input common mode
primitive mos_pair
type nfet_01v8
w 0.42
l 4
devices {sa sb sc sd}
nets {
    sa {d mm g outp s ct1}
    sb {d ctl g cmi s ct1}
    sc {d mm g outn s ct2}
    sd {d ctl g cmi s ct2}
}
pattern {
    BCAD
    DACB
}
