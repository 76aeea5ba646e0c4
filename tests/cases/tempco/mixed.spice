** xschem-style netlist with every resistor type
.subckt mixed a b c d e f g vss dnw
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=200 mult=1 m=1
XR2 b c vss sky130_fd_pr__res_xhigh_po_1p41
+ L = 1.5k mult=1 m=1
XR3 c d vss sky130_fd_pr__res_high_po_0p35 L=149.795 mult=1 m=1
XR4 d e dnw sky130_fd_pr__res_iso_pw W=2.65 L=69.665 mult=1 m=1
xr5 e f vss SKY130_FD_PR__RES_XHIGH_PO w=690m l=0.25k ; base model
XM1 f g vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XC1 g vss sky130_fd_pr__cap_mim_m3_1 W=20.46 L=20.46 MF=1 m=1
.ends
