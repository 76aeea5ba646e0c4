v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 0 -80 0 {lab=outn}
N -120 20 -80 20 {lab=inp}
N -120 40 -80 40 {lab=tail}
N -120 60 -80 60 {lab=outp}
N 80 0 120 0 {lab=inn}
N 80 20 120 20 {lab=tail}
N 80 40 120 40 {lab=vss}
N 180 0 220 0 {lab=tail}
N 180 20 220 20 {lab=source}
N 180 40 220 40 {lab=trim0}
N 180 60 220 60 {lab=trim1}
N 380 0 420 0 {lab=trim2}
N 380 20 420 20 {lab=vdd}
N 380 40 420 40 {lab=vss}
N 620 -60 620 -30 {lab=source}
N 540 0 580 0 {lab=bias}
N 620 30 620 60 {lab=vss}
N 620 0 660 0 {lab=vss}
C {pair_small.sym} 0 0 0 0 {name=x1}
C {res_trim_small.sym} 300 0 0 0 {name=x2}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -120 0 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -120 40 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} -120 60 0 0 {name=l4 lab=outp}
C {devices/lab_pin.sym} 120 0 2 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 120 20 2 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 120 40 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=tail}
C {devices/lab_pin.sym} 180 20 0 0 {name=l9 lab=source}
C {devices/lab_pin.sym} 180 40 0 0 {name=l10 lab=trim0}
C {devices/lab_pin.sym} 180 60 0 0 {name=l11 lab=trim1}
C {devices/lab_pin.sym} 420 0 2 0 {name=l12 lab=trim2}
C {devices/lab_pin.sym} 420 20 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 40 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l15 lab=source}
C {devices/lab_pin.sym} 540 0 0 0 {name=l16 lab=bias}
C {devices/lab_pin.sym} 620 60 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 660 0 2 0 {name=l18 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=bias}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=trim0}
C {devices/ipin.sym} -300 -80 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -300 -60 0 0 {name=p8 lab=trim2}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p10 lab=vss}
