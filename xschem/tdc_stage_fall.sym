v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=y dir=out}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -100 -20 -80 -20 {}
T {a} -75 -26 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {y} 75 -26 0 1 0.15 0.15 {}
T {@name} -75 -38 0 0 0.2 0.2 {}
T {@symname} -40 16 0 0 0.2 0.2 {}
