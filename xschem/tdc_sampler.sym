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
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=clkb dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=qb dir=out}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -40 -60 -40 {}
T {d} -55 -47 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {clk} -55 -27 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {clkb} -55 -7 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {q} 55 -47 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {qb} 55 -27 0 1 0.15 0.15 {}
T {@name} -55 -58 0 0 0.2 0.2 {}
T {@symname} -55 40 0 0 0.2 0.2 {}
