v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=up dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=dn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=q_[0..31] dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=sign dir=out}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
T {up} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {dn} -75 -6 0 0 0.15 0.15 {}
L 7 80 -20 100 -20 {}
T {q_[0..31]} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {sign} 75 -6 0 1 0.15 0.15 {}
T {@name} -75 -58 0 0 0.2 0.2 {}
T {@symname} -40 36 0 0 0.2 0.2 {}
