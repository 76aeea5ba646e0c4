v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference. n2 carries four times the current density of n1 over R_bias, so
gm of n1 times R_bias stays near ln(4)/n. gm_trim shorts segments of R_bias, so Gm rises with the code.
ns and nk with the weak pull-up start the core from the state with no current.} -200 -300 0 0 0.3 0.3 {}
C {bias_nmos.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 80 0 2 0 {name=l4 lab=nr}
C {devices/lab_pin.sym} 80 20 2 0 {name=l5 lab=vss}
C {bias_start.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=su}
C {devices/lab_pin.sym} 220 20 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 220 40 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 380 0 2 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 380 20 2 0 {name=l10 lab=vss}
C {bias_pmos.sym} 600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 520 20 0 0 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 680 0 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 680 20 2 0 {name=l14 lab=vdd}
C {bias_pullup.sym} 900 0 0 0 {name=x4}
C {devices/lab_pin.sym} 820 0 0 0 {name=l15 lab=su}
C {devices/lab_pin.sym} 820 20 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 980 0 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 20 2 0 {name=l18 lab=vdd}
C {bias_rtrim.sym} 1200 0 0 0 {name=x5}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l22 lab=nr}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l24 lab=gm_trim0}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l25 lab=gm_trim1}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l26 lab=gm_trim2}
C {devices/lab_pin.sym} 1280 20 2 0 {name=l27 lab=gm_trim3}
C {devices/lab_pin.sym} 1280 40 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1280 60 2 0 {name=l29 lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=gm_trim0}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=gm_trim1}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=gm_trim2}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=gm_trim3}
C {devices/opin.sym} -200 -80 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -200 -60 0 0 {name=p8 lab=vbp}
