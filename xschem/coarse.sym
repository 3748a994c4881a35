v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=osc_in dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=en dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=c_0 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=c_1 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=c_2 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=c_3 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=c_4 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=c_5 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=c_6 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=c_7 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=c_8 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=c_9 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=c_10 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=c_11 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=c_12 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=c_13 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=c_14 dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=ca dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=ca_fast dir=out}
B 5 -102.5 157.5 -97.5 162.5 {name=vbn dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=vbp dir=in}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
L 4 -100 -180 -80 -180 {}
T {osc_in} -75 -186 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
T {en} -75 -166 0 0 0.15 0.15 {}
L 4 -100 -140 -80 -140 {}
T {c_0} -75 -146 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
T {c_1} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
T {c_2} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
T {c_3} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {c_4} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {c_5} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {c_6} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {c_7} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {c_8} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {c_9} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {c_10} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {c_11} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {c_12} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {c_13} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {c_14} -75 134 0 0 0.15 0.15 {}
L 4 80 -180 100 -180 {}
T {ca} 75 -186 0 1 0.15 0.15 {}
L 4 80 -160 100 -160 {}
T {ca_fast} 75 -166 0 1 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {vbn} -75 154 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
T {vbp} -75 174 0 0 0.15 0.15 {}
T {@name} -75 -198 0 0 0.2 0.2 {}
T {@symname} -40 176 0 0 0.2 0.2 {}
