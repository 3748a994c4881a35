v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=vdd dir=inout}
B 5 -62.5 137.5 -57.5 142.5 {name=vss dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=n_0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=n_1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=n_2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=rst_n dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=fb dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=dith_clk dir=out}
L 4 -60 -140 -60 -120 {}
L 4 -60 120 -60 140 {}
L 4 -100 -80 -80 -80 {}
T {clk} -75 -87 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {n_0} -75 -47 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {n_1} -75 -7 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {n_2} -75 33 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {rst_n} -75 73 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {fb} 35 -87 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {dith_clk} 35 -47 0 0 0.15 0.15 {}
T {@name} -40 -15 0 0 0.2 0.2 {}
T {@symname} -40 5 0 0 0.2 0.2 {}
