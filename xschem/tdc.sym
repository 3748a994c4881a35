v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -382.5 2.5 -377.5 {name=vdd dir=inout}
B 5 -2.5 377.5 2.5 382.5 {name=vss dir=inout}
B 5 -102.5 -342.5 -97.5 -337.5 {name=up dir=in}
B 5 -102.5 -322.5 -97.5 -317.5 {name=dn dir=in}
B 5 97.5 -342.5 102.5 -337.5 {name=q_0 dir=out}
B 5 97.5 -322.5 102.5 -317.5 {name=q_1 dir=out}
B 5 97.5 -302.5 102.5 -297.5 {name=q_2 dir=out}
B 5 97.5 -282.5 102.5 -277.5 {name=q_3 dir=out}
B 5 97.5 -262.5 102.5 -257.5 {name=q_4 dir=out}
B 5 97.5 -242.5 102.5 -237.5 {name=q_5 dir=out}
B 5 97.5 -222.5 102.5 -217.5 {name=q_6 dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=q_7 dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=q_8 dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=q_9 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=q_10 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=q_11 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=q_12 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=q_13 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=q_14 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=q_15 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=q_16 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=q_17 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=q_18 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=q_19 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=q_20 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=q_21 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=q_22 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=q_23 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=q_24 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=q_25 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=q_26 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=q_27 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=q_28 dir=out}
B 5 97.5 237.5 102.5 242.5 {name=q_29 dir=out}
B 5 97.5 257.5 102.5 262.5 {name=q_30 dir=out}
B 5 97.5 277.5 102.5 282.5 {name=q_31 dir=out}
B 5 97.5 297.5 102.5 302.5 {name=sign dir=out}
L 4 -80 -360 80 -360 {}
L 4 80 -360 80 360 {}
L 4 80 360 -80 360 {}
L 4 -80 360 -80 -360 {}
L 4 0 -380 0 -360 {}
L 4 0 360 0 380 {}
L 4 -100 -340 -80 -340 {}
T {up} -75 -346 0 0 0.15 0.15 {}
L 4 -100 -320 -80 -320 {}
T {dn} -75 -326 0 0 0.15 0.15 {}
L 4 80 -340 100 -340 {}
T {q_0} 75 -346 0 1 0.15 0.15 {}
L 4 80 -320 100 -320 {}
T {q_1} 75 -326 0 1 0.15 0.15 {}
L 4 80 -300 100 -300 {}
T {q_2} 75 -306 0 1 0.15 0.15 {}
L 4 80 -280 100 -280 {}
T {q_3} 75 -286 0 1 0.15 0.15 {}
L 4 80 -260 100 -260 {}
T {q_4} 75 -266 0 1 0.15 0.15 {}
L 4 80 -240 100 -240 {}
T {q_5} 75 -246 0 1 0.15 0.15 {}
L 4 80 -220 100 -220 {}
T {q_6} 75 -226 0 1 0.15 0.15 {}
L 4 80 -200 100 -200 {}
T {q_7} 75 -206 0 1 0.15 0.15 {}
L 4 80 -180 100 -180 {}
T {q_8} 75 -186 0 1 0.15 0.15 {}
L 4 80 -160 100 -160 {}
T {q_9} 75 -166 0 1 0.15 0.15 {}
L 4 80 -140 100 -140 {}
T {q_10} 75 -146 0 1 0.15 0.15 {}
L 4 80 -120 100 -120 {}
T {q_11} 75 -126 0 1 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {q_12} 75 -106 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {q_13} 75 -86 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {q_14} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {q_15} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {q_16} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {q_17} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {q_18} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {q_19} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {q_20} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {q_21} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {q_22} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {q_23} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
T {q_24} 75 134 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
T {q_25} 75 154 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
T {q_26} 75 174 0 1 0.15 0.15 {}
L 4 80 200 100 200 {}
T {q_27} 75 194 0 1 0.15 0.15 {}
L 4 80 220 100 220 {}
T {q_28} 75 214 0 1 0.15 0.15 {}
L 4 80 240 100 240 {}
T {q_29} 75 234 0 1 0.15 0.15 {}
L 4 80 260 100 260 {}
T {q_30} 75 254 0 1 0.15 0.15 {}
L 4 80 280 100 280 {}
T {q_31} 75 274 0 1 0.15 0.15 {}
L 4 80 300 100 300 {}
T {sign} 75 294 0 1 0.15 0.15 {}
T {@name} -75 -358 0 0 0.2 0.2 {}
T {@symname} -40 336 0 0 0.2 0.2 {}
