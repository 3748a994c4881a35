v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
B 5 -102.5 -202.5 -97.5 -197.5 {name=ca dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=ca_fast dir=in}
B 5 -102.5 -182.5 -97.5 -177.5 {name=f1a_0 dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=f1a_1 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=f1a_2 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=f1a_3 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=f1a_4 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=f1a_5 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=f1a_6 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=f1a_7 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=f1b_0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=f1b_1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=f1b_2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=f1b_3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=f1b_4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=f1b_5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=f1b_6 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=f1b_7 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=vbn dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=vbp dir=in}
B 5 97.5 -202.5 102.5 -197.5 {name=p1a dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=p1b dir=out}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
L 4 0 -240 0 -220 {}
L 4 0 220 0 240 {}
L 4 -100 -200 -80 -200 {}
T {ca} -75 -206 0 0 0.15 0.15 {}
L 4 -100 -180 -80 -180 {}
T {f1a_0} -75 -186 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
T {f1a_1} -75 -166 0 0 0.15 0.15 {}
L 4 -100 -140 -80 -140 {}
T {f1a_2} -75 -146 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
T {f1a_3} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
T {f1a_4} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {f1a_5} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {f1a_6} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {f1a_7} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {f1b_0} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {f1b_1} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {f1b_2} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {f1b_3} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {f1b_4} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {f1b_5} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {f1b_6} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {f1b_7} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {vbn} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {vbp} -75 154 0 0 0.15 0.15 {}
L 4 80 -200 100 -200 {}
T {p1a} 75 -206 0 1 0.15 0.15 {}
L 4 80 -180 100 -180 {}
T {p1b} 75 -186 0 1 0.15 0.15 {}
L 4 80 -160 100 -160 {}
T {ca_fast} 75 -166 0 1 0.15 0.15 {}
T {@name} -75 -218 0 0 0.2 0.2 {}
T {@symname} -40 196 0 0 0.2 0.2 {}
