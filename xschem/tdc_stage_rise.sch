v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=a}
C {opin.sym} 160 0 0 0 {name=p4 lab=y}
N -100 -160 100 -160 {}
N -100 160 100 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -60 80 -60 {}
T {w=4.8u ng=2: drives the rising start edge,
sized with the falling stage for equal steps} 100 -74 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 60 80 60 {}
T {w=0.6u: only resets the tap, kept small to
unload the stage before} 100 46 0 0 0.16 0.16 {}
N 20 -30 20 30 {}
N 20 -90 20 -160 {}
N 20 90 20 160 {}
N 80 -160 80 -60 {}
N 80 60 80 160 {}
N -20 -60 -20 60 {}
N -100 0 -20 0 {}
N 20 0 160 0 {}
