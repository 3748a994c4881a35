v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=p1a dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=p1b dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=f2_0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=f2_1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=f2_2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=f2_3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=f2_4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=f2_5 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=f2_6 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=f2_7 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vbp dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=ring dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=dco_out dir=out}
T {p1a} -75 -126 0 0 0.15 0.15 {}
T {p1b} -75 -106 0 0 0.15 0.15 {}
T {f2_0} -75 -86 0 0 0.15 0.15 {}
T {f2_1} -75 -66 0 0 0.15 0.15 {}
T {f2_2} -75 -46 0 0 0.15 0.15 {}
T {f2_3} -75 -26 0 0 0.15 0.15 {}
T {f2_4} -75 -6 0 0 0.15 0.15 {}
T {f2_5} -75 14 0 0 0.15 0.15 {}
T {f2_6} -75 34 0 0 0.15 0.15 {}
T {f2_7} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {vbp} -75 94 0 0 0.15 0.15 {}
T {ring} 75 -126 0 1 0.15 0.15 {}
T {dco_out} 75 -106 0 1 0.15 0.15 {}
T {@name} -75 -138 0 0 0.2 0.2 {}
T {@symname} -40 116 0 0 0.2 0.2 {}
