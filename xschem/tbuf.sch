v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tri-state buffer of fine1} -140 -420 0 0 0.2 0.2 {}
T {enables sit at the output so that a disabled buffer
does not couple its input into the shared output} -140 -380 0 0 0.2 0.2 {}
T {w=2.4u ng=2: 2.4 times the nmos, trips above mid where the ramps overlap most evenly; 16 of them load each ramp} 110 -160 0 0 0.2 0.2 {}
T {w=2.4u ng=2: as wide as the input device, fingers halve the shared drain} 110 -70 0 0 0.2 0.2 {}
T {w=1u ng=2: as wide as the input device, fingers halve the shared drain} 110 50 0 0 0.2 0.2 {}
T {w=1u ng=2: 1.2u gave a first fine1 step of 2.6 ps at typ against 3.5 ps} 110 140 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um, shared diffusion} 740 -85 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um, shared diffusion} 740 125 0 0 0.2 0.2 {}
T {3 um x 0.3 fF/um, drain strap in the bank} 740 20 0 0 0.2 0.2 {}
T {pull-up} -140 -170 0 0 0.2 0.2 {}
T {pull-down} -140 20 0 0 0.2 0.2 {}
N 20 -210 20 -180 {lab=vdd}
N 20 180 20 210 {lab=vss}
N 20 -120 20 -105 {lab=input_p}
N 20 -105 20 -90 {lab=input_p}
N 20 -105 720 -105 {lab=input_p}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 820 0 {lab=out}
N 20 90 20 105 {lab=input_n}
N 20 105 20 120 {lab=input_n}
N 20 105 720 105 {lab=input_n}
N -140 -150 -20 -150 {lab=in}
N -140 -150 -140 0 {lab=in}
N -140 0 -140 150 {lab=in}
N -140 150 -20 150 {lab=in}
N -220 0 -140 0 {lab=in}
N -60 -60 -20 -60 {lab=en_n}
N -60 60 -20 60 {lab=en}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=en_n}
C {opin.sym} -600 -300 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M4 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 680 -105 0 0 {name=l7 lab=input_p}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=out}
C {lab_wire.sym} 680 105 0 0 {name=l9 lab=input_n}
C {capa.sym} 720 -75 0 0 {name=C1 m=1 value=0.2f}
C {lab_pin.sym} 720 -45 0 1 {name=l10 lab=vss}
C {capa.sym} 720 135 0 0 {name=C2 m=1 value=0.2f}
C {lab_pin.sym} 720 165 0 1 {name=l11 lab=vss}
C {capa.sym} 720 30 0 0 {name=C3 m=1 value=0.9f}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l13 lab=in}
C {lab_pin.sym} -60 -60 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} -60 60 0 0 {name=l15 lab=en}
