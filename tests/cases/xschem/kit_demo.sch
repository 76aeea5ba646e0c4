v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -130 -10 -90 -10 {lab=ck}
N -130 10 -90 10 {lab=d0}
N 90 -10 130 -10 {lab=q0}
N 90 10 130 10 {lab=qn0}
N -130 90 -90 90 {lab=ck}
N -130 110 -90 110 {lab=d1}
N 90 90 130 90 {lab=q1}
N 90 110 130 110 {lab=qn1}
N -80 200 -40 200 {lab=clk}
N 40 200 80 200 {lab=ck}
N 320 -60 320 -30 {lab=out0}
N 240 0 280 0 {lab=q0}
N 320 30 320 60 {lab=vss}
N 320 0 360 0 {lab=vss}
N 320 180 320 210 {lab=out1}
N 240 240 280 240 {lab=q1}
N 320 270 320 300 {lab=vss}
N 320 240 360 240 {lab=vss}
C {sky130_stdcells/dfxbp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -130 -10 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} -130 10 0 0 {name=l2 lab=d0}
C {devices/lab_pin.sym} 130 -10 2 0 {name=l3 lab=q0}
C {devices/lab_pin.sym} 130 10 2 0 {name=l4 lab=qn0}
C {sky130_stdcells/dfxbp_1.sym} 0 100 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -130 90 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} -130 110 0 0 {name=l6 lab=d1}
C {devices/lab_pin.sym} 130 90 2 0 {name=l7 lab=q1}
C {devices/lab_pin.sym} 130 110 2 0 {name=l8 lab=qn1}
C {sky130_stdcells/buf_2.sym} 0 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 200 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 80 200 2 0 {name=l10 lab=ck}
C {sky130_stdcells/tapvpwrvgnd_1.sym} 0 280 0 0 {name=x2 VGND=vss VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
L=1
W=0.42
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
C {devices/lab_pin.sym} 320 -60 0 0 {name=l11 lab=out0}
C {devices/lab_pin.sym} 240 0 0 0 {name=l12 lab=q0}
C {devices/lab_pin.sym} 320 60 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 360 0 2 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M2
L=1
W=0.42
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
C {devices/lab_pin.sym} 320 180 0 0 {name=l15 lab=out1}
C {devices/lab_pin.sym} 240 240 0 0 {name=l16 lab=q1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 360 240 2 0 {name=l18 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=d0}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=d1}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=out0}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=out1}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
