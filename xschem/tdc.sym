v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -360 60 -360 {}
L 4 60 -360 60 360 {}
L 4 60 360 -60 360 {}
L 4 -60 360 -60 -360 {}
B 5 -2.5 -382.5 2.5 -377.5 {name=vdd dir=inout}
B 5 -2.5 377.5 2.5 382.5 {name=vss dir=inout}
B 5 -82.5 -342.5 -77.5 -337.5 {name=up dir=in}
B 5 -82.5 -322.5 -77.5 -317.5 {name=dn dir=in}
B 5 77.5 -342.5 82.5 -337.5 {name=q_0 dir=out}
B 5 77.5 -322.5 82.5 -317.5 {name=q_1 dir=out}
B 5 77.5 -302.5 82.5 -297.5 {name=q_2 dir=out}
B 5 77.5 -282.5 82.5 -277.5 {name=q_3 dir=out}
B 5 77.5 -262.5 82.5 -257.5 {name=q_4 dir=out}
B 5 77.5 -242.5 82.5 -237.5 {name=q_5 dir=out}
B 5 77.5 -222.5 82.5 -217.5 {name=q_6 dir=out}
B 5 77.5 -202.5 82.5 -197.5 {name=q_7 dir=out}
B 5 77.5 -182.5 82.5 -177.5 {name=q_8 dir=out}
B 5 77.5 -162.5 82.5 -157.5 {name=q_9 dir=out}
B 5 77.5 -142.5 82.5 -137.5 {name=q_10 dir=out}
B 5 77.5 -122.5 82.5 -117.5 {name=q_11 dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=q_12 dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=q_13 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=q_14 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=q_15 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=q_16 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=q_17 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=q_18 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=q_19 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=q_20 dir=out}
B 5 77.5 77.5 82.5 82.5 {name=q_21 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=q_22 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=q_23 dir=out}
B 5 77.5 137.5 82.5 142.5 {name=q_24 dir=out}
B 5 77.5 157.5 82.5 162.5 {name=q_25 dir=out}
B 5 77.5 177.5 82.5 182.5 {name=q_26 dir=out}
B 5 77.5 197.5 82.5 202.5 {name=q_27 dir=out}
B 5 77.5 217.5 82.5 222.5 {name=q_28 dir=out}
B 5 77.5 237.5 82.5 242.5 {name=q_29 dir=out}
B 5 77.5 257.5 82.5 262.5 {name=q_30 dir=out}
B 5 77.5 277.5 82.5 282.5 {name=q_31 dir=out}
B 5 77.5 297.5 82.5 302.5 {name=sign dir=out}
L 4 0 -380 0 -360 {}
L 4 0 360 0 380 {}
L 4 -80 -340 -60 -340 {}
T {up} -55 -347 0 0 0.15 0.15 {}
L 4 -80 -320 -60 -320 {}
T {dn} -55 -327 0 0 0.15 0.15 {}
L 4 60 -340 80 -340 {}
T {q_0} 55 -347 0 1 0.15 0.15 {}
L 4 60 -320 80 -320 {}
T {q_1} 55 -327 0 1 0.15 0.15 {}
L 4 60 -300 80 -300 {}
T {q_2} 55 -307 0 1 0.15 0.15 {}
L 4 60 -280 80 -280 {}
T {q_3} 55 -287 0 1 0.15 0.15 {}
L 4 60 -260 80 -260 {}
T {q_4} 55 -267 0 1 0.15 0.15 {}
L 4 60 -240 80 -240 {}
T {q_5} 55 -247 0 1 0.15 0.15 {}
L 4 60 -220 80 -220 {}
T {q_6} 55 -227 0 1 0.15 0.15 {}
L 4 60 -200 80 -200 {}
T {q_7} 55 -207 0 1 0.15 0.15 {}
L 4 60 -180 80 -180 {}
T {q_8} 55 -187 0 1 0.15 0.15 {}
L 4 60 -160 80 -160 {}
T {q_9} 55 -167 0 1 0.15 0.15 {}
L 4 60 -140 80 -140 {}
T {q_10} 55 -147 0 1 0.15 0.15 {}
L 4 60 -120 80 -120 {}
T {q_11} 55 -127 0 1 0.15 0.15 {}
L 4 60 -100 80 -100 {}
T {q_12} 55 -107 0 1 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {q_13} 55 -87 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {q_14} 55 -67 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {q_15} 55 -47 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {q_16} 55 -27 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {q_17} 55 -7 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {q_18} 55 13 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {q_19} 55 33 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {q_20} 55 53 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
T {q_21} 55 73 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
T {q_22} 55 93 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
T {q_23} 55 113 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
T {q_24} 55 133 0 1 0.15 0.15 {}
L 4 60 160 80 160 {}
T {q_25} 55 153 0 1 0.15 0.15 {}
L 4 60 180 80 180 {}
T {q_26} 55 173 0 1 0.15 0.15 {}
L 4 60 200 80 200 {}
T {q_27} 55 193 0 1 0.15 0.15 {}
L 4 60 220 80 220 {}
T {q_28} 55 213 0 1 0.15 0.15 {}
L 4 60 240 80 240 {}
T {q_29} 55 233 0 1 0.15 0.15 {}
L 4 60 260 80 260 {}
T {q_30} 55 253 0 1 0.15 0.15 {}
L 4 60 280 80 280 {}
T {q_31} 55 273 0 1 0.15 0.15 {}
L 4 60 300 80 300 {}
T {sign} 55 293 0 1 0.15 0.15 {}
T {@name} -55 -358 0 0 0.2 0.2 {}
T {@symname} -55 340 0 0 0.2 0.2 {}
