v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fin dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=fout dir=out}
B 5 77.5 37.5 82.5 42.5 {name=rin dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=sel dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=rout dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ramp dir=out}
B 5 37.5 77.5 42.5 82.5 {name=vbn dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=vbp dir=in}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 -40 60 -40 80 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 40 60 40 80 {}
L 4 40 -80 40 -60 {}
T {@name} -55 -55 0 0 0.2 0.2 {}
T {@symname} -55 -10 0 0 0.2 0.2 {}
T {fin} -55 -47 0 0 0.15 0.15 {}
T {en} -55 -7 0 0 0.15 0.15 {}
T {rout} -55 33 0 0 0.15 0.15 {}
T {fout} 30 -47 0 0 0.15 0.15 {}
T {rin} 35 33 0 0 0.15 0.15 {}
T {ramp} 25 -7 0 0 0.15 0.15 {}
T {sel} -50 45 0 0 0.15 0.15 {}
T {vbn} 25 45 0 0 0.15 0.15 {}
T {vbp} 25 -55 0 0 0.15 0.15 {}
