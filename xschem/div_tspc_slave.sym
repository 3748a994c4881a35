v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ck dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=rst dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=x dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
L 4 -40 -100 -40 -80 {}
L 4 -40 80 -40 100 {}
L 4 -80 -40 -60 -40 {}
T {ck} -55 -47 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {rst} -55 -7 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {x} -55 33 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {q} 15 -47 0 0 0.15 0.15 {}
T {@name} -40 -15 0 0 0.2 0.2 {}
T {@symname} -40 5 0 0 0.2 0.2 {}
