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
C {pair_small.sym} 0 0 0 0 {name=x1
