v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starved tri-state buffer of fine2, current set by vbp and vbn} -140 -420 0 0 0.2 0.2 {}
T {enables sit at the output so that a disabled buffer
does not couple its input into the shared output} -140 -380 0 0 0.2 0.2 {}
T {w=12u l=0.13u: starved from vbp; minimum length keeps the gate on vbp small} 110 -250 0 0 0.2 0.2 {}
T {w=2.4u: 2x the nmos for a mid trip, 8 of them load p1a or p1b} 110 -160 0 0 0.2 0.2 {}
T {w=2.4u: as wide as the input device} 110 -70 0 0 0.2 0.2 {}
T {w=1.2u: as wide as the input device} 110 50 0 0 0.2 0.2 {}
T {w=1.2u: half the pmos; narrower inputs made the first fine1 step smaller} 110 140 0 0 0.2 0.2 {}
T {w=6u l=0.13u: starved from vbn, half M1} 110 230 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um, shared diffusion} 740 -85 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um, shared diffusion} 740 125 0 0 0.2 0.2 {}
T {3 um x 0.3 fF/um, drain strap in the bank} 740 20 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um, shared diffusion} 740 -175 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um, shared diffusion} 740 215 0 0 0.2 0.2 {}
T {pull-up} -140 -260 0 0 0.2 0.2 {}
T {pull-down} -140 20 0 0 0.2 0.2 {}
N 20 -300 20 -270 {lab=vdd}
N 20 270 20 300 {lab=vss}
N 20 -210 20 -195 {lab=source_p}
N 20 -195 20 -180 {lab=source_p}
N 20 -195 720 -195 {lab=source_p}
N 20 -120 20 -105 {lab=input_p}
N 20 -105 20 -90 {lab=input_p}
N 20 -105 720 -105 {lab=input_p}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 820 0 {lab=out}
N 20 90 20 105 {lab=input_n}
N 20 105 20 120 {lab=input_n}
N 20 105 720 105 {lab=input_n}
N 20 180 20 195 {lab=source_n}
N 20 195 20 210 {lab=source_n}
N 20 195 720 195 {lab=source_n}
N -140 -150 -20 -150 {lab=in}
N -140 -150 -140 0 {lab=in}
N -140 0 -140 150 {lab=in}
N -140 150 -20 150 {lab=in}
N -220 0 -140 0 {lab=in}
N -60 -60 -20 -60 {lab=en_n}
N -60 60 -20 60 {lab=en}
N -60 -240 -20 -240 {lab=vbp}
N -60 240 -20 240 {lab=vbn}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=en_n}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vbn}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vbp}
C {opin.sym} -600 -260 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 680 -195 0 0 {name=l9 lab=source_p}
C {lab_wire.sym} 680 -105 0 0 {name=l10 lab=input_p}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=out}
C {lab_wire.sym} 680 105 0 0 {name=l12 lab=input_n}
C {lab_wire.sym} 680 195 0 0 {name=l13 lab=source_n}
C {capa.sym} 720 -75 0 0 {name=C1 m=1 value=0.2f}
C {lab_pin.sym} 720 -45 0 1 {name=l14 lab=vss}
C {capa.sym} 720 135 0 0 {name=C2 m=1 value=0.2f}
C {lab_pin.sym} 720 165 0 1 {name=l15 lab=vss}
C {capa.sym} 720 30 0 0 {name=C3 m=1 value=0.9f}
C {lab_pin.sym} 720 60 0 1 {name=l16 lab=vss}
C {capa.sym} 720 -165 0 0 {name=C4 m=1 value=0.2f}
C {lab_pin.sym} 720 -135 0 1 {name=l17 lab=vss}
C {capa.sym} 720 225 0 0 {name=C5 m=1 value=0.2f}
C {lab_pin.sym} 720 255 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l19 lab=in}
C {lab_pin.sym} -60 -60 0 0 {name=l20 lab=en_n}
C {lab_pin.sym} -60 60 0 0 {name=l21 lab=en}
C {lab_pin.sym} -60 -240 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} -60 240 0 0 {name=l23 lab=vbn}
