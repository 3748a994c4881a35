v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 -40 -60 -40 -40 {}
L 4 -40 40 -40 60 {}
L 4 -80 0 -60 0 {}
T {in} -55 -7 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {out} 15 -7 0 0 0.15 0.15 {}
T {@name} -40 -15 0 0 0.2 0.2 {}
T {@symname} -40 5 0 0 0.2 0.2 {}
