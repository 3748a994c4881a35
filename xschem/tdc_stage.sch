v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=a}
C {opin.sym} -400 -940 0 0 {name=p4 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {w=1.2u: 1.5 times the nmos gives the shortest stage delay} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 110 0 0 {name=l6 lab=y}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=vss}
T {w=0.8u: large against the sampler gate, for the shortest tau} 40 120 0 0 0.2 0.2 {}
