v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential folded OTA with a resistive tail. The replica nrep sets vcn and the tail
through dr, ota_rx senses the input common mode on cmi, and ota_cms with ota_cmp holds the
output common mode there through the controlled loads.} -200 -300 0 0 0.3 0.3 {}
C {pair_ota_in.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=an}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 lab=ap}
C {devices/lab_pin.sym} 80 0 2 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 80 20 2 0 {name=l6 lab=sp}
C {devices/lab_pin.sym} 80 40 2 0 {name=l7 lab=vss}
C {ota_nrep.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=ar}
C {devices/lab_pin.sym} 220 20 0 0 {name=l9 lab=cmi}
C {devices/lab_pin.sym} 220 40 0 0 {name=l10 lab=sr}
C {devices/lab_pin.sym} 220 60 0 0 {name=l11 lab=t}
C {devices/lab_pin.sym} 220 80 0 0 {name=l12 lab=dr}
C {devices/lab_pin.sym} 380 0 2 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 380 20 2 0 {name=l14 lab=m2}
C {devices/lab_pin.sym} 380 40 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 380 60 2 0 {name=l16 lab=vss}
C {ota_ntail.sym} 600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l17 lab=ct1}
C {devices/lab_pin.sym} 520 20 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 520 40 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 60 0 0 {name=l20 lab=ct2}
C {devices/lab_pin.sym} 680 0 2 0 {name=l21 lab=vcp}
C {devices/lab_pin.sym} 680 20 2 0 {name=l22 lab=vbl}
C {devices/lab_pin.sym} 680 40 2 0 {name=l23 lab=vss}
C {ota_ncas.sym} 900 0 0 0 {name=x4}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=outn}
C {devices/lab_pin.sym} 820 20 0 0 {name=l25 lab=vcn}
C {devices/lab_pin.sym} 820 40 0 0 {name=l26 lab=an}
C {devices/lab_pin.sym} 820 60 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 820 80 0 0 {name=l28 lab=ap}
C {devices/lab_pin.sym} 980 0 2 0 {name=l29 lab=dr}
C {devices/lab_pin.sym} 980 20 2 0 {name=l30 lab=ar}
C {devices/lab_pin.sym} 980 40 2 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 980 60 2 0 {name=l32 lab=vss}
C {ota_cms.sym} 1200 0 0 0 {name=x5}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l33 lab=mm}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l35 lab=ct1}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l36 lab=ctl}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l37 lab=cmi}
C {devices/lab_pin.sym} 1280 20 2 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 1280 40 2 0 {name=l39 lab=ct2}
C {devices/lab_pin.sym} 1280 60 2 0 {name=l40 lab=vss}
C {ota_pb.sym} 1500 0 0 0 {name=x6}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l41 lab=dr}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l43 lab=pm}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1580 20 2 0 {name=l45 lab=vcn}
C {devices/lab_pin.sym} 1580 40 2 0 {name=l46 lab=vdd}
C {ota_load.sym} 1800 0 0 0 {name=x7}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l47 lab=bn}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l48 lab=vbl}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1880 0 2 0 {name=l50 lab=bp}
C {devices/lab_pin.sym} 1880 20 2 0 {name=l51 lab=vdd}
C {ota_cmp.sym} 2100 0 0 0 {name=x8}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l52 lab=bn}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l53 lab=ctl}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2180 0 2 0 {name=l55 lab=bp}
C {devices/lab_pin.sym} 2180 20 2 0 {name=l56 lab=vdd}
C {ota_pdi.sym} 2400 0 0 0 {name=x9}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l57 lab=mm}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2320 40 0 0 {name=l59 lab=vcp}
C {devices/lab_pin.sym} 2480 0 2 0 {name=l60 lab=va}
C {devices/lab_pin.sym} 2480 20 2 0 {name=l61 lab=vdd}
C {ota_rtail.sym} 2700 0 0 0 {name=x10}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l62 lab=sp}
C {devices/lab_pin.sym} 2620 20 0 0 {name=l63 lab=t}
C {devices/lab_pin.sym} 2620 40 0 0 {name=l64 lab=sr}
C {devices/lab_pin.sym} 2780 0 2 0 {name=l65 lab=t}
C {devices/lab_pin.sym} 2780 20 2 0 {name=l66 lab=vss}
C {ota_rx.sym} 3000 0 0 0 {name=x11}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l67 lab=inp}
C {devices/lab_pin.sym} 2920 20 0 0 {name=l68 lab=cmi}
C {devices/lab_pin.sym} 2920 40 0 0 {name=l69 lab=inn}
C {devices/lab_pin.sym} 2920 60 0 0 {name=l70 lab=cmi}
C {devices/lab_pin.sym} 3080 0 2 0 {name=l71 lab=y}
C {devices/lab_pin.sym} 3080 20 2 0 {name=l72 lab=t}
C {devices/lab_pin.sym} 3080 40 2 0 {name=l73 lab=vss}
C {ota_pcas.sym} 3300 0 0 0 {name=x12}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l74 lab=outn}
C {devices/lab_pin.sym} 3220 20 0 0 {name=l75 lab=vcp}
C {devices/lab_pin.sym} 3220 40 0 0 {name=l76 lab=bn}
C {devices/lab_pin.sym} 3380 0 2 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 3380 20 2 0 {name=l78 lab=bp}
C {devices/lab_pin.sym} 3380 40 2 0 {name=l79 lab=vdd}
C {ota_ncap.sym} 3600 0 0 0 {name=x13}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 3520 20 0 0 {name=l81 lab=dr}
C {devices/lab_pin.sym} 3680 0 2 0 {name=l82 lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -200 -80 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -200 -60 0 0 {name=p8 lab=vbp}
