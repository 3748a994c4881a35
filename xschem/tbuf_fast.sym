v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en_n dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
T {in} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {en_n} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {vbn} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vbp} -75 14 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {out} 75 -66 0 1 0.15 0.15 {}
T {@name} -75 -78 0 0 0.2 0.2 {}
T {@symname} -40 56 0 0 0.2 0.2 {}
