v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {w=4.8u ng=2: drives the rising start edge,
sized with the falling stage for equal steps} 100 -74 0 0 0.16 0.16 {}
T {w=0.6u: only resets the tap, kept small to
unload the stage before} 100 46 0 0 0.16 0.16 {}
N 80 -160 100 -160 {}
N 80 160 100 160 {}
N 20 -60 80 -60 {}
N 20 60 80 60 {}
N 20 0 20 30 {}
N 20 -160 20 -90 {}
N 20 90 20 160 {}
N 80 -160 80 -60 {}
N 80 60 80 160 {}
N -20 0 -20 60 {}
N -100 0 -20 0 {}
N 20 0 160 0 {}
N -100 -160 20 -160 {}
N -100 160 20 160 {}
N 20 -160 80 -160 {}
N 20 160 80 160 {}
N -20 -60 -20 0 {}
N 20 -30 20 0 {}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=a}
C {opin.sym} 160 0 0 0 {name=p4 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
