v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 130 0 0 0.3 0.3 {hcenter=true}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=gm_trim0 dir=in}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=gm_trim1 dir=in}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=gm_trim2 dir=in}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=gm_trim3 dir=in}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=out}
T {vdd} -55 -6 0 0 0.2 0.2 {}
T {vss} -55 14 0 0 0.2 0.2 {}
T {gm_trim0} -55 34 0 0 0.2 0.2 {}
T {gm_trim1} -55 54 0 0 0.2 0.2 {}
T {gm_trim2} -55 74 0 0 0.2 0.2 {}
T {gm_trim3} -55 94 0 0 0.2 0.2 {}
T {vbn} 55 -6 0 1 0.2 0.2 {}
T {vbp} 55 14 0 1 0.2 0.2 {}
