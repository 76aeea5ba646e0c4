v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator: the input pair (cmp_nin) on a clocked tail (cmp_tail), the
cross-coupled nfets (cmp_nx) and pfets (cmp_px), which also hold the output inverters, the
precharge of the outputs and of the integration nodes (cmp_ppre), and a NOR SR latch
(cmp_nlat, cmp_plat) whose outputs q and qb each drive one flip-flop of the DAC. The
inverters stay in the same state while the outputs precharge, so that both outputs see the
same load whatever the latch holds. q is high after a decision with inp above inn.} -200 -400 0 0 0.3 0.3 {}
C {cmp_nin.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=x0}
C {devices/lab_pin.sym} 80 0 2 0 {name=l4 lab=r}
C {devices/lab_pin.sym} 80 20 2 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 80 40 2 0 {name=l6 lab=vss}
C {cmp_nx.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=on}
C {devices/lab_pin.sym} 220 20 0 0 {name=l8 lab=op}
C {devices/lab_pin.sym} 220 40 0 0 {name=l9 lab=p}
C {devices/lab_pin.sym} 220 60 0 0 {name=l10 lab=r}
C {devices/lab_pin.sym} 380 0 2 0 {name=l11 lab=onb}
C {devices/lab_pin.sym} 380 20 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 380 40 2 0 {name=l13 lab=opb}
C {devices/lab_pin.sym} 380 60 2 0 {name=l14 lab=vss}
C {cmp_nlat.sym} 600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l15 lab=q}
C {devices/lab_pin.sym} 520 20 0 0 {name=l16 lab=opb}
C {devices/lab_pin.sym} 520 40 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 680 0 2 0 {name=l18 lab=qb}
C {devices/lab_pin.sym} 680 20 2 0 {name=l19 lab=onb}
C {devices/lab_pin.sym} 680 40 2 0 {name=l20 lab=vss}
C {cmp_px.sym} 900 0 0 0 {name=x4}
C {devices/lab_pin.sym} 820 0 0 0 {name=l21 lab=on}
C {devices/lab_pin.sym} 820 20 0 0 {name=l22 lab=op}
C {devices/lab_pin.sym} 820 40 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 980 0 2 0 {name=l24 lab=onb}
C {devices/lab_pin.sym} 980 20 2 0 {name=l25 lab=opb}
C {devices/lab_pin.sym} 980 40 2 0 {name=l26 lab=vdd}
C {cmp_ppre.sym} 1200 0 0 0 {name=x5}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l27 lab=on}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l28 lab=clk}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l30 lab=op}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l31 lab=p}
C {devices/lab_pin.sym} 1280 20 2 0 {name=l32 lab=r}
C {devices/lab_pin.sym} 1280 40 2 0 {name=l33 lab=vdd}
C {cmp_plat.sym} 1500 0 0 0 {name=x6}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l34 lab=m1}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l35 lab=opb}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l37 lab=q}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 1580 20 2 0 {name=l39 lab=m2}
C {devices/lab_pin.sym} 1580 40 2 0 {name=l40 lab=onb}
C {devices/lab_pin.sym} 1580 60 2 0 {name=l41 lab=vdd}
C {cmp_tail.sym} 1800 0 0 0 {name=x7}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l42 lab=x0}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 1880 0 2 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1880 20 2 0 {name=l45 lab=vss}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=q}
C {devices/opin.sym} -200 -80 0 0 {name=p7 lab=qb}
